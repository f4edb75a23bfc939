rumba-front datasheet
=====================

rumba-front is a 2.4 GHz low-noise amplifier for the 2.400 to 2.4835 GHz band of an industrial wireless sensor radio, on SKY130. Its core is an inductively degenerated cascode of nfet_01v8 devices behind an off-chip gate inductor, and a variant, rumba_front_lg, draws that inductor on chip. At every rising edge of en the IP calibrates its own bias current: a 1:4 replica of the core is compared with the chip's 50 uA reference by a StrongARM comparator, and SAR logic sets a 6-bit current DAC with a half unit until the replica carries 1.25 mA. The core then carries 5.0 mA, so gain and input match hold over process, supply and temperature. Once the calibration is done, the replica is put to sleep, and a low-gain mode can be selected for strong blockers.

Block diagram
-------------

::

   50 ohm --Lg (off chip, Q 40)--+-- rf_in --Cdc--+--Rb--+-- vb <-- bias_dac <-- iref (50 uA)
                 pad 100 fF      |                |      |           ^ code[5:0], half
                                 |            lna_core   |           |
                                 |   M1, M2a, M2b, M3 core, M1r/M2r replica --> cal_loads --> strongarm --> cmp
                                 |   Ls, Ld                                     R_L, R_ref, R_D  ^ clk_cmp   |
                                 |   Cout --> rf_out                                             |           v
                                 |                                            sar_cal: code, half, swap, fast, done
   enable_sw: en low clamps the core gate and parks iref at vdd, fast bypasses Rb while the gate settles
   mode_sw: low_gain switches the gate shunt, M2b and M3 while done is high, done puts the replica to sleep
   rumba_front_top: the drawn analog cell rumba_front beside sar_cal's routed block; Ls and Ld stay off it on four pins

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description and levels
   * - rf_in
     - input
     - RF input at the gate side of the pad, after the off-chip Lg (9.1 nH, Q = 40); DC blocked on chip
   * - rf_out
     - output
     - RF output into 50 ohm, DC blocked on chip
   * - vdd_rf
     - supply
     - core drain supply, 1.62 to 1.98 V, carries the 5.0 mA core current
   * - vdd
     - supply
     - bias, replica, DAC, comparator and logic, 1.62 to 1.98 V
   * - vss
     - ground
     - one ground for RF, bias and substrate. Every figure is taken with vss tied directly to the ground of the RF source and load. Inductance in that return, even less than that of one downbond, brings Rollett K below 1, so vss needs a ground of negligible inductance, such as an exposed pad with many downbonds
   * - iref
     - input
     - 50 uA reference current sunk into the IP from the chip's bias generator, held at vdd with no current while en is low
   * - en
     - input
     - enable, active high, CMOS levels of vdd; a rising edge starts a calibration, a low level resets at once
   * - low_gain
     - input
     - high selects the low-gain mode while done is high, CMOS levels of vdd, may change at any time
   * - clk
     - input
     - 10 MHz calibration clock, CMOS levels of vdd
   * - done
     - output
     - high once the calibration has finished and the code is frozen
   * - code[5:0]
     - output
     - calibrated DAC code, for test
   * - s1, sdeg
     - inductor
     - the two ends of the source inductor Ls (1.6 nH, Q = 10), which the chip draws between these pads; s1 is M1's source
   * - d2, core_feed
     - inductor
     - the two ends of the drain inductor Ld (4.6 nH, Q = 8); d2 is the cascode drain, core_feed the decoupled feed from vdd_rf

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd and vdd_rf
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current iref
     -
     - 50 uA
     -
   * - Calibration clock
     -
     - 10 MHz
     -
   * - Source and load impedance
     -
     - 50 ohm
     -

Every figure below is taken with vss tied directly to the ground of the 50 ohm source and load, while vdd and vdd_rf each reach their supply through a 1 nH bond wire. The output current returns through any inductance in the vss return, and that inductance lies in the degenerated input loop, so even less than that of one downbond brings Rollett K below 1. vss therefore needs a ground of negligible inductance, such as an exposed pad with many downbonds.

The four corners of every figure below are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -40 C, low). The figures, tables and plots below come from run K, ``.ci/run`` on a clean clone of revision a794d46 whose ``signoff run signoff/rumba_front.toml`` simulates the drawn analog cell from its extraction, unless they name another run. Run L, the CI run of the submitted revision e2f8f1a, gave every figure equal, and so did run I, the CI run of milestone 6, for every row of the specification.

Beyond these corners, ``make crossings`` ran the benches of the comparator, the reference copy, the calibration, the small-signal response and the modes at five crossings of supply, temperature, passives and the skewed process corners, on the drawn macro (revision bdd91fd). Every row of the specification and every mode row holds there. The least margins are at ff, 85 C, 1.62 V with high passives: S21 12.52 dB, K 1.88 and the cascode's Vds - Vdsat 0.323 V. The power after done at 1.98 V is 10.84 mW, above the 10.5 mW that the project states at tt and 1.8 V and within the specification's 20 mW. The document *Crossings and long mismatch run* gives every figure.

Start-up and calibration
------------------------

While en is low, the core gate and vb are clamped to vss, the DAC and the iref path are off and the logic holds the reset code 100000. en is the asynchronous reset of every flop of sar_cal, and only its release is synchronised. After en rises, one step is taken per clock.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Phase
     - Cycles
     - Action
   * - Synchronise
     - 2
     - the release of en enters the clock domain
   * - Start-up
     - 4
     - fast is high, so Rb is bypassed and the DC block charges at the reset code
   * - Search A
     - 6
     - MSB first, the comparator decides on each falling clk edge
   * - Search B
     - 6
     - the same with swap high, so the comparator offset changes sign
   * - Hold
     - 2
     - the mean of both codes is applied (half = 1 where their sum is odd), fast stays high
   * - Done
     - 1
     - done rises, fast falls, the comparator clock stops and the code is frozen

done rises on the 21st rising clk edge after en, and the electrical tables give the time at each corner. Every calibration runs in high gain with the replica awake, whatever low_gain is, and the gate shunt stays closed until done rises. From the rise of en to the third rising clk edge, sar_cal holds the reset code with done and fast low. S21 at 2.44 GHz is then 12.34 dB at tt and 11.04 dB at ss_hot, the least of the four corners (reset_code bench, run K). fast rises on the third edge and stays high until done rises, so Rb is bypassed for the whole search. With fast high at the reset code, S21 at 2.44 GHz is below 11 dB at tt and at ss_hot, so a calibration that stalls with clk stopped leaves S21 below 11 dB there. No row of the specification covers the gain while a calibration runs, since its S21 holds after calibration. The figure below comes from the cal bench at tt, with the drawn macro extracted.

.. image:: figures/calibration.png

Modes
-----

High gain is the default mode, and every row of the specification is stated in it. You select the low-gain mode for strong blockers by setting low_gain high. The mode acts only while done is high. A change of low_gain during a calibration is held off until done rises, and a falling en returns the IP to high gain with the rest of the reset. The mode bench checks both cases at every corner. It changes low_gain twice after done, and it drops en with low_gain high and changes low_gain shortly before a comparator decision in each search of the next calibration. The electrical tables give the code change in each case.

The gain step is taken in two places, because the amplifier compresses at M1 and no change behind M1 can move that point. At the input, a switch in mode_sw connects a shunt of a 0.5 pF MIM and about 360 ohm of poly from the gate to vss, which takes part of the step ahead of M1. The switch is also closed whenever done is low, and a 100 kohm bleed holds the shunt node at vss in high gain, so that neither the start-up nor a change of mode disturbs the gate bias. In the cascode, M2 is split into M2a (8 fingers, on in both modes) and M2b (32 fingers, off in low gain). The steering cascode M3 (32 fingers, on in low gain only) takes the rest of M1's signal current into its own drain node d3, which has its own 9.8 pF MIM and 10 ohm to core_feed. M1 sees the same cascode width and current in both modes, so its drain voltage and the input match do not move with the steering. The gates of M2b and M3 are charged from vdd through their own resistor and MIM and emptied by an NMOS switch, to avoid sharing charge with vcas.

The settling time in the tables runs from the low_gain edge (half vdd) to the last tone period whose gain lies more than 0.5 dB from the final gain, which is the mean over the last 20 ns of a 145 ns window after the edge. The figure below is the sp bench at tt with the calibrated code held, a -30 dBm tone at 2.44 GHz, low_gain rising about 40 ns into the run and falling at about 190 ns, the drawn analog cell extracted. The feed from M3's drain strap to its MIM is entered at the level above as strips of its drawn geometry (about 26 pH), because the extraction holds capacitance only. The lower plots widen the time around each edge, and the dotted line marks the settling time.

.. image:: figures/mode_timing.png

Once done is high, the replica has no task. A switch in mode_sw opens the bottom of the replica's DC degeneration, so the replica draws no current after the calibration. The core's degeneration has a matched switch four times as wide, always on, so the two source networks keep their 1:4 ratio at every corner and temperature while the replica calibrates. The replica's gate is vb, so the charge that it releases when it sleeps reaches the core gate through Rb. The tone gain after calibration in the tables is read after that step. To wake the replica and calibrate again, you take en low and raise it. done falls at once with en, and the next calibration runs with the replica awake.

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest over the four corners, with the corner in parentheses. A row that is run at tt alone gives its figure under Typ and a dash under Min and Max. The source column says where a figure comes from and names its run. Extracted means that the drawn analog cell rumba_front, with its six leaves and every passive of the analog top, is simulated from its extraction (capacitance only). Ls and Ld (lumped, with their stated Q), the gate resistance of the drawn fingers and the drawn route strips of the Ls return and the d3 feed are joined to it at the level above, because the extraction cannot hold them. The kit buffers that stand for sar_cal's output drivers are extracted from the kit's layout in the decks of cal_mc and cal_drop, and taken from the kit's schematic library in the command benches. Model means the Verilog-A model lna_model, fitted at each corner to those transistors (the document *The behavioural model lna_model*).

.. include:: figures/electrical.rst

Small-signal response
---------------------

The S-parameters and the noise figure below are taken at the code that the calibration found at each corner, with Lg (9.1 nH, Q = 40) and the 100 fF pad ahead of rf_in and 1 nH bond wires on both supplies. The solid curves are high gain, and the dashed curves are S21 and S11 in low gain at the same code. Ld (4.6 nH) and Cout (0.65 pF) centre S22 on the band. The noise figure is shown in high gain only and is referred to 290 K. It leaves out flicker noise, which the .sp analysis does not pass. The electrical tables give the noise figure in low gain. The grey band is 2.400 to 2.4835 GHz, and the dotted lines are the specification's limits in high gain.

.. image:: figures/sparameters.png

Linearity
---------

IIP3 is taken on the transistors at tt with two tones of -25 dBm at 2.440 and 2.460 GHz, and the 1 dB compression point with one tone at 2.44 GHz stepped from -30 to -6 dBm, both in each mode at the calibrated code (iip3 bench). The electrical tables give both. The low-gain mode compresses at a higher input level because its gate shunt takes part of the step ahead of M1. At the other corners the tables give the model's IIP3 and compression point in high gain, whose cubic term is fitted to a short two-tone run of the transistors at that corner. At tt the model compresses at -13.62 dBm against -14.27 dBm for the transistors (run K), so its compression points are about 0.65 dB optimistic there. The figure below shows the model at every corner, with the transistor staircase at tt in both modes.

.. image:: figures/compression.png

Calibration accuracy
--------------------

The core current after calibration lies within 3.15 % of its 5.0 mA target on 40 fixed-seed mismatch samples at ss_cold (cal_mc bench, the drawn macro extracted, run K), against the specification's 6 %. The comparator's input-referred offset has a standard deviation of 2.57 mV over 40 samples at tt (cmp bench, strongarm and cal_loads extracted, run K), which the two searches of opposite polarity cancel. What they leave, on strongarm alone, is at most 1.22 mV over 40 samples at ss_cold and at ff_cold (swap_residue, run K). A longer run of 200 samples at ss_cold on the drawn macro (revision e5017ea) stayed within the same 3.15 %, with a mean magnitude of 1.01 % and a standard deviation of 0.75 % (document *Crossings and long mismatch run*).

.. image:: figures/mismatch.png

Supply current and enable
-------------------------

After the calibration the core draws its 5.0 mA from vdd_rf, and the replica is asleep. The Supply and enable table gives the power from both supplies in that state, with the reference current included, against the specification's 20 mW at tt and 1.8 V. It also gives the replica current in the hold phase, just before done, and after done.

While en is low, enable_sw opens the iref path and holds the iref pin at vdd. A reference source that feeds iref from vdd is then left with no voltage across it, so it carries no current. The table gives the current into iref and the voltage of the pin, which the cal bench reads before en rises, with clk already running. It also gives the supply current in that window, the reference apart. That figure counts the analog cell, the kit buffers that stand for sar_cal's output drivers and the bench's own drivers of clk, en and low_gain, whose clk buffer switches at 10 MHz. sar_cal is a logic model in that bench and draws no current, so neither its clock tree nor its leakage is included. While clk runs with en low, sar_cal's clock tree draws far more than this figure, so you stop clk while en is low to reach the least current.

Layout and area
---------------

The IP is drawn as two cells in Magic, each by one script under layout/ with the kit's device generators and hand-drawn wiring. rumba_front, the analog cell, holds the six leaves and every passive of the analog top (Cdc, Rb, the source degenerations, Rsr, Cd3 and Rd3, Ccas and Rcas, Cout, the drain damping and the damped decouplings). rumba_front_top, the cell that a chip places, holds rumba_front and sar_cal's routed block from the stock flow side by side, with their connections, the five bridges, a vss ring and the pins. Each leaf and both assembled cells pass DRC (KLayout and Magic), LVS against their schematics and capacitance extraction in their own configurations of kind analog, and each holds one row. The figures come from run K.

.. list-table::
   :header-rows: 1
   :widths: 16 18 38 28

   * - Cell
     - Size
     - Contents
     - Row in its own configuration
   * - rumba_front_top
     - 328.8 x 624.1 um, 0.205 mm2
     - rumba_front, sar_cal north of it with a channel of 16 metal3 tracks, a 3 um metal4 vss ring, the pins
     - clock_rf_coupling, extracted capacitance from clk and clk_cmp to the RF nodes, at most 0.1 fF: 0 fF (run K)
   * - rumba_front
     - 310.0 x 516.0 um, 0.160 mm2
     - the six leaves, Cdc at the rf_in pin on the west edge, the passives of the analog top, the inductor pads over the core straps
     - cell_gain_tt, S21 at 2.44 GHz at the reset code with done high, at least 11 dB at tt: 15.41 dB (run K)
   * - sar_cal
     - 76.0 x 76.0 um
     - stock OpenROAD flow on sky130hd, its pins on the south edge, routed with no violation
     - flow rows of signoff/rumba_front.toml
   * - lna_core
     - 41.5 x 25.9 um
     - three rows of fingers, M1 with the 1:4 replica interdigitated on a common centroid in the middle, M2a, M2b and M2r above, M3 and dummies below, end dummies, guard ring
     - replica_ratio, core against four times the replica at equal bias, at most 6 %, 40 samples at ss_cold: 5.68 % (run K)
   * - bias_dac
     - 136.0 x 81.4 um
     - 5 x 32 PMOS unit array with dummy ring, mirrors, MB and the bit switches
     - reference_copy, error of the cascoded iref copy, at most 6 %, 40 samples: 0.60 % (run K)
   * - cal_loads
     - 191.0 x 67.5 um
     - 47 equal res_high_po units in one mirror-symmetric interleaved row (R_L 5, R_ref 20 as ten series pairs, R_D 20, dummies at both ends), four equal MIM units of the two 2 pF capacitors
     - load_ratio, R_ref / R_L against 25, at most 0.9 %, 40 samples at ss_cold: 0.668 % (run K)
   * - strongarm
     - 46.2 x 43.9 um
     - input pair as AABB over BBAA on a common centroid, latch and swap switches mirrored about the tail device, logic at one end
     - swap_residue, half the sum of the offsets with swap low and high, at most 1.8 mV, 40 samples at ss_cold and at ff_cold: 1.221 mV (run K)
   * - enable_sw
     - 542 um2
     - PMOS and NMOS rows about a channel of metal3 tracks, two-stage iref switch with its parks
     - iref_park, current into iref with en low, at most 0.1 uA, also at fs, 85 C, 1.62 V: 0.020 uA at fs_hot (run K)
   * - mode_sw
     - 117.4 x 65.5 um
     - MSR and MSC as 25 units of eight 5 um fingers, CCRCC five times between dummies, gate shunt drawn compact, cascode gate switches with their MIMs
     - sleep_switch_ratio, 4 R_MSC / R_MSR against 1, at most 1.5 %, 40 samples at ss_cold: 0.237 % (run K)

.. image:: layout/rumba_front_top.png

.. image:: layout/rumba_front.png

.. image:: layout/lna_core.png

.. image:: layout/bias_dac.png

.. image:: layout/cal_loads.png

.. image:: layout/strongarm.png

.. image:: layout/enable_sw.png

.. image:: layout/mode_sw.png

Pin placement and LEF
~~~~~~~~~~~~~~~~~~~~~

The pins of rumba_front_top lie as in the table below, in the cell's own coordinates, which run from x = -7.0 to 321.8 um and from y = -43.0 to 581.1 um. rf_in has nothing of the cell west of it but the ring, so that the spiral of the variant rumba_front_lg sits beside it. The four inductor pins are metal5 pads inside the cell, straight over the core's source and drain straps and beside Cdeg, so that no route lies in series with Ls or Ld. A chip joins them with its own drawing of the two inductors.

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 38

   * - Pin
     - Side
     - Metal
     - Position
   * - rf_in
     - west
     - metal5, 3 um
     - y = 226.4 um
   * - vdd_rf
     - west
     - metal5, 4 um
     - y = 108.5 um
   * - iref, low_gain, en, clk
     - west
     - metal3, 0.3 um
     - y = 482.15, 483.05, 483.95 and 484.85 um
   * - rf_out
     - east
     - metal3, 4 um
     - y = 244.0 um
   * - vdd
     - east
     - metal5, 3 um
     - y = 469.0 um
   * - done
     - east
     - metal3, 0.3 um
     - y = 486.65 um
   * - code5 to code0
     - east
     - metal3, 0.3 um
     - y = 491.15 to 495.65 um, 0.9 um apart
   * - vss
     - ring, west side in the LEF
     - metal4, 3 um
     - whole height
   * - s1, d2
     - inside
     - metal5
     - x = 78.0 um, y = 229.25 and 239.25 um
   * - sdeg
     - inside
     - metal5
     - x = 175.5 um, y = 315.5 um
   * - core_feed
     - inside
     - metal5
     - x = 215.7 um, y = 18.0 um

``make top`` writes the LEF, build/layout/rumba_front_top/rumba_front_top.lef, with Magic's ``lef write -hide``. It is a CLASS BLOCK macro of 328.8 x 624.14 um with the 20 pins above and every other piece of metal as an obstruction. signoff's lef check in signoff/rumba_front_top.toml finds each pin on its own net's metal and all metal under a pin or an obstruction (run K). The xschem symbol xschem/rumba_front_top.sym has the same pins in the same order as spice/rumba_front_top.spice, and a script test netlists a schematic that places it.

Variant with the gate inductor on chip
--------------------------------------

rumba_front_lg is the same IP with its gate inductor drawn on chip, so that a board needs only its 50 ohm line to rf_in. A spiral, gate_inductor, sits west of rumba_front_top and joins its rf_in by a metal5 line 0.5 um long. The pad and the 1 nH bond wire are then on the 50 ohm side of the spiral, and rf_in of the variant is the spiral's outer end. Every leaf, the calibration, the modes, Ls, Ld and the other pins are those of rumba_front_top. The specification's rows stay with the off-chip Lg; the variant's rows are the project's own, in signoff/rumba_front_lg.toml, with the specification's limits.

::

   50 ohm --bond wire 1 nH-- pad 100 fF --+-- gate_inductor (5.95 nH at 2.44 GHz) --+-- rf_core --Cdc-- gate
                                          |   five metal5 turns, metal4 underpass,    |   (rf_in of rumba_front_top)
                                          |   poly shield to vss at one point          |

The spiral
~~~~~~~~~~

The spiral has five square turns of metal5, 15.25 um wide with 2 um spacing and a 258 um outer size, a 13 um metal4 underpass from the inner end, one 4 um rm5 piece at the inner end, and a patterned poly shield whose strips run across the current. The shield's spines are stitched to a metal1 frame that is open at one corner and tied to vss at one point. No metal but the spiral's own leads lies within 30 um of the outer turn. The spiral is 318 x 318 um with its keep-out (0.101 mm2). The geometry is held in spice/gate_inductor_geometry.spice, which the layout script and the model both read.

No field solver is used. The spiral is a closed-form pi model, spice/gate_inductor_pi.spice:

- series inductance from the current-sheet expression of Mohan, Hershenson, Boyd and Lee (Simple accurate expressions for planar spiral inductances), stated within a few percent of field solvers,
- series resistance as the kit's metal5 and metal4 resistors of the drawn lengths and widths, so that it follows the metal corner and temperature, times the skin factor of Yue and Wong (On-chip spiral inductors with patterned ground shields for Si-based RF ICs) at 2.44 GHz, 1.36 for metal5, which stands for current crowding too,
- the underpass overlap as winding capacitance between the ends,
- the oxide capacitance of the winding to the shield, counted as one square annulus with Sakurai and Tamaru's fringe on its outer and inner edges, half at each end, and the underpass's at the inner end, each through the shield's poly strips and metal1 frame to vss.

The variant's benches simulate this model between the pad and rf_in, above the drawn macro's extraction. The drawn spiral checks it: Magic's capacitance from the two ends to vss is 1.058 times the model's. Every row of the variant is held at the nominal spiral and at five spreads, L at 95 and 105 %, R at 120 % and the oxide capacitance at 80 and 120 %, as alterations of one run per corner at the code that the run's own calibration found. The spiral carries no DC, so the calibration is that of rumba_front.

.. include:: figures/variant.rst

.. image:: figures/variant.png

Against the off-chip Lg the variant loses about 2.3 dB of S21 at tt and 3.0 dB at ss_hot, where the kit's metal5 has 1.4 times its typical resistance and the spiral's loss divides against about 23 ohm at rf_in. S21 at ss_hot is 10.75 dB with the nominal spiral and 10.23 dB at the worst spread, below the specification's 11 dB, and stands in signoff/pending (note *Variant S21 at ss_hot*). S11 at ff_cold with the oxide capacitance at 120 % is -7.04 dB, within the -7 dB limit by 0.04 dB. Every other row holds at every corner and spread.

Layout of the variant
~~~~~~~~~~~~~~~~~~~~~

rumba_front_lg is 647.3 x 624.1 um (0.404 mm2). The spiral takes its west half, with its keep-out 0.5 um clear of the top cell's vss ring. Its pins are those of rumba_front_top except on the west edge:

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 38

   * - Pin
     - Side
     - Metal
     - Position
   * - rf_in
     - west, the spiral's pad end
     - metal5, 15.25 um
     - y = 145.2 um
   * - vdd_rf
     - west
     - metal5, 8 um
     - y = 102.5 um, about 1.1 ohm of metal5 to the top cell's pin
   * - iref, low_gain, en, clk
     - west
     - metal3, 0.3 um
     - y = 482.15, 483.05, 483.95 and 484.85 um
   * - vss
     - ring
     - metal4, 3 um
     - x = -5.5 um

The cell's coordinates are those of rumba_front_top, from x = -325.5 to 321.8 um. signoff/rumba_front_lg_top.toml checks its DRC (KLayout and Magic) and LVS, with the spiral as its rm5 piece between rf_in and rf_core, and reads its extraction: no capacitance from the clocks or the logic to rf_in or rf_core. signoff/gate_inductor.toml checks the spiral alone, its Q of 8 or more at tt and the ratio of Magic's capacitance to the model's within 0.8 to 1.2. ``make top`` writes the variant's LEF, build/layout/rumba_front_lg/rumba_front_lg.lef, with Magic's ``lef write -hide``, a CLASS BLOCK macro of 647.3 x 624.14 um, which signoff's lef check reads. The variant has no xschem symbol of its own. Its pins are those of xschem/rumba_front_top.sym.

.. image:: layout/rumba_front_lg.png

.. image:: layout/gate_inductor.png

Model
-----

A Verilog-A model of the calibrated amplifier is built by ``make model`` from model/lna_model.va. Its use, its parameters and its agreement with the transistors are described in the document *The behavioural model lna_model*.

Open items
----------

The datasheet states what the runs above measured. These points are open:

- S21 at ss_hot is 13.73 dB on the macro's extraction, against the 14 dB that the budgets of the modes keep at the worst corner (14.08 dB on the drawn leaves before the macro, run H). The specification's 11 dB holds. Three recorded attempts with Lg and Ld did not reach 14 dB, because the gain at ss_hot, not the centring of either network, sets the figure (runs/macro-input/lg-ld-sweep.txt).
- The low-gain input match is still centred below the band, its S11 minimum at 2.150 to 2.275 GHz, although its band maximum is -10.88 dB or lower at every corner (run K). A resistive shunt behind a capacitor cannot add the inductive susceptance that would move it up (note *Low-gain input match below the band*).
- CI took 154.9 CPU-minutes in run L and 170.1 in run K, with the variant, against the 150 that it is held to (README, section CPU time, and signoff/pending). The same machine ran the milestone 6 code at 145.4 and 174.5 CPU-minutes, and cal_mc alone at 43 to 70 s a sample, so its speed varies by half, and the calibration transients, which set most of the time, keep their accuracy.
- The extraction holds capacitance only. The wire resistance of the drawn cell is not in the benches, except for the route strips that the level above enters in series with Ls and in the d3 feed. Ls and Ld themselves are lumped models with their stated Q, which the chip draws between the four inductor pins, so their routes on the chip are the chip's.
- The variant rumba_front_lg misses the specification's 11 dB of S21 at ss_hot, with 10.75 dB at the nominal spiral and 10.23 dB at its worst spread. Three recorded attempts on the spiral's geometry did not reach it (note *Variant S21 at ss_hot*). Its S11 holds -7 dB at ff_cold with 0.04 dB to spare when the oxide capacitance is at 120 %, and its S11 at tt, -9.16 dB with the nominal spiral, misses the -10 dB budgeted for tt (rumba-front architecture, section Budgets of the variant). The spiral's Q at tt is 8.07 against a budget of 8.
- The spiral's model is closed-form, with no field solver, and its only check against the drawing is Magic's capacitance. Its inductance is compared in the script tests with the modified Wheeler expression of the same paper, not with a measured spiral. The shield's resistance is an estimate from the strips' and frame's squares. The extraction holds no inductive coupling between the spiral and the macro's other nets.
- The variant's vdd_rf pin reaches the top cell through about 1.1 ohm of metal5, which the benches do not hold. The variant has no xschem symbol of its own.
- sar_cal's routed GDS passes the kit's rules only with four cell families left out of the flow and a step after the flow that fills the implant notches between rows (note *sar_cal's routed GDS against the kit's rules*). Antenna rules are not run by the sign-off.
- The comparator's decisions inside the calibration transients and the cmp bench are simulated with ngspice's default trapezoidal rule. The leaf's own residue bench showed that this rule can shift a decision by several millivolts at ff_cold (note *Swap residue at ff_cold*). The calibration run again with the gear rule at the four corners gave the same code at tt, ss_hot and ff_cold and half a unit higher at ss_cold (runs/integration/calibration-gear.txt), so the calibrated current errors carry up to about 0.4 % from the integration rule.
- No bench of the sign-off holds an inductance in the vss return, the gain with fast high or sar_cal's own supply current, so the statements above on the vss return, the gain while a calibration runs and the current with clk running rest on no row.
- Noise figures come from the .sp analysis without flicker noise, and the calibration transient carries no device noise, since ngspice's devices are silent in transient.
