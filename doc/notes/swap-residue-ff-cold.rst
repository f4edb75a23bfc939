Swap residue at ff_cold
=======================

The swap_residue row ran at ss_cold only, and the same bench at ff_cold missed the 1.8 mV limit, with 2.15 mV on the extraction and 4.23 mV on the schematic. With no mismatch, the schematic flipped at +5.4 mV with swap low and at -6.9 mV with swap high, as if the comparator leaned against its previous decision, and 5 of 40 extracted samples had no figure. The comparator has no such memory. The bench's integration rule made it up, and the bench also covered too narrow a range at ff_cold.

Cause
-----

The bench integrated with ngspice's default trapezoidal rule and a 10 ns step limit. At ff_cold the clock rises in about 0.25 ns and the latch regenerates within the next 0.5 ns, and the rule crossed that window in steps of 0.2 to 0.25 ns. The latch then resolved on the rule's truncation error and ringing rather than on an input of a few mV. The ringing is also visible after the decision, where the settled outp swings by about 8 mV from step to step. The decisions along the ramp were not a threshold with memory but a random sequence. With swap low the output changed 13 times on the falling ramp (first at +5.5 mV, last at -6.3 mV), and the bench took the first change as the flip. No internal node carried a state into the next decision. fn, fp, outp and outn sat at vdd within 1 mV before every rising clock edge, and the tail, gp and gn were the same after either decision.

At ff_cold the low poly resistance also shrank the bench's ramp from +-9 mV to about -7.9 to +7.2 mV, while the offset of one sample in 40 is near 11 mV there.

The evidence comes from copies of the bench's ff_cold deck with no mismatch (MC_MM_SWITCH=0), run with signoff's own start-up file, changing only the integration settings. Offsets are in mV.

.. list-table::
   :header-rows: 1

   * - Netlist and corner
     - Integration
     - Offset, swap low
     - Offset, swap high
     - Changes of decision per ramp
   * - Schematic, ff_cold
     - trapezoidal, 10 ns limit (old bench)
     - +5.37
     - -6.92
     - 13 and 11
   * - Schematic, ff_cold
     - gear, 10 ns limit
     - -0.87
     - -0.87
     - 1 and 1
   * - Schematic, ff_cold
     - gear, trtol=1, 10 ns limit (new bench)
     - -0.48
     - -0.51
     - 1 and 1
   * - Schematic, ff_cold
     - trapezoidal, 0.05 ns steps
     - -0.47
     - -0.48
     - 1 and 1
   * - Schematic, ff_cold
     - gear, 0.02 ns steps
     - -0.47
     - -0.48
     - 1 and 1
   * - Schematic, tt
     - trapezoidal, 10 ns limit (old bench)
     - -1.20
     - -1.20
     - 1 and 1
   * - Schematic, tt
     - gear, 10 ns limit
     - -0.81
     - -0.81
     - 1 and 1
   * - Extraction, ff_cold
     - trapezoidal, 10 ns limit (old bench)
     - -2.69
     - -0.45
     - 1 and 1
   * - Extraction, ff_cold
     - gear, trtol=1, 10 ns limit (new bench)
     - -2.03
     - +0.48
     - 1 and 1

The settings that take small steps agree within one step of the ramp, 0.25 mV at ff_cold. The trapezoidal rule with the old step limit errs at every corner, by about 0.4 mV at tt, and at ff_cold it loses the sign of the input. The extraction at ff_cold flipped once per ramp even with the old rule, because its wiring slows the regeneration, but its offsets still moved by about 0.5 mV.

Fix
---

The circuit and its drawing are unchanged. benches/residue.sp now integrates with gear and trtol=1, which matches 0.02 ns steps within 0.04 mV at ff_cold. Its ramp now spans +-15 mV at tt in 80 steps of 0.375 mV per clock cycle (about +-13 mV at ff_cold), so a run takes 16.5 us. The swap now changes while the clock is low, as the bench's comment always said. The row runs at ss_cold and ff_cold with 40 samples each, and its 1.8 mV limit is unchanged. It first ran at tt as well, with the figures below, and tt was then left out of the row to save CPU time, since its residue lies between those of the two extremes.

Results
-------

Results on the extraction, 40 samples at each corner, from ``signoff run signoff/strongarm.toml -j 2`` on this revision, which gave SIGNOFF PASS. Every sample at every corner gave a figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst residue (at most 1.8 mV)
     - Residue mean, sigma
     - Offset with swap low, mean, sigma, range
   * - tt
     - 1.105 mV
     - 0.87 mV, 0.10 mV
     - -2.34 mV, 2.70 mV, -9.9 to +4.1 mV
   * - ss_cold
     - 1.221 mV
     - 0.70 mV, 0.26 mV
     - -1.68 mV, 2.27 mV, -7.7 to +4.1 mV
   * - ff_cold
     - 0.898 mV
     - 0.72 mV, 0.09 mV
     - -2.52 mV, 3.07 mV, -10.9 to +4.6 mV

With the old bench, ss_cold gave 1.485 mV and ff_cold 2.145 mV with 35 of 40 samples. The decision delay and the supply current are those of the unchanged circuit, and the table of the whole-IP bench below gives them.

The run took 12 minutes 28 seconds and 24.7 CPU-minutes on 2 cores (DRC, LVS and extraction 6 s, 120 residue runs 748 s). Each residue run costs about 12 CPU-seconds, three times the old bench's, for the longer ramp and the smaller steps.

The circuit is unchanged, so its decision delay and supply current are as before. The whole-IP bench still runs on the extraction, from ``signoff sim signoff/rumba_front.toml cmp --corner tt -j 2`` and ``--corner ff_cold -j 2`` on this revision, 40 samples each.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv, sigma
     - delay_ns
     - supply_ua
   * - tt
     - 2.33 mV
     - 2.67 to 3.37 ns
     - 3.50 to 3.55 uA
   * - ff_cold
     - 2.56 mV
     - 1.68 to 2.08 ns
     - 3.91 to 3.96 uA

benches/cmp.sp still integrates with the default trapezoidal rule. Its offsets at ff_cold have not been checked against small steps.

The calibration
---------------

The cmp bench and the calibration transients of the whole IP still use the trapezoidal rule. The calibration run of the model bench at each corner was run again outside the sign-off with ``.option method=gear trtol=1`` added (runs/integration/calibration-gear.txt, decks of run H). The code was the same at tt (41), ss_hot (46) and ff_cold (26.5), and half a unit higher at ss_cold (46 against 45.5), about 0.4 % of the core current. The calibrated current errors of the sign-off therefore carry up to half a unit from the integration rule, which the datasheet lists as open.
