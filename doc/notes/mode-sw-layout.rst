mode_sw layout
==============

layout/mode_sw.tcl draws mode_sw in Magic from the kit's device generators, with the wiring drawn by hand. ``make build/layout/mode_sw/mode_sw.gds`` builds it, and ``signoff run signoff/mode_sw.toml -j 2`` checks it. The cell is 117.37 x 65.45 um, 7685 um2 by signoff's area figure. The schematic held no wire-load capacitors, so none had to be removed.

Arrangement
-----------

The cell has three bands.

The upper band holds the MIMs. The gate shunt MIM CSH (15.5 um square, 0.5 pF) sits at the left, with its top plate on the gate. Its bottom plate (nsh) meets the 9 um poly resistor RSH and the 100 kohm bleed RBL on one short metal3 strip. The switch MSH sits at the lower end of RSH with its own substrate tap, and its gate line (sh) drops straight to the channel. RBL is eight segments of res_high_po_0p35, 13.5 um long, in series, and LVS merges them into the schematic's one resistor. CVB and CV3 (30 um square) follow to the right. Their bottom plates are joined on metal3 and go to vss, and each top plate reaches its track on metal4.

The middle band holds the logic and the cascode gate switches. The nine PMOS devices stand in one n-well above a channel of thirteen metal3 tracks, one for each net, with the vdd rail and its n-tap above them. The nine NMOS devices stand below the channel with the vss rail and its p-tap below them. Each device takes its gate and its drain to their tracks on metal2, and its source to its rail on metal1. The two series stacks of the NAND gates are joined on metal1 at the strip ends. RVB and RV3 stand beside the NMOS row.

The lower band holds the sleep switches.

Matching of MSR and MSC
-----------------------

MSR (200 um) and MSC (800 um) are built from one unit, an nfet_01v8 of eight 5 um fingers, with sources on both outer strips. The row is ``D CCRCC CCRCC CCRCC CCRCC CCRCC D``, twenty MSC units (C) and five MSR units (R) on a common centroid, with a two-finger dummy (D) at each end whose gate, source and drain are tied to vss. Each strip reaches its metal3 strap through its own metal2 stub and vias, so both devices have the same contacts per finger.

.. list-table::
   :header-rows: 1

   * - Strap
     - Net
     - Width
     - Current
   * - source
     - vss
     - 1.6 um metal3
     - 6.25 mA while calibrating
   * - core drain
     - csw
     - 1.6 um metal3
     - 5 mA
   * - replica drain
     - rsw
     - 0.4 um metal3
     - 1.25 mA until done

Both drains come out at the right end of the row. Connect csw and rsw at that end in the level above. The rsw strap is a quarter of the csw strap's width, so that the resistance of the two straps, about 1.1 and 4.5 ohm for the current spread along them, keeps the 1:4 ratio of the source networks. The vss strap is shared, so its rise counts at I and I/4 alike and keeps the ratio as well. The extraction holds capacitance only, so no bench checks the strap resistance. MSC's gates join on metal1 above the row and go to vdd, and MSR's join below it and go to donen. A p-tap row runs under the array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal1
     - PMOS rail, left end
   * - vss
     - metal1
     - NMOS rail, left end
   * - low_gain, done
     - metal3
     - channel tracks, left edge
   * - gate
     - metal4
     - CSH top plate
   * - vcb, vc3
     - metal4
     - CVB and CV3 top plates
   * - rsw, csw
     - metal3
     - drain straps, right end of the array

Sign-off
--------

``signoff run signoff/mode_sw.toml -j 2`` on this revision gives SIGNOFF PASS in 23.7 s wall time and 46 s of CPU, with zero DRC errors in KLayout's deck and in Magic's rules, an LVS match and the capacitance extraction.

The row sleep_switch_ratio is the magnitude of 4 R_MSC / R_MSR - 1 from benches/sleep_ratio.sp, with done low and the real drain currents, 5 mA in MSC and 1.25 mA in MSR. Over 40 fixed-seed mismatch samples at ss_cold the worst is 0.285 % (sample 39) and the mean 0.096 %, against the limit of 1.5 % derived in signoff/mode_sw.toml. That limit is the ratio error that would move the calibrated current by 0.1 %. Without mismatch (``signoff sim signoff/mode_sw.toml sleep_ratio --corner tt,ss_cold,ff_cold --samples 0``) the extraction gives these on-resistances.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_MSC (ohm)
     - R_MSR (ohm)
   * - tt
     - 0.951
     - 3.804
   * - ss_cold
     - 0.949
     - 3.797
   * - ff_cold
     - 0.598
     - 2.393

In the extraction the gate carries 1.6 fF to vss and vdd, the shunt node nsh 9.1 fF and the resistor's lower node nsw 2.5 fF. In high gain these reach the gate through CSH, which is why CSH was shrunk (note *Gate shunt capacitance in high gain*).

Whole IP on the drawn leaf
--------------------------

signoff/rumba_front.toml now lists the layout key of mode_sw, so the whole IP simulates its extraction beside those of lna_core and bias_dac. The table gives ``signoff sim signoff/rumba_front.toml sp --corner CORNER`` on this revision (printed lines in runs/mode-sw-layout/). The S11 minimum in low gain is read from the bench's plot_low.s2p in 25 MHz steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21 band minimum, high gain (dB)
     - 15.74
     - 15.97
     - 14.18
     - 17.47
   * - S11 band maximum, high gain (dB)
     - -13.79
     - -16.05
     - -14.33
     - -12.99
   * - NF at 2.44 GHz, high gain (dB)
     - 1.27
     - 1.00
     - 1.72
     - 0.79
   * - K minimum, high gain
     - 4.16
     - 5.07
     - 3.16
     - 2.12
   * - S11 band maximum, low gain (dB)
     - -11.65
     - -12.52
     - -13.38
     - -10.65
   * - S11 lowest in low gain at (GHz)
     - 2.225
     - 2.250
     - 2.275
     - 2.175
   * - Gain step (dB)
     - 17.42
     - 17.13
     - 16.72
     - 18.51
   * - K minimum and abs(Delta) maximum, low gain
     - 53.4, 0.991
     - 82.4, 0.990
     - 117, 0.989
     - 24.4, 0.993
   * - Mode settling (ns)
     - 23.5
     - 30.9
     - 30.0
     - 18.2

Every row of the sp bench is met at every corner. Against the schematic leaf (note *Low-gain input match below the band*), the drawn gate capacitance costs 0.10 to 0.15 dB of high-gain S21 and 1.9 to 2.6 dB of high-gain S11, and it moves both matches down in frequency. abs(Delta) in low gain rose from 0.94 to 0.96 to about 0.99 with the smaller CSH, about as close to 1 as it is in high gain (0.995). The low-gain S11 keeps -10.65 dB at ff_cold, less than the -12.54 dB of the schematic note, because RSH was shortened for the compression point (note *Gate shunt resistor against low-gain compression*).

Other benches of the whole IP were run once on the drawn leaf.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
   * - ``signoff sim signoff/rumba_front.toml reset_code --corner tt``
     - S21 15.74 dB, gain step 17.40 dB at the reset code
   * - ``signoff sim signoff/rumba_front.toml mode --corner ss_cold``
     - the same code (46) in both calibrations, 0 LSB of code hold and of recalibration shift
   * - ``signoff sim signoff/rumba_front.toml iip3 --corner tt``
     - see below
   * - ``signoff sim signoff/rumba_front.toml cal --corner tt,ss_cold -j 2``, with RSH at 11 um
     - code 41 and 46, current error after calibration -0.41 % and -0.22 %, tone gain 15.83 and 16.12 dB, replica asleep at 0.004 and 0.003 uA, 9.85 mW at tt

The cal run came before RSH went from 11 to 9 um. The shunt switch is closed throughout the calibration and the resistor sits behind the MIM, so it does not bear on any DC level that cal reads. The printed lines are in runs/mode-sw-layout/. The drawn switches are a little stronger than the schematic's (3.8 against 4.5 ohm for MSR at ss_cold), so the calibrated code at tt fell from 42 to 41. The current error after calibration at tt moved from -0.04 % (run G) to -0.41 %, within the half LSB that the quantisation leaves.

The iip3 run gives IIP3 -4.58 dBm in high gain and +0.16 dBm in low gain, and input 1 dB compression points of -14.70 and -10.34 dBm, so p1db_gain_tt is 4.36 dB against its 4 dB. With RSH at 11 um it read 3.94 dB, which is why RSH is 9 um.

A first try of the narrower rsw strap failed LVS, because the via2 under a 0.4 um strap was drawn at 0.2 um, under Magic's smallest via2, and was dropped. The vias now fill the strap less 0.06 um each side.
