cal_loads layout
================

layout/cal_loads.tcl draws the three loads of the calibration, R_L, R_ref and R_D, as one row of 33 equal res_high_po_2p85 units (W 2.85 um, L 9.28 um) from the kit's generator, and the two 2 pF kickback capacitors as four equal cap_mim_m3_1 units (22.2 x 22.2 um) above the row. The cell is 135.0 x 67.2 um (9098 um2, from ``signoff run signoff/cal_loads.toml -j 2`` on this revision).

.. image:: ../layout/cal_loads.png

Resistor row
------------

Every unit is the same generated cell, placed in the same orientation at a pitch of 4.0 um, with the same via stacks on both contact ends. The generator, given l 9.28, draws 9.12 um of resistor layer between its two poly contacts, and Magic extracts each unit as l = 9.28, the schematic's value, so the units match the schematic exactly. From left to right the row reads::

    X A F F F B F F F B F F A F F B X A F F B F F A F F F A F F F B X

.. list-table::
   :header-rows: 1

   * - Letter
     - Load
     - Units
     - Slots
     - Ends
   * - A
     - R_L, in parallel
     - 5
     - 1, 12, 17, 23, 27
     - vdd at the top, rep at the bottom
   * - B
     - R_ref, in series
     - 5
     - 5, 9, 15, 20, 31
     - vdd at the top of slot 5, ref at the bottom of slot 31
   * - F
     - R_D, in parallel
     - 20
     - the others
     - vdd_rf at the top, core_feed at the bottom
   * - X
     - dummy
     - 3
     - 0, 16, 32
     - both ends on vss

Five units cannot be placed mirror symmetric in a row, so the order is a common centroid by first moment. The centre slot 16 is a dummy, and the mean slot of A, of B and of F is 16 in each case, so a linear gradient along the row moves R_L, R_ref and R_D alike. Their mean squared distances from the centre are 82.4 (A), 82.4 (B) and 82.8 (F) slots squared, so a quadratic gradient moves them within 0.5 % of each other. No two units of A or B are neighbours. The dummies at both ends give the outer units the same neighbours as the inner ones, and LVS drops all three because their ends and their body are on vss.

The R_ref chain runs through the B units from left to right. Its links alternate between the bottom and the top ends (ref_1 and ref_3 below the row, ref_2 and ref_4 above it), so each link is a short metal3 segment between neighbouring B units.

Wiring
------

Each contact end takes a via1 array and a 1.8 um metal2 drop to its track on metal3. The tracks run the length of the row and are fed at its centre, where the ports are labelled.

.. list-table::
   :header-rows: 1

   * - Track
     - Side
     - Width
     - Current
   * - link (ref_2, ref_4)
     - top
     - 0.8 um
     - 50 uA
   * - vdd_rf
     - top
     - 6 um
     - 5 mA
   * - vdd
     - top
     - 4 um
     - 1.3 mA
   * - link (ref_1, ref_3)
     - bottom
     - 0.8 um
     - 50 uA
   * - ref
     - bottom
     - 0.8 um
     - 50 uA
   * - core_feed
     - bottom
     - 6 um
     - 5 mA
   * - rep
     - bottom
     - 4 um
     - 1.25 mA

Each half of vdd_rf and core_feed carries at most 2.5 mA, which is 0.42 mA per um of metal3. Each R_D drop carries 250 uA on 1.8 um of metal2. A p+ tap ring on vss (metal1) surrounds the row and its tracks and ties the resistor bodies.

The track resistance shifts the ratios. You can see it with ``parasitics = "rc"`` in a copy of signoff/cal_loads.toml and ``signoff sim COPY loads_ratio --samples 0``. On this revision that gives R_ref / R_L 0.10 % under 25 and R_D / R_L 0.18 % over 1/4 at tt, and 0.09 % and 0.16 % at ss_cold. With 2 and 4 um tracks in place of 4 and 6 um the shifts were 0.14 % and 0.28 %. Most of what remains is the metal2 drops of the A units, which cross the F tracks. The sign-off extracts capacitance only, so its runs do not include these shifts.

Capacitors
----------

The four MIM units stand in one row above the p-tap ring, all in the same orientation at a pitch of 26 um, in the order rep, rep, ref, ref. Each capacitor therefore has one outer and one inner unit, and the two capacitors see the same neighbours mirrored about the centre of the row. Each bottom plate joins the vdd track on metal3 across the ring. Each top plate runs down on a 4 um metal4 strip over the row to its track below it, rep or ref. LVS merges the two units of each capacitor into one device with m = 2, and the top plate is the first terminal, as in the schematic.

Extracted capacitance
---------------------

Wiring capacitance from build/signoff/cal_loads/netlists/cal_loads.spice, written by ``signoff run signoff/cal_loads.toml -j 2`` on this revision, in fF. The schematic held 10 fF on rep, 10 fF on ref and 30 fF on core_feed as estimated wire loads, which are now removed.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - rep
     - 169.5
     - vdd 96.5, vss 36.1, core_feed 27.3, vdd_rf 6.9
   * - ref
     - 124.2
     - vdd 97.0, vss 8.9, core_feed 8.3, vdd_rf 7.1
   * - core_feed
     - 84.6
     - vss 44.0, rep 27.3, ref 8.3
   * - vdd_rf
     - 89.9
     - vss 42.2, vdd 22.4, ref 7.1, rep 6.9

The largest part of rep and ref lies in parallel with their own 2 pF capacitor (the metal4 strips over the vdd metal). rep carries about 55 fF more than ref, mostly from the long rep track beside core_feed, which is 2.7 % of the 2 pF. The comparator's two searches of opposite polarity cancel the offset that this imbalance causes.

Ratio
-----

The loads_ratio bench (benches/loads_ratio.sp) holds vdd and vdd_rf at the supply and rep, ref and core_feed 0.3 V below it, the drop at the replica target, and compares the three load currents. It prints the error of R_ref / R_L against 25 and of R_D / R_L against 1/4.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples at ss_cold
     - R_ref / R_L, worst
     - R_ref / R_L, sigma of the signed error
     - R_D / R_L, worst
   * - ``signoff run signoff/cal_loads.toml -j 2``
     - 40
     - 0.849 % (sample 21)
     - 0.30 %
     - 0.60 %
   * - ``signoff sim signoff/cal_loads.toml loads_ratio --corner ss_cold --samples 300``
     - 300
     - 0.918 % (sample 175)
     - 0.33 %
     - 0.83 %

Without mismatch (``--samples 0``) both errors are under 1e-9 % at tt, ss_cold and ff_cold on the extraction, because the units are equal and the extraction holds no wire resistance.

The row load_ratio (at most 0.9 %, the worst of 40 samples) is met with a thin margin. The sigma of 0.33 % over 300 samples is over the 0.3 % that the architecture budgets for the resistor ratio. The layout cannot lower it. The kit's res_high_po model draws an independent mismatch for each unit's body (2.06 % over the square root of its area in um2, 0.40 % here) and for its head resistance (6.3 % over the square root of its width in um, 3.7 % of about 115 ohm), about 0.51 % of the unit in all, and it holds no gradient. Five units in series against five in parallel give 0.51 % times the square root of 2/5, so 0.32 %. One of 300 samples exceeds 0.9 %. Which samples land near the limit depends on the order in which the extraction lists the units, because the kit draws mismatch in netlist order. A first drawing with narrower tracks gave 0.644 % as the worst of its 40 samples.

Wider units lower the sigma. res_high_po_5p73 units of the same resistance (L about 19.9 um) give about 0.22 % per unit and 0.14 % for the ratio, at about 3.6 times the area of each unit. With the present unit, R_ref as ten series pairs of units (20 units) gives 0.26 %. Either changes the schematic of cal_loads.

Checks
------

``signoff run signoff/cal_loads.toml -j 2`` on this revision gives SIGNOFF PASS. KLayout and Magic DRC find no violation, LVS matches 32 devices and 6 ports, and the extraction holds 503 fF of wiring.

signoff/rumba_front.toml lists the layout of cal_loads, so every bench of the whole IP simulates its extraction. The cmp bench drives the strongarm through cal_loads at their real currents. At tt without mismatch it gives the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - cal_loads
     - Offset
     - Offset with swap
     - Delay
   * - ``signoff sim signoff/rumba_front.toml cmp --corner tt --samples 0``
     - extracted
     - -0.644 mV
     - -0.654 mV
     - 1.585 ns
   * - the same with ``--schematic``
     - schematic, without the wire loads
     - -0.544 mV
     - -0.553 mV
     - 1.624 ns

Over its 40 samples at tt (``signoff sim signoff/rumba_front.toml cmp --corner tt -j 2``) the comparator offset has a sigma of 2.70 mV, against 2.59 mV in run G with the schematic of cal_loads. The extraction changes the netlist order, so these are new draws of the same mismatch.
