Design review
=============

The plan was reviewed before design work by working concrete cases through it (R1 to R12), the plan and specification were read once more for S1, and the first milestone was reviewed by reading its netlists and runs (V1 to V6). X1 was found by the sign-off's own sp run on the drawn core, and X2 by the stock flow of sar_cal. Each finding keeps its identifier. The last column says which test or run covers it and what that run gave.

The runs named below are these. Run F is ``make signoff`` on this revision: ``signoff run`` on signoff/bias_dac.toml, signoff/lna_core.toml and signoff/rumba_front.toml, whose benches simulate lna_core and bias_dac from their extracted layouts at tt, ss_cold, ss_hot and ff_cold. Run C is ``make crossings`` and run D is ``make mismatch``, both on this revision and recorded in the document Crossings and long mismatch run. Run B is ``make signoff`` on the revision before the DC source degeneration of M1 and M1r (R3), quoted only where a row compares the two. Where no test or run covers a finding yet, the row says "not yet".

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Comparator inputs driven from 400 ohm and 10 kohm with no capacitance are kicked by the latch, so every decision leans the same way by several LSB.
     - Equal 2 pF MIM capacitors from both comparator inputs to vdd in cal_loads.
     - cmp bench through cal_loads at their real currents: offset sigma 2.59 mV over 40 samples at tt (run F). cal with mismatch off at every corner: current_error_after from -0.74 % to -0.18 % (run F), within 1 LSB (about 0.8 % of the core target).
   * - R2
     - high
     - The replica drain sat 0.5 V below the core drain, so the replica cascode's drain shift made the replica read low by up to 6 % at ss_cold.
     - Core drain fed through R_D = R_L / 4 from the same unit, so both cascodes see the same drain voltage.
     - cal prints the core current and the M1 and M1r drain voltages at every corner. At ss_cold (run F) the core carries 4.991 mA against 5.0 mA and the drains sit at 0.625 V and 0.627 V. At tt they sit at 0.852 V and 0.855 V.
   * - R3
     - high
     - The calibration error budget summed to 6.4 to 7.7 % against the 6 % limit.
     - Budget held to 3 sigma plus systematic terms, two searches of opposite polarity, a half unit, gm/Id near 7 and a 50 um replica. The replica term came out at about 2.3 % rather than 1.4 %, so M1 and M1r got DC source degeneration of 16 ohm and 64 ohm from one poly unit, bypassed at RF in the core, which divides it by about 1.8.
     - cal_mc at ss_cold, 40 samples, lna_core and bias_dac extracted: worst 2.25 % (run F). ``make mismatch``, 200 samples: worst 3.60 %, mean 1.02 %, standard deviation 0.77 %, none over 6 % (run D). Before the degeneration the same run found 4 of 200 samples over 6 % (worst 8.81 %), with the row's 40 samples at 3.98 % (run B). The two attempts are recorded under runs/r3/ and in the notes Mismatch attempt 1 and Mismatch attempt 2. The replica against the core alone, without degeneration (ratio bench of signoff/lna_core.toml, 40 samples at ss_cold, extracted): worst 5.76 %, sigma 2.23 % (run F).
   * - R4
     - high
     - A 100 fF pad after Lg moved the designed 50 ohm to about 31 - j143 ohm, so S11 reached -6.5 dB.
     - The pad is part of the input design, ahead of the series resonance, and the Cdc bottom plate is counted on the pad side.
     - sp at every corner with 100 fF: S11 band maximum -16.71 dB at worst (ss_hot, run F). sp at tt with 80 fF and 120 fF: -17.23 dB and -14.34 dB (run F). Script test of an L-section's S11 against its hand value (tests/test_rf.py).
   * - R5
     - medium
     - The iref copy's drain sat at vdd - 0.5 V against 0.7 V on its diode, an uncalibrated error of 1.5 to 6 %.
     - Cascoded copy (wide-swing cascode in bias_dac).
     - copy bench of signoff/bias_dac.toml, bias_dac extracted into its R_ref load, 40 samples at ss_cold: worst magnitude 0.60 % (run F). Without mismatch at the crossings: 0.026 % to 0.037 % (run C).
   * - R6
     - medium
     - Replica headroom was checked at ss_cold, but the cascode's Vds is least at fast transistors, 85 C and high resistors.
     - Vgs2 - I_rep R_L - Vdsat2 of 0.15 V or more at ss_hot and at that crossing.
     - cal prints Vds - Vdsat of M2 and M2r after calibration at every corner. Run F: 0.389 V and 0.458 V at ss_hot, 0.473 V and 0.520 V at tt. At the fast, 85 C, 1.62 V, high-resistor crossing: 0.316 V and 0.383 V (run C).
   * - R7
     - medium
     - A fixed 1 ohm in the Ls model against a kit metal resistor in the replica source drifted by up to 1.8 %.
     - The Ls DC resistance is res_generic_m5, and the replica source resistor is the same metal with four times the squares.
     - cal with mismatch off at every corner: current_error_after from -0.74 % to -0.18 % (run F), and from -0.57 % to -0.10 % at the crossings (run C). The source degeneration of R3 follows the same rule, with two poly units in parallel in the core and the same two in series in the replica.
   * - R8
     - medium
     - An 80 ns en drop reached the analog at once but the logic two cycles later, leaving the code 16 LSB high with done set.
     - en is the asynchronous reset of every sar_cal flop, with a synchronised release.
     - cal at tt with an 80 ns en drop in search A: done 2.073 us after the last en rise, code 38 as without the drop (run F). The sar bench drops en for 30 ns and 250 ns after every edge of a calibration, stops the clock high and low with en high, and counts no failure in 304 cases (run F). Its reset test finds no unknown output after en falls, with and without a clock, or after the release (run F).
   * - R9
     - medium
     - At 0.1 GHz both ports are nearly reflective, and an undamped bond-wire resonance can give M2's source a negative resistance.
     - Low-frequency loss, damped decoupling, R_D on the drain feed, cascode gate behind 1 kohm with its own MIM. On the drawn core also a 96 ohm and 150 fF shunt at d2 (see X1).
     - sp sweeps 0.1 to 20 GHz at 200 points a decade and prints mu beside K. Run F: K at least 1.69 (ss_hot), abs(Delta) at most 0.9959, mu at least 1.0007. Bond wires of 0.5 and 2 nH at tt leave K at 3.73 and 3.72 (run F).
   * - R10
     - medium
     - The CI budget left out planted faults and the drawn leaves' checks, about 100 CPU-minutes.
     - Faults aimed at single-corner rows, a shorter cmp ramp, the budget restated.
     - Run F (.ci/run on a clean clone of this revision with an empty HOME: installs, ``make test`` and the three sign-off runs, with the model, sar and flow benches and four faults) took 28.6 minutes and 146 CPU-minutes on 8 cores, with every configuration at SIGNOFF PASS. A ``make signoff`` of the revision before the model's tanh took 27.4 minutes and 135 CPU-minutes while a compression record and a model run shared the machine: rumba_front 1067 s for its rows and 527 s for its three faults. On 2 cores it has not been timed.
   * - R11
     - low
     - The last search bit and the fall of fast came on the same edge, so a current read right after done was off by up to 0.65 %.
     - fast stays high for two hold cycles, and cal_mc reads the current 1.5 us after done.
     - cal_mc prints the core current error at done + 0.3 us and done + 2 us beside the one at done + 1.5 us. The worst sample of run F reads 2.19 %, 2.25 % and 2.26 %. The sar bench checks two hold cycles of fast after the last decision in every calibration (run F).
   * - R12
     - low
     - With code 32 nominal the DAC spans -32 to +31 units, so the 2 LSB margin leaves -28 % to +27 %.
     - Span stated as codes 2 to 61, base set from the measured uncalibrated spread.
     - code_margin_lsb at every corner: at least 20 LSB (ss_cold, code 43) in run F. At the crossings: at least 15 LSB (ff_hot_lv_high, code 48) in run C.
   * - S1
     - high
     - S21, S11, NF, K and abs(Delta) bind on extracted transistors, but they were judged in a configuration of kind models on the schematic, so extra wiring capacitance at the M1 gate could move S11 out of its limit with CI still green.
     - signoff/rumba_front.toml gives lna_core and bias_dac their layout keys, so sp, cal, cal_mc, cmp and iip3 simulate their extraction, and every binding RF row is judged on it.
     - Run F, lna_core and bias_dac extracted: S21 at least 14.19 dB, S11 at most -16.71 dB, NF at most 1.57 dB, K at least 1.69, abs(Delta) at most 0.9959. The first such run found the instability of X1.
   * - V1
     - medium
     - vb fell to -0.37 V about 68 ns after en rose at tt: pg fell through the PMOS array's gate-drain capacitance while vb floated, the clamp already released and MB still off, so the n+ diffusions on vb were forward biased beside the RF core.
     - The vb clamp moved into bias_dac and is released only once a detector unit on pg carries more than a sink mirrored from iref, so vb is held until the mirror carries current.
     - cal prints the lowest vb between en and done at every corner. Run F: -0.022 V at tt, -0.030 V at ss_cold, -0.025 V at ss_hot, -0.020 V at ff_cold, -0.019 V after the 80 ns en drop. Run C: -0.019 V to -0.025 V at the crossings.
   * - V2
     - low
     - The dac_bridge drove the kit buffers to 1.8 V at every corner, 0.18 V above their rail at 1.62 V, and the adc_bridge switched at a fixed 0.9 V.
     - Both bridge models take their levels from the corner's vdd.
     - cal and cal_mc at ss_cold and ff_cold (run F) run with the bridges at 1.62 V and 1.98 V.
   * - V3
     - medium
     - The DAC units carried m = 68, 32, 16, 8, 4 and 2, and copies made with m share one mismatch draw, so cal_mc never saw the DAC's steps vary.
     - One instance per drawn unit in the schematic, the same devices in the layout.
     - copy bench of signoff/bias_dac.toml, bias_dac extracted, 40 samples at ss_cold: smallest step over all codes and halves 0.55 uA against a 1.2 uA half step, so the DAC is monotonic in every sample (run F). cal_mc with the per-unit draw: worst 2.25 % (run F).
   * - V4
     - medium
     - The kit card has rgatemod = 0 and extraction is capacitance only, so no NF figure carried M1's gate resistance.
     - A kit poly resistor (res_generic_po, 5.75 ohm) in series with the gate of M1 and of M2 in rumba_front, sized from the drawn fingers contacted at both ends and their 80 poly contacts. The noise terms that the card carries and leaves out are listed in Input match and noise of the degenerated input, section The drawn core.
     - sp at every corner on the extracted leaves with the resistors in place: NF at most 1.57 dB (run F). input_terms at tt on the schematic: gate resistance share 0.046 of F - 1.
   * - V5
     - low
     - iip3_tt read -10.20 dBm against -10 dBm with no attempt recorded.
     - Attempt 1: Ld from 5.7 to 5.0 nH and Cout from 0.62 to 0.80 pF, which lower the drain load from about 200 to 140 ohm (note IIP3 attempt 1: drain load, record in runs/iip3/). Attempts 2 and 3 were not needed.
     - iip3 at tt: -6.09 dBm on the schematic after attempt 1, -3.85 dBm with lna_core and bias_dac extracted and the source degeneration (run F).
   * - V6
     - high
     - From a clone under a directory with capital letters, cal and sp never saw done: ngspice lowers the case of the d_cosim path, Icarus cannot open the module, and the run goes on with the logic missing.
     - The command benches link the module into their run folder and name it by a relative path, and the bench runner stops and fails a run on the co-simulator count warning or on 'Unable to open input file'.
     - tests/test_cosim_path.py in ``make test``: one calibration at tt from a folder named RadioFrontEnd/Rumba, and a deck with a missing module, which must fail.
   * - X1
     - high
     - The first sp run with the extracted lna_core gave K = -1.95 and abs(Delta) = 1.025 at ss_cold, with S22 above 1 from 10 to 20 GHz. The drawn M2 couples drain and source by 35 fF, which gives d2 a negative conductance above the self-resonance of Ld.
     - A series RC from d2 to ground (96 ohm res_generic_po, 150 fF MIM), which costs about 0.8 dB of S21 in the band.
     - sp at every corner on the extracted leaves: K at least 1.69 (ss_hot, run F). At the crossings K is at least 1.22 (ff_hot_lv_high, run C), because the bypassed source degeneration lowers it below 1 GHz.
   * - X2
     - low
     - The stock flow maps clk_cmp = ~clk & cmp_enable to a nor2b cell, on which OpenSTA infers no clock-gating check, so no timing check guards the enable against a clock edge and a late cmp_enable could clip or add a comparator clock pulse.
     - Data checks in the flow's constraints on the gate that drives clk_cmp, setup against the falling clk edge and hold against the rising edge (note Comparator clock as an output).
     - flow bench, row flow_gating_slack: hold slack 0.269 ns at the fast corner and 0.889 ns at the slow corner, setup slack at least 48.55 ns (``signoff sim signoff/rumba_front.toml flow`` on this revision). The sar bench checks that every comparator clock pulse lies in the low phase of clk, on the RTL.

S1 comes from a second reading of the plan and the specification, with no simulation behind it.

The findings below come from the review of the modes and macro plan (M1 to M3) and the review of milestone 3 (W1 to W6), and Y1 from the project's own mode bench. Run G is ``signoff run signoff/rumba_front.toml`` on revision 8594e52 (lna_core and bias_dac extracted), made before the shunt select of Y1. The CI run of the submitted revision repeats every row.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - At the 1 dB point M1's signal current swings by its whole bias in either mode, so a gain step taken only behind M1 cannot raise the compression point.
     - About 4 dB ahead of M1 by a switched shunt at the gate (2 pF MIM, 290 ohm poly, 5 um NMOS switch, 100 kohm bleed, in mode_sw; since Z2 and N1 a 0.5 pF MIM and about 460 ohm), the rest by steering: M2 split into M2a (8 fingers) and M2b (32), a steering cascode M3 (32 fingers) into its own drain node.
     - iip3 bench at tt, run G: P1dB -14.80 dBm in high gain and -9.43 dBm in low gain (p1db_gain_db 5.38 dB against the 4 dB budget), IIP3 -4.72 dBm and +1.40 dBm. sp in low gain at every corner, run G: S11 at most -8.98 dB (ff_cold), K at least 104, abs(Delta) at most 0.968, NF 9.3 to 11.3 dB (stated).
   * - M2
     - medium
     - A bypass of a switched cascode gate charged from vcas pulls vcas, which is also M2r's gate, so a low_gain edge just before a decision turns it.
     - The mode acts only while done is high, and the M2b and M3 gates are charged from vdd through their own 1 kohm and 1.8 pF and pulled to vss by NMOS switches, so they never load vcas.
     - mode bench at every corner: low_gain changed 5.2 to 5.6 ns before the second decision of search A and the third of search B (printed leads), code kept across two mode changes after done (code_hold_lsb 0 at every corner, run G). The second calibration after the en drop with low_gain high ended 1 LSB off at ss_cold in run G, see Y1.
   * - M3
     - medium
     - core_feed is not an AC ground for the steered current, so the step leaves its 15 to 21 dB window, and 0.1 nH of feed wiring moves it by 1.4 dB.
     - M3 drains into d3 with its own 9.8 pF MIM, joined to core_feed by 10 ohm; the d3 feed inductance (60 pH, the drawn strap and the route to the MIM) is a lumped element in rumba_front.
     - sp at every corner, row gain_step: 17.45 dB (ss_hot) to 19.72 dB (ff_cold), 18.31 dB at tt (run G).
   * - W1
     - high
     - The landed revision took 62 minutes and 304 CPU-minutes on one machine; cal_mc alone took 206 s a sample.
     - The en drop in its own bench (cal_drop), the circuit faults on rows of the reset_code bench at tt (16 s a run), a 10 ns step limit in the calibration transients, the cal_mc clock stopped after done and the cal clock after the current read, the mode settling in a held-code run of sp (notes Time step of the calibration transients and Recalibration moved by the gate shunt node).
     - Run G: rumba_front 33.8 minutes and 194 CPU-minutes on 8 cores, of which cal_mc 61.5, cal 35.8, model 35.5, sp 18.1, iip3 17.8, mode 12.8, cmp 9.1 (run time of each bench's runs, one thread each). That is over the 150 CPU-minute aim; the CI run of the submitted revision is timed in the README.
   * - W2
     - medium
     - S21 peaked near 2.25 GHz and S22 was lowest between 2.1 and 2.3 GHz at every corner.
     - Ld 4.6 nH and Cout 0.65 pF (note Output network below the band).
     - sp at tt on the extracted leaves: S22 lowest at 2.450 GHz and S21 peak at 2.350 GHz, against 2.200 and 2.225 GHz before. Run G: S21 band minimum 14.32 dB (ss_hot), K at least 1.86, IIP3 at tt -4.72 dBm.
   * - W3
     - medium
     - With en low the IP still sank the 50 uA reference.
     - enable_sw opens the iref path with a transmission gate and parks the pin at vdd through a PMOS, so a current source feeding it sits at its supply and carries no current.
     - cal at every corner, run G: current into iref with en low 0.000003 to 0.029 uA, from the supplies, the reference and sar_cal apart, 0.091 to 0.151 uA, iref pin at vdd (row iref_low_current).
   * - W4
     - low
     - The comparator clock gate was untimed in the flow.
     - Data checks on the gate that drives clk_cmp in the flow's constraints (X2).
     - flow bench, row flow_gating_slack: 0.269 ns at the fast corner (run G).
   * - W5
     - low
     - The README listed three of the four planted faults.
     - The README lists all five faults now planted.
     - Reading.
   * - W6
     - low
     - signoff marks every rumba_front row "met on the schematic" because cal_loads, strongarm, enable_sw and mode_sw are still schematic, while the README calls the figures extracted.
     - The README says so beside the results.
     - Reading.
   * - Y1
     - medium
     - After a 100 ns en drop the next calibration ended 1 LSB below the first at ss_cold and 0.5 LSB below at ss_hot (run G), with or without low_gain changes: the open shunt node, pulled below vss by the gate clamp, still drove the gate through its MIM at the first decisions.
     - The shunt switch is closed whenever done is low (note Recalibration moved by the gate shunt node).
     - mode bench at every corner, row mode_recalibration: 0 LSB at tt, ss_cold, ss_hot and ff_cold (codes 42, 46, 48, 27 in both calibrations, ``signoff sim signoff/rumba_front.toml mode`` on this revision).

Review of milestone 4 and milestone 5
-------------------------------------

Z1 to Z6 come from the review of the landed modes (milestone 4). N1 to N6 were found while the last four leaves were drawn. M4, M5 and L1 to L5 come from the reviews of the macro plan and the on-chip gate inductor plan. M4 and M5 are covered in the next section, and L1 to L5 in the section on milestone 7. Run H is ``.ci/run`` on a clean clone of the submitted revision, in which every bench of signoff/rumba_front.toml simulates all six leaves from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - medium
     - reset_gain_tt named the gain of an IP whose calibration never ends, but reset_code held done high. With done low the gate shunt is closed and S21 at tt is about 12 dB, not 15.85 dB.
     - reset_code runs first with done low, then with done high in both modes. reset_gain_tt (at least 11 dB, tt) now takes the done-low figure, and reset_gain_stalled and reset_gain_done state both at every corner.
     - reset_code at every corner, run H: S21 at the reset code with done low 12.77 dB at tt and 11.62 dB at worst (ss_hot), with done high 15.66 dB at tt and 14.03 dB at ss_hot. The circuit faults cout_side and ls_decade are caught by reset_gain_tt and cascode_phase by reset_step_tt (run H).
   * - Z2
     - low
     - The low-gain input match was centred 150 to 300 MHz below the band, with a band maximum of -8.98 dB at ff_cold.
     - The gate shunt resistor is longer (9 um of poly, about 460 ohm) and its MIM is 0.5 pF. An RC shunt adds no inductive susceptance, so the resistance is the only knob, and it trades the match against the low-gain compression point (notes Low-gain input match below the band and Gate shunt resistor against low-gain compression).
     - sp at every corner, run H: low-gain S11 band maximum -11.12 dB at tt and -10.27 dB at worst (ff_cold), against -10.40 and -8.98 dB in run G; gain step 16.68 to 18.46 dB; high-gain S11 -12.34 dB at tt, S21 band minimum 14.08 dB at ss_hot, with the drawn gate capacitance of N1 and N6 included. The match is still centred below the band, which the datasheet lists as open.
   * - Z3
     - low
     - The README's results came from a run before the last change.
     - The README's results table is taken from run H, the CI run of the submitted revision.
     - Reading.
   * - Z4
     - medium
     - The model bench took 43 and the iip3 bench 24 CPU-minutes of a CI run of 221 on the developers' machine.
     - The two-tone runs of both benches take a 4 ps step over 70 ns, the transistor intercept moving by 0.003 dB (note Time step of the two-tone runs). The model's IIP3 is still fitted to the transistors' at every corner and printed beside it.
     - Run H, timed, with the CPU time of each bench in the README: 23.6 minutes and 140.6 CPU-minutes on 8 cores, of which model 15.4 and iip3 9.0.
   * - Z5
     - low
     - The 200-sample mismatch record was not rerun after milestone 4.
     - The review's ``make mismatch`` on revision f4d1767 is recorded in the document Crossings and long mismatch run (worst 3.14 %, mean 0.96 %, standard deviation 0.72 %), and the run is repeated on the drawn macro.
     - ``make mismatch`` on the drawn macro (revision e5017ea): worst 3.15 %, mean 1.01 %, standard deviation 0.75 % over 200 samples (document Crossings and long mismatch run).
   * - Z6
     - medium
     - At fs, 85 C and 1.62 V with en low, the leakage of the open iref switch pulled the pin 2.3 mV under vdd and the reference delivered 2.3 uA into the IP.
     - The iref switch is two transmission gates in series, and the node between them is parked at vdd by a 4 um PMOS, so the pin-side gate has no voltage to leak across (note iref park against switch leakage). The skewed corners fs and sf at 85 C and 1.62 V are added to ``make crossings``.
     - enable_sw's own configuration, row iref_park at tt, ss_cold, ff_cold and fs_hot: 0.020 uA at fs_hot, under 0.000002 uA elsewhere (run H). cal at every corner, row iref_low_current, run H: at most 0.000007 uA (ss_hot). ``make crossings`` at the skewed corners: 0.027 uA at fs, 85 C, 1.62 V and 0.000004 uA at sf, 85 C, 1.62 V, with every row of cal, sp and mode met there (document Crossings and long mismatch run).
   * - N1
     - medium
     - The drawn 2 pF MIM of the gate shunt put 23 fF from its bottom plate to vss, about 30 fF at the gate in high gain, and the high-gain S11 at tt rose from -15.85 to -11.01 dB.
     - The shunt MIM is 0.5 pF and the shunt is drawn compact (note Gate shunt capacitance in high gain).
     - sp at every corner on the drawn mode_sw, run H (S11 band maximum in the README).
   * - N2
     - medium
     - With 8 um PMOS swap switches the comparator's residue after the two searches reached 1.99 mV at ss_cold on the schematic: the tail's kick current through mismatched switches leaves a voltage on the gates that the swap does not cancel.
     - The four PMOS swap switches are 16 um (note Swap switch width).
     - strongarm's own configuration, row swap_residue (at most 1.8 mV, 40 samples at tt, ss_cold and ff_cold): 1.221 mV at worst (ss_cold), 0.898 mV at ff_cold (run H).
   * - N3
     - low
     - In the first strongarm drawing the latch nodes of one side coupled twice as much to the clock as the other, an offset beyond 9 mV.
     - The clock track lies away from both latch nodes and the tail gate takes a via on each side of the axis (note Clock coupling into the latch).
     - strongarm's own configuration, row swap_residue (run H).
   * - N4
     - low
     - With R_ref as five units in series, the ratio R_ref / R_L spread by 0.33 % over 300 samples, over the 0.3 % budget, and one of 300 samples exceeded 0.9 %.
     - R_ref is ten series pairs of the same unit (note cal_loads ratio spread).
     - cal_loads' own configuration, row load_ratio (at most 0.9 %, 40 samples at ss_cold): 0.668 % (run H). 300 samples: worst 0.775 %, sigma 0.267 % (``signoff sim signoff/cal_loads.toml loads_ratio --corner ss_cold --samples 300``).
   * - N5
     - medium
     - The residue bench's comparator decisions at ff_cold leaned against the previous decision by about 6 mV. The cause was ngspice's trapezoidal rule with a 10 ns step limit across a 0.5 ns decision, not the comparator. The cmp bench and the calibration transients use the same rule.
     - The residue bench integrates with the gear rule and a tight truncation tolerance (note Swap residue at ff_cold).
     - strongarm's own configuration at ss_cold and ff_cold (run H). The calibration run with gear at the four corners: the same code at tt, ss_hot and ff_cold, half a unit higher at ss_cold (runs/integration/calibration-gear.txt). The cmp bench and the calibration benches keep the trapezoidal rule, which the datasheet lists as open.
   * - N6
     - low
     - The drawn enable_sw puts 9.4 fF of wiring on the core gate, which moved the high-gain S11 at tt by about 1.8 dB.
     - Counted, not mended: the macro's input design must take it with its own gate line (note enable_sw layout).
     - sp at every corner on the drawn leaves, run H.
   * - M4
     - medium
     - Routes in series with Ls that no bench sees shift S21 and, in the core's source alone, the calibrated current.
     - Taken up in milestone 6, see the next section.
     - Review of milestone 6.
   * - M5
     - low
     - About 44 fF of wiring at rf_in uses the whole S11 margin to the -10 dB budget.
     - Taken up in milestone 6, see the next section.
     - Review of milestone 6.
   * - L1 to L5
     - high to medium
     - The on-chip gate inductor's loss, capacitance, extraction, the replica source resistor and the CPU time of its spreads.
     - As fixed in the plan of the on-chip gate inductor.
     - Review of milestone 7.

Review of milestone 6
---------------------

M4 and M5 come from the review of the macro plan. P1 to P7 were found while the IP was assembled as one drawn macro. Run I is ``.ci/run`` on a clean clone of the submitted revision, in which every bench of the whole IP simulates the drawn analog cell rumba_front from its extraction, with Ls, Ld, the gate resistance and the drawn route strips at the level above it (spice/rumba_front_lumped.spice).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M4
     - medium
     - Routes in series with Ls that no bench sees shift S21 and, in the core's source alone, the calibrated current.
     - The s1 and d2 pins are metal5 pads on via stacks straight over the core's straps, so those routes have no length, and sdeg is a pad beside Rdeg and Cdeg. Both degenerations return to one vss point at mode_sw's vss strap. The one route left in series with Ls, 7.0 um of 3 um metal5 from the sdeg pad to Cdeg (0.064 ohm, about 3 pH), is entered at the level above as a strip whose inductance follows Grover's expression and whose resistance is the kit's metal5 resistor. The d3 feed is entered the same way, in place of the earlier 60 pH estimate: a third of the drawn strap, whose current enters along its length, the 2 um bridge, and the metal5 bar to Cd3's three columns, each piece weighted by the square of the share of the current that it carries, about 26 pH and 0.4 ohm in all. Rsr is drawn as four rm5 pieces with 356.8 squares in all, the jogs counted, at the 1.6 um width that the Ls model now uses (notes rumba_front layout and Gate resistance and feed inductance at the drawn macro).
     - tests/test_strips.py checks that the level above enters the drawn geometry and checks the strip model against Grover's value for a 1 mm bar. sp and cal_mc on the macro's extraction, run I: 3.15 % worst of 40 at ss_cold. ``make mismatch`` on the macro (revision e5017ea), 200 samples: worst 3.15 %, mean 1.01 %, standard deviation 0.75 %.
   * - M5
     - low
     - About 44 fF of wiring at rf_in uses the whole S11 margin to the -10 dB budget.
     - rf_in is a 3 um metal5 line at the west edge onto Cdc, which is drawn as cap_mim_m3_2 units so that its rf_in plate is metal4, with nothing under it. The gate line is Cdc's own metal5 top plate and a 4 um pad. The extraction gives 71.5 fF from rf_in to vss and 21.7 fF from the gate to vss, and this wiring moved the match to 2.28 GHz, which P1 takes up.
     - sp on the macro's extraction at every corner with the 80 and 120 fF pad sweep at tt, run I: S11 band maximum -12.04 dB at tt and -11.64 dB at worst (ss_hot), -13.98 and -10.16 dB at tt with 80 and 120 fF.
   * - P1
     - medium
     - With Lg at 10.1 nH the input match on the macro's extraction was centred at 2.28 GHz and S11 reached -8.90 dB at tt and -7.45 dB with a 120 fF pad, against -12.34 dB on the drawn leaves (run H).
     - Lg is 9.1 nH, which centres the match on the band with the drawn input wiring. The first sweep moved the S11 minimum from 2.275 to 2.425 GHz between 10.1 and 9.0 nH (note Input match moved by the drawn macro, runs/macro-input/lg-ld-sweep.txt).
     - sp at every corner, run I (row s11_band_max), and the pad sweep above.
   * - P2
     - low
     - On the macro's extraction S21 at ss_hot is 13.73 dB, against the 14 dB that the budgets of the modes keep at the worst corner (14.08 dB on the drawn leaves, run H). The specification's 11 dB holds with 2.7 dB of margin.
     - Three recorded attempts did not reach 14 dB: Lg at 8.5 and 8.8 nH (13.80 and 13.79 dB) and Ld at 4.3 and 4.0 nH (13.62 and 13.37 dB) at ss_hot (runs/macro-input/lg-ld-sweep.txt). The gain at ss_hot, not the centring of either network, sets the figure, so Lg stays at 9.1 nH and Ld at 4.6 nH, and the datasheet lists the figure as open (note S21 at ss_hot on the drawn macro).
     - sp at every corner, run I (row s21_band_min).
   * - P3
     - medium
     - With Lg at 9.1 nH on the macro, p1db_gain_tt fell to 3.83 dB against its 4 dB.
     - The recentred low-gain match had moved the low-gain S11 at ff_cold to -12.53 dB, so the gate shunt resistor is 7 um again, about 360 ohm (note Gate shunt resistor against low-gain compression).
     - iip3 at tt and sp at every corner, run I (rows p1db_gain_tt, s11_band_max_low and gain_step).
   * - P4
     - medium
     - A drawn analog top loses the gate resistance of the fingers, which was a kit poly resistor at each gate, and the inductance of the d3 feed, since the extraction holds capacitance only and a drawn poly resistor would add to the fingers' resistance instead of standing for it.
     - The analog cell keeps five pin pairs apart across 2 um gaps, and the level above joins each with its element. The top cell that a chip places bridges each gap with a metal5 patch, so the product has one net there (note Gate resistance and feed inductance at the drawn macro).
     - LVS of rumba_front in signoff/rumba_front_macro.toml and of rumba_front_top in signoff/rumba_front_top.toml (run I). NF at every corner on the macro's extraction with the gate resistors in place, run I.
   * - P5
     - medium
     - sar_cal's routed GDS failed the kit's rules in the top cell: Magic's full rules find licon.8a inside clkdlybuf4s15 and a2111oi_0, KLayout finds npc.2 inside o2bb2ai_1 and fa_1, and psdm and hvtp notches appear where cells of adjacent rows meet. The flow's pin labels were plain text, so LVS saw no ports.
     - The flow does without those cells and maps no adders, a step after the flow fills the implant notches away from diffusion and the other implant, and another makes the pin labels ports (notes sar_cal's routed GDS against the kit's rules and sar_cal's pins in the routed GDS).
     - signoff/rumba_front_top.toml, run I: DRC and LVS of sar_cal and of the top cell, and the flow rows in signoff/rumba_front.toml.
   * - P6
     - low
     - signoff marked core_current_mismatch and en_drop_done "met on the schematic", because their decks hold the kit buffers of the logic interface, which had no layout in the configuration (W6).
     - The kit buffer is listed with the kit's own layout of it, so signoff simulates its extraction in the decks of cal_mc and cal_drop. The command benches take it from the kit's schematic library, which signoff does not mark.
     - Run I: signoff's table of signoff/rumba_front.toml marks every row that it judges "met" or "measured", none on the schematic.
   * - P7
     - medium
     - CI took 174.5 CPU-minutes in run I, over the 150 that it is held to, and 145.4 in run J on the same code. Each ngspice run of the whole IP spends about 15 s setting up the 880 devices of the flat extracted macro, cal_mc grew from 38.7 to 49.9 and model from 15.4 to 21.9 CPU-minutes, and eight runs sharing the machine cost about 40 % more CPU each than one alone.
     - Not mended. ngspice's KLU solver gave equal figures but no saving in the calibration runs and ended a two-tone run without data, so the benches keep the default solver. The thin margin is listed in the datasheet's open items.
     - Runs I and J, timed, with the CPU time of each bench in the README.

Review of milestone 7
---------------------

L1 to L5 come from the review of the on-chip gate inductor plan. G1 to G5 were found while the spiral and the variant rumba_front_lg were built, and D1 in the documents after them. Run K is ``.ci/run`` on a clean clone of revision a794d46, and run L the same on the submitted revision e2f8f1a with every figure equal, in which signoff/rumba_front_lg.toml runs sp at every corner in both modes with the spiral's pi model between the pad and the drawn macro's extraction, at the nominal spiral and five spreads, and cal at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The spiral's loss divides against about 23 ohm at rf_in, so it costs gain as well as noise, worst at ss_hot, where metal5 has 1.4 times its typical resistance.
     - The spiral's geometry was chosen on S21 at ss_hot and S11 at ff_cold together, over the spreads (runs/lg-input/spiral-sweeps.txt). S21 at ss_hot still misses 11 dB after three recorded attempts and stands in signoff/pending (note Variant S21 at ss_hot).
     - sp of rumba_front_lg at every corner and spread, run K: S21 at ss_hot 10.75 dB nominal and 10.23 dB at the worst spread (row lg_s21_band_min, not met), 12.58 dB or more at the other corners; S11 -7.04 dB at worst, at ff_cold with the oxide capacitance at 120 %; NF 3.71 dB at worst.
   * - L2
     - high
     - The spiral's capacitance sets the match and is the least certain part of its model.
     - The rows are the pi model's series Q and the ratio of Magic's capacitance to the model's, and the oxide capacitance is held at 80 and 120 % in every row of the variant. The model counts the winding as one square annulus with Sakurai and Tamaru's fringe on its outer and inner edges.
     - spiral bench of signoff/gate_inductor.toml, run K: Q 8.07 at tt (row spiral_q_tt), Magic's 535 fF against the model's 506 fF, ratio 1.058 (row spiral_cap_ratio), self-resonance 3.93 GHz with the inner end grounded; sp of the variant with the spreads.
   * - L3
     - medium
     - A resistor layer over the spiral would leave its capacitance on the resistor body, and signoff refuses an inductor in an extracted netlist.
     - Plain metal5 turns with one 4 um rm5 piece at the inner end, so LVS sees one resistor and Magic keeps the turns' capacitance on the outer net. The pi model stands for the spiral in the variant's benches, and the spiral bench reads Magic's capacitance from the leaf's extraction.
     - DRC and LVS of gate_inductor in signoff/gate_inductor.toml and of rumba_front_lg in signoff/rumba_front_lg_top.toml, run K. The fault tests/faults/spiral_outer_size.patch (the current-sheet expression fed with the outer size) is caught by lg_s11_band_max_tt.
   * - L4
     - medium
     - Resizing Ls without Rsr moves the calibrated current.
     - Ls stays 1.6 nH, so Rsr and the DC network are those of rumba_front, and the spiral carries no DC. cal runs at tt to show that done and the tone gain settle with the spiral at the input.
     - cal of rumba_front_lg at tt, run K: done 2.053 us, tone gain 13.14 dB, settled within 0.0004 dB. The variant's own calibrations in sp found the code of rumba_front at every corner (41.5, 47.5, 48.0 and 26.5 at tt, ss_cold, ss_hot and ff_cold).
   * - L5
     - medium
     - Separate runs for each spread, each with its own calibration, would add about 75 CPU-minutes.
     - One calibration per corner, the five spreads and both modes as alterations of one small-signal run at that run's code.
     - Run K, timed, with the CPU time of each bench in the README.
   * - G1
     - medium
     - The first spiral, 8.8 nH at a 320 um outer size, gave S11 of -3.3 dB at tt.
     - With the pad on the 50 ohm side and half of the oxide capacitance at each end, the input is a pi network that needs about 6 nH of series inductance. The outer size is 258 um (note Spiral first cut far from the match).
     - sp of the variant, run K.
   * - G2
     - medium
     - Poly spines would have tied the far strips of the shield to vss through kilohms.
     - Each spine is stitched to a metal1 frame, open at one corner (note Shield spines in poly alone).
     - DRC and LVS of gate_inductor, run K; the frame's resistance is in the pi model.
   * - G3
     - medium
     - 15 um turns kept S11 within -7 dB at every spread but gave Q 7.97 at tt, and 16 um turns gave Q near 8.2 but S11 of -6.7 to -6.9 dB at ff_cold with the oxide capacitance at 120 %.
     - 15.25 um turns with a 13 um underpass (note Spiral Q against the match at ff_cold).
     - Rows spiral_q_tt and lg_s11_band_max, run K: Q 8.07 and S11 -7.04 dB at worst.
   * - G4
     - low
     - The assembly's metal3 extensions of the logic inputs sat 2.5 nm off the top cell's tracks and failed the metal3 minimum width.
     - The script snaps the pin positions that it reads to the grid (note Logic tracks off the grid in rumba_front_lg).
     - DRC of rumba_front_lg, run K.
   * - G5
     - medium
     - The variant adds about 12 CPU-minutes to a CI that ran at 145 and 174 CPU-minutes on the same code.
     - The residue bench stops once it has read its last decision, and the model bench's two-tone runs take an 8 ps step, with every row figure unchanged. Restoring ngspice's truncation tolerance in the calibration benches was tried and refused, since it changed codes and failed core_current_mismatch (note CPU time of the residue and model benches).
     - Runs K and L, timed: 170.1 and 154.9 CPU-minutes, over the 150 that CI is held to, listed in signoff/pending.
   * - D1
     - medium
     - vss inductance brings K below 1, S21 with fast high is below 11 dB, en-low current omitted sar_cal.
     - The datasheet states the vss return and narrows both figures.
     - Reading. No bench holds these cases.
