cal_loads layout
================

layout/cal_loads.tcl draws the three loads of the calibration, R_L, R_ref and R_D, as one row of 47 equal res_high_po_2p85 units (W 2.85 um, L 9.28 um) from the kit's generator, and the two 2 pF kickback capacitors as four equal cap_mim_m3_1 units (22.2 x 22.2 um) above the row. The cell is 191.0 x 67.5 um (12921 um2, from ``signoff run signoff/cal_loads.toml -j 2`` on this revision).

.. image:: ../layout/cal_loads.png

Resistor row
------------

R_L is five units in parallel and R_D twenty units in parallel. R_ref is ten stages in series, each of two units in parallel, so it is 25 R_L like five units in series but averages the mismatch of 20 units.

Every unit is the same generated cell, placed in the same orientation at a pitch of 4.0 um, with the same via stacks on both contact ends. The generator, given l 9.28, draws 9.12 um of resistor layer between its two poly contacts, and Magic extracts each unit as l = 9.28, the schematic's value, so the units match the schematic exactly. From left to right the row reads::

    X B F B F A B F F B B F F A B F F B B F F B B A B B F F B B F F B A F F B B F F B A F B F B X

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
     - 5, 13, 23, 33, 41
     - vdd at the top, rep at the bottom
   * - B
     - R_ref, ten stages of two in parallel
     - 20
     - 1, 3, 6, 9, 10, 14, 17, 18, 21, 22, 24, 25, 28, 29, 32, 36, 37, 40, 43, 45
     - vdd at the top of slots 1 and 3, ref at the top of slots 43 and 45
   * - F
     - R_D, in parallel
     - 20
     - the others
     - vdd_rf at the top, core_feed at the bottom
   * - X
     - dummy
     - 2
     - 0, 46
     - both ends on vss

The row is mirror symmetric about slot 23, which holds an A unit, so each group has its centroid there and a linear gradient along the row moves R_L, R_ref and R_D alike. Their mean squared distances from the centre are 169.6 (A), 168.5 (B) and 168.6 (F) slots squared, so a quadratic gradient moves them within 0.7 % of each other. The centre needs no dummy, because the odd group R_L takes it. The dummies at both ends give the outer units the same neighbours as the inner ones, and LVS drops them because their ends and their body are on vss.

The R_ref chain runs through the B units from left to right, two units to a stage (slots 1 and 3 first, 43 and 45 last). Its links alternate between the bottom and the top ends (ref_1, ref_3, ref_5, ref_7 and ref_9 below the row, the even links above it), so each link is a short metal3 segment that joins the four ends of two neighbouring stages.

Wiring
------

Each contact end takes a via1 array and a 1.8 um metal2 drop to its track on metal3. The tracks run the length of the row and are fed at its centre, where the ports are labelled. The ref track runs only from the last R_ref stage to the ref capacitors.

.. list-table::
   :header-rows: 1

   * - Track
     - Side
     - Width
     - Current
   * - link (even)
     - top
     - 0.8 um
     - 50 uA
   * - ref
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
   * - link (odd)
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

The track resistance shifts the ratios. You can see it with ``parasitics = "rc"`` in a copy of signoff/cal_loads.toml and ``signoff sim COPY loads_ratio --samples 0``. On this revision that gives R_ref / R_L 0.026 % under 25 and R_D / R_L 0.26 % over 1/4 at tt, 0.024 % and 0.24 % at ss_cold, and 0.031 % and 0.31 % at ff_cold. The longer row adds track resistance in series with R_D, which moves the core drain by about 1 mV. The sign-off extracts capacitance only, so its runs do not include these shifts.

Capacitors
----------

The four MIM units stand in one row above the p-tap ring, all in the same orientation at a pitch of 26 um, in the order rep, rep, ref, ref, centred on the row. Each capacitor therefore has one outer and one inner unit, and the two capacitors see the same neighbours mirrored about the centre of the row. Each bottom plate joins the vdd track on metal3 across the ring. Each top plate runs down on a 4 um metal4 strip to its track, ref above the row and rep below it. LVS merges the two units of each capacitor into one device with m = 2, and the top plate is the first terminal, as in the schematic.

Extracted capacitance
---------------------

Wiring capacitance from build/signoff/cal_loads/netlists/cal_loads.spice, written by ``signoff run signoff/cal_loads.toml -j 2`` on this revision, in fF. The schematic held 10 fF on rep, 10 fF on ref and 30 fF on core_feed as estimated wire loads, which are now removed.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - rep
     - 179.8
     - vdd 96.6, vss 41.3, core_feed 29.3, vdd_rf 6.9
   * - ref
     - 125.2
     - vdd 97.7, vdd_rf 15.9, vss 8.0
   * - core_feed
     - 99.1
     - vss 47.1, rep 29.3
   * - vdd_rf
     - 110.0
     - vss 49.6, vdd 27.2, ref 15.9, rep 6.9

The largest part of rep and ref lies in parallel with their own 2 pF capacitor (the metal4 strips over the vdd metal). rep carries about 55 fF more than ref, mostly from the long rep track beside core_feed, which is 2.7 % of the 2 pF. The comparator's two searches of opposite polarity cancel the offset that this imbalance causes.

Ratio
-----

The loads_ratio bench (benches/loads_ratio.sp) holds vdd and vdd_rf at the supply and rep, ref and core_feed 0.3 V below it, the drop at the replica target, and compares the three load currents. It prints the error of R_ref / R_L against 25 and of R_D / R_L against 1/4.

The kit's res_high_po model draws an independent mismatch for each unit's body (2.06 % over the square root of its area in um2, 0.40 % here) and for its head resistance (6.3 % over the square root of its width in um, 3.7 % of about 115 ohm), about 0.51 % of the unit in all, and it holds no gradient. R_L averages 5 units and R_ref 20, so the ratio spreads by 0.51 % times the square root of 1/5 + 1/20, which is 0.26 %, within the 0.3 % that the architecture budgets for the resistor ratio.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples at ss_cold
     - R_ref / R_L, worst
     - R_ref / R_L, sigma of the signed error
     - Over 0.9 %
     - R_D / R_L, worst
   * - ``signoff run signoff/cal_loads.toml -j 2``
     - 40
     - 0.668 % (sample 7)
     - 0.24 %
     - 0
     - 0.70 %
   * - ``signoff sim signoff/cal_loads.toml loads_ratio --corner ss_cold --samples 300 -j 2``
     - 300
     - 0.775 % (sample 225)
     - 0.27 %
     - 0
     - 0.77 %

Without mismatch (``signoff sim signoff/cal_loads.toml loads_ratio --samples 0``) both errors are under 1e-9 % at tt, ss_cold and ff_cold on the extraction, because the units are equal and the extraction holds no wire resistance. Which samples land near the limit depends on the order in which the extraction lists the units, because the kit draws mismatch in netlist order.

The first drawing of cal_loads built R_ref from five units in series, in a row of 33 units (135.0 x 67.2 um). Its ratio spread was 0.32 % by the same estimate. Its sign-off run gave 0.849 % as the worst of 40 samples and 0.30 % sigma, and 300 samples at ss_cold gave 0.918 % as the worst, 0.33 % sigma and one sample over 0.9 %. Wider res_high_po_5p73 units would lower the spread further, to about 0.14 %, at about 3.6 times the area of each unit.

Checks
------

``signoff run signoff/cal_loads.toml -j 2`` on this revision gives SIGNOFF PASS in 12 s of wall time and 21 s of CPU time. KLayout and Magic DRC find no violation, LVS matches 47 devices and 6 ports, and the extraction holds 589 fF of wiring.

signoff/rumba_front.toml lists the layout of cal_loads, so every bench of the whole IP simulates its extraction. The cmp bench drives the strongarm through cal_loads at their real currents. At tt without mismatch it gives the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - cal_loads
     - Offset
     - Offset with swap
     - Delay
   * - ``signoff sim signoff/rumba_front.toml cmp --corner tt --samples 0``
     - extracted, this revision
     - -0.669 mV
     - -0.679 mV
     - 1.569 ns
   * - the same on the first drawing
     - extracted, first drawing
     - -0.644 mV
     - -0.654 mV
     - 1.585 ns
   * - the same with ``--schematic`` on the first drawing
     - schematic, without the wire loads
     - -0.544 mV
     - -0.553 mV
     - 1.624 ns

Over its 40 samples at tt (``signoff sim signoff/rumba_front.toml cmp --corner tt -j 2``) the first drawing gave a comparator offset sigma of 2.70 mV, against 2.59 mV in run G with the schematic of cal_loads. That run was not repeated on this revision.
