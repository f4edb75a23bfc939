# rumba-front

rumba-front is a 2.4 GHz low-noise amplifier IP for an industrial wireless sensor radio on SKY130, drawn as one macro that a chip can place, with its LEF and xschem symbol. Its core is an inductively degenerated cascode of nfet_01v8 devices with an off-chip gate inductor. A variant, rumba_front_lg, draws the gate inductor on chip as a spiral beside the macro, so that a board needs only its 50 ohm line. The bias current of the core is calibrated at start-up: a 1:4 replica of the core is compared with the chip's 50 uA reference current by a StrongARM comparator, and SAR logic sets a 6-bit current DAC until the replica carries its target. The core then carries four times that target, so gain and input match hold from 1.62 to 1.98 V and from -40 to 85 C.

Once the calibration is done, the replica sleeps, and the input low_gain selects a low-gain mode for strong blockers. It takes about 4 dB ahead of M1 with a switched shunt at the gate and about 14 dB in the cascode, where a steering cascode carries four fifths of the signal current away from the output.

## Block diagram

```
 50 ohm --Lg (off chip, Q 40)--+-- rf_in --Cdc--+--Rb--+-- vb <-- bias_dac <-- iref (50 uA)
               pad 100 fF      |                |      |           ^ code[5:0], half
                               |     mode_sw    lna_core   |           |
                               |   gate shunt   M1, M2a/M2b/M3, M1r/M2r --> cal_loads --> strongarm --> cmp
                               |   cascode gate switches, sleep switches     R_L, R_ref, R_D  ^ clk_cmp  |
                               |   Ls, Ld (lumped, stated Q), Cout --> rf_out                 |          v
                               |                                            sar_cal: code, half, swap, fast, done
 enable_sw: en low clamps the core gate and opens iref, fast bypasses Rb while the gate settles; bias_dac holds vb until its mirror is on
 low_gain and done --> mode_sw: low gain only while done is high; the replica sleeps while done is high
 rumba_front_top: the drawn analog cell rumba_front beside sar_cal's routed block; Ls and Ld stay off it on the pins s1, sdeg, d2 and core_feed

 variant rumba_front_lg, the gate inductor on chip:
 50 ohm --bond wire 1 nH-- pad 100 fF --+-- gate_inductor (spiral, 5.95 nH, Q 8.07) --+-- rf_in of rumba_front_top --Cdc-- gate
```

| Block | Source | Contents |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 (W 200 um, L 0.15 um), cascode M2a (40 um, both modes) and M2b (160 um, high gain), steering cascode M3 (160 um, low gain), replica M1r and M2r at 1:4, dummies |
| bias_dac | xschem/bias_dac.sch, layout/bias_dac.tcl | iref mirror, 68-unit base, 6-bit binary PMOS array, half unit, MB diode with its source resistor, cascoded iref copy, vb clamp released once the mirror carries current |
| cal_loads | xschem/cal_loads.sch, layout/cal_loads.tcl | R_L (5 units in parallel), R_ref = 25 R_L (ten series pairs) and R_D = R_L / 4 (20 in parallel) from one res_high_po unit, interleaved in one row, 2 pF MIM on both comparator inputs |
| strongarm | xschem/strongarm.sch, layout/strongarm.tcl | input swap, StrongARM latch with a common-centroid input pair, SR latch, output buffer |
| enable_sw | xschem/enable_sw.sch, layout/enable_sw.tcl | gate clamp, Rb bypass, two-stage iref switch that parks the pin and the middle node at vdd while en is low |
| mode_sw | xschem/mode_sw.sch, layout/mode_sw.tcl | low-gain select from low_gain and done, switched gate shunt (0.5 pF MIM, about 360 ohm of poly, NMOS switch, 100 kohm bleed), M2b and M3 gate switches with their own resistors and MIMs, replica sleep switch and the matched core switch |
| rumba_front | spice/rumba_front.spice, layout/rumba_front.tcl | the drawn analog cell: the six leaves, Rb, Cdc, Cout, DC source degeneration of M1 and M1r with its RF bypass and the replica's metal5 source resistor, drain damping, the steering drain with its own MIM and 10 ohm to the core feed, cascode gate feed and damped decoupling; pin pairs that the level above joins |
| rumba_front_lumped | spice/rumba_front_lumped.spice, spice/strip.spice | rumba_front with what its extraction cannot hold: Ls and Ld (lumped, stated Q), the gate resistors of M1 and the cascodes, and the drawn route strips of the Ls return and the d3 feed as Grover inductance and kit metal resistance |
| rumba_front_top | spice/rumba_front_top.spice, layout/rumba_front_top.tcl, xschem/rumba_front_top.sym | the cell that a chip places: rumba_front and sar_cal's routed block side by side, the bridges of the pin pairs, a vss ring, the pins, the LEF |
| gate_inductor | spice/gate_inductor_geometry.spice, spice/gate_inductor_pi.spice, spice/gate_inductor.spice, layout/gate_inductor.tcl | the variant's spiral: five square metal5 turns of 15.25 um at a 258 um outer size, a metal4 underpass, one rm5 piece at the inner end, a patterned poly shield with a metal1 frame tied to vss at one point; its geometry in one file that the layout script and the closed-form pi model both read |
| rumba_front_lg | spice/rumba_front_lg.spice, layout/rumba_front_lg.tcl | the variant: rumba_front_top with the spiral west of it, the spiral's inner end on the top cell's rf_in and its outer end the variant's rf_in |
| sar_cal | rtl/sar_cal.sv | calibration sequence, two searches of opposite polarity, their mean, hold and done |
| rumba_front_cal | spice/rumba_front_cal.spice | rumba_front_lumped with sar_cal in Icarus through d_cosim, bridges and kit buffers |

The design of the input match and its noise budget are worked by hand in the document *Input match and noise of the degenerated input* (doc/).

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | gate side of the pad, after the off-chip Lg (9.1 nH, Q 40) |
| rf_out | output | 50 ohm output |
| vdd_rf | supply | core drain supply through Ld |
| vdd | supply | bias, replica, DAC, comparator and logic, 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 50 uA reference current, sunk into the IP while en is high; with en low the pin is parked at vdd and carries no current |
| en | input | enable, active high; a rising edge starts a calibration |
| clk | input | 10 MHz calibration clock |
| low_gain | input | high selects the low-gain mode once done is high; CMOS levels of vdd, may change at any time |
| done | output | calibration finished, code frozen |
| code[5:0] | output | calibrated DAC code, for test |
| s1, sdeg | inductor | the two ends of Ls (1.6 nH, Q 10), which the chip draws between these pads |
| d2, core_feed | inductor | the two ends of Ld (4.6 nH, Q 8) |

The variant rumba_front_lg has the same ports. Its rf_in is the spiral's outer end, which a chip bonds to its pad, and the board needs no Lg.

## Results

The datasheet (doc/datasheet.rst) gives every figure over the four corners, with its curves, the start-up sequence, the layout and the areas. The tables below hold the specification's rows and the project's own.

Every figure below comes from run K, `.ci/run` on a clean clone of revision a794d46 with ../shared beside it and an empty HOME. Run L, the same on revision e2f8f1a, and run M, the same on revision bf881ce, which changes documents only, gave every figure equal, and so did run I, the CI run of milestone 6, for every row that it had. In it every bench of signoff/rumba_front.toml simulates the drawn analog cell rumba_front from its extracted layout, capacitance only, with its six leaves and every passive of the analog top. Ls and Ld (lumped, with their stated Q), the gate resistance of the drawn fingers and the drawn route strips in series with Ls and in the d3 feed are joined to it at the level above (spice/rumba_front_lumped.spice), and in the decks of cal_mc and cal_drop the kit buffers that stand for sar_cal's output drivers are extracted from the kit's layout (signoff/rumba_front.toml lists that cell), while the command benches take the buffers from the kit's schematic library. signoff's own table marks every row that it judges "met", or "measured" where the row only states a figure, and none "on the schematic". The worst corner is the worst of tt, ss_cold, ss_hot and ff_cold.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| tone_gain_tt | at least 11 dB | 15.51 dB | | met |
| tone_gain | at least 11 dB | 15.51 dB | 13.86 dB (ss_hot) | met |
| s21_band_min | at least 11 dB | 15.39 dB | 13.73 dB (ss_hot) | met |
| s11_band_max | at most -7 dB | -12.04 dB | -11.64 dB (ss_hot) | met |
| nf_2g44 | at most 4.0 dB | 1.25 dB | 1.73 dB (ss_hot) | met |
| k_min | at least 1 | 4.33 | 2.18 (ff_cold) | met |
| delta_max | at most 1 | 0.9955 | 0.9960 (ss_hot) | met |
| core_current_mismatch | at most 6 % | | 3.15 % (ss_cold, worst of 40) | met |
| cal_done | at most 3 us | 2.053 us | 2.053 us | met |
| cal_tone_settled | at most 0.5 dB | 0.0002 dB | 0.0006 dB (ss_cold) | met |
| dac_range | at least 2 LSB | 22 LSB | 15 LSB (ss_hot) | met |
| power_tt | at most 20 mW | 9.83 mW | | met |
| current_error_before | stated | -8.44 % | -13.46 to +4.84 % | stated |
| current_error_after | stated | -0.52 % | -0.52 to -0.10 % | stated |
| comparator_offset | stated | 2.57 mV (sigma of 40) | | stated |
| iip3_tt (stretch) | at least -10 dBm | -3.98 dBm | | met |
| nf_tt_stretch (stretch) | at most 3.0 dB | 1.25 dB | | met |
| model_s21 | at most 0.5 dB | 0.005 dB | 0.007 dB (ss_cold) | met |
| sar_bench, sar_reset | 0 | 0 | | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 26.42 ns, 0.123 ns | | met |
| flow_violations | at most 0 | 0 | | met |

The rows below are the project's own, for the modes and the repairs, in signoff/rumba_front.toml.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| gain_step | 15 to 21 dB | 17.52 dB | 16.83 dB (ss_hot), 18.57 dB (ff_cold) | met |
| s11_band_max_low | at most -7 dB | -12.14 dB | -10.88 dB (ff_cold) | met |
| k_min_low, delta_max_low | above 1, below 1 | 39.9, 0.9920 | 19.2 (ff_cold), 0.9932 (ff_cold) | met |
| nf_2g44_low | stated | 10.07 dB | 8.53 to 11.03 dB | stated |
| mode_settle | at most 100 ns | 23.9 ns | 31.3 ns (ss_cold) | met |
| mode_code_hold | 0 LSB | 0 | 0 | met |
| mode_recalibration | 0 LSB | 0 | 0 | met |
| iip3_low_tt (stated) | | +0.70 dBm | | stated |
| p1db_gain_tt (stretch) | at least 4 dB | 4.35 dB (-14.27 to -9.92 dBm) | | met |
| power_after_done_tt | at most 10.5 mW | 9.83 mW | | met |
| replica_sleep | at most 1 uA | 0.0054 uA | 0.0068 uA (ss_hot) | met |
| enable_low_current (stated; clk running, reference and sar_cal apart) | | 0.145 uA | 0.091 to 0.159 uA | stated |
| iref_low_current | -0.1 to 0.1 uA | 0.000003 uA | 0.000007 uA (ss_hot) | met |
| model_s21_low | at most 0.5 dB | 0.110 dB | 0.119 dB (ss_hot) | met |
| reset_gain_tt (done and fast low, before fast rises), reset_step_tt | at least 11 dB, 15 to 21 dB | 12.34 dB, 17.50 dB | | met |
| reset_gain_stalled (done and fast low), reset_gain_done (stated) | | 12.34 dB, 15.41 dB | 11.04 dB and 13.63 dB (ss_hot) | stated |
| en_drop_done | at most 3 us | 2.073 us | | met |
| flow_gating_slack | at least 0 ns | 0.272 ns | | met |

At tt the sp bench also runs the pad at 80 and 120 fF: S11 band maximum -13.98 and -10.16 dB, S21 band minimum 15.55 and 15.19 dB. With bond wires of 0.5 and 2 nH K stays at 4.34 and 4.33.

### The variant with the gate inductor on chip

signoff/rumba_front_lg.toml runs sp at every corner in both modes and cal at tt with the spiral's pi model between the 100 fF pad and rf_in of the drawn macro's extraction. Each sp row is the worst of the nominal spiral and its five spreads (L at 95 and 105 %, R at 120 %, oxide capacitance at 80 and 120 %), taken at the code that the run's own calibration found. The rows are the project's own, with the specification's limits, and come from run K.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| lg_s21_band_min | at least 11 dB | 12.58 dB (13.06 nominal) | 10.23 dB (ss_hot; 10.75 nominal) | not met, in signoff/pending |
| lg_s11_band_max, lg_s11_band_max_tt | at most -7 dB | -8.63 dB (-9.16 nominal) | -7.04 dB (ff_cold) | met |
| lg_nf_2g44 | at most 4.0 dB | 2.47 dB (2.29 nominal) | 3.71 dB (ss_hot) | met |
| lg_k_min, lg_delta_max | above 1, below 1 | 6.53, 0.9954 | 2.66 (ff_cold), 0.9958 (ss_hot) | met |
| lg_gain_step_min, lg_gain_step_max | 15 to 21 dB | 16.26 to 16.50 dB | 15.62 dB (ss_hot), 17.58 dB (ff_cold) | met |
| lg_s11_band_max_low | at most -7 dB | -12.75 dB | -10.89 dB (ff_cold) | met |
| lg_k_min_low, lg_delta_max_low | above 1, below 1 | 41.6, 0.9917 | 19.6 (ff_cold), 0.9931 (ff_cold) | met |
| lg_cal_done_tt, lg_tone_gain_tt, lg_cal_tone_settled_tt | at most 3 us, at least 11 dB, at most 0.5 dB | 2.053 us, 13.14 dB, 0.0004 dB | | met |

The spiral, five square metal5 turns of 15.25 um at a 258 um outer size over a patterned poly shield, is 5.95 nH and 11.3 ohm in series at 2.44 GHz at tt, Q 8.07, with 506 fF of oxide and underpass capacitance in its model against 535 fF that Magic extracts, and a self-resonance of 3.93 GHz with its inner end grounded. The model is closed-form, with no field solver behind it, and the document *rumba-front datasheet*, section Variant with the gate inductor on chip, says what it rests on. S21 at ss_hot misses 11 dB because the spiral's resistance, 1.4 times its typical value there, divides against about 23 ohm at rf_in. Three recorded attempts on the spiral's geometry did not reach it (note *Variant S21 at ss_hot*, runs/lg-input/spiral-sweeps.txt).

Each drawn cell has its own configuration of kind analog with one row on that cell alone. These rows are also from run K.

| Configuration | Row | Limit | Worst | Status |
|---|---|---|---|---|
| signoff/rumba_front_lg_top.toml | clock_rf_coupling, logic_spiral_coupling | at most 0.1 fF | 0 fF, 0 fF | met |
| signoff/gate_inductor.toml | spiral_q_tt, spiral_cap_ratio | at least 8, 0.8 to 1.2 | 8.07 (tt), 1.058 | met |
| signoff/rumba_front_top.toml | clock_rf_coupling | at most 0.1 fF | 0 fF (1.995 fF from all logic nets, stated) | met |
| signoff/rumba_front_macro.toml | cell_gain_tt | at least 11 dB | 15.41 dB (tt) | met |
| signoff/lna_core.toml | replica_ratio | at most 6 % | 5.68 % (ss_cold, worst of 40) | met |
| signoff/bias_dac.toml | reference_copy | at most 6 % | 0.60 % (ss_cold, worst of 40) | met |
| signoff/cal_loads.toml | load_ratio | at most 0.9 % | 0.668 % (ss_cold, worst of 40) | met |
| signoff/strongarm.toml | swap_residue | at most 1.8 mV | 1.221 mV (ss_cold and ff_cold, worst of 40 at each) | met |
| signoff/enable_sw.toml | iref_park, rb_bypass | -0.1 to 0.1 uA, at most 2 kohm | 0.020 uA (fs_hot), 1216 ohm (ss_cold) | met |
| signoff/mode_sw.toml | sleep_switch_ratio | at most 1.5 % | 0.237 % (ss_cold, worst of 40) | met |

replica_ratio is the lna_core alone at equal gate voltage, without the source degeneration of the analog top, so it shows the bare replica against core mismatch that the degeneration divides by about 1.8 in the calibrated IP.

The specification states core_current_mismatch on schematic transistors. It is run here on the extracted macro, which is the harder case, and the same bench on the schematics is one `signoff sim signoff/rumba_front.toml cal_mc --corner ss_cold --schematic` away.

Every NF figure includes the gate resistance of the drawn M1 and the cascodes as kit poly resistors at the level above the drawn cell, joined across the cell's pin pairs, because the kit's transistor card has none. The .sp analysis passes no flicker noise into its noise figure, so the .noise figure of the input_terms bench is slightly higher. Both points are worked in the document *Input match and noise of the degenerated input*.

The drawn macro put 71.5 fF of wiring on rf_in and 21.7 fF on the gate, which moved the input match to 2.28 GHz with the earlier 10.1 nH Lg (S11 -8.90 dB at tt). Lg is now 9.1 nH, which centres it on the band again (note *Input match moved by the drawn macro* and the design review's P1). S21 at ss_hot fell from 14.08 dB on the drawn leaves to 13.73 dB, under the 14 dB that the budgets of the modes keep, and three recorded attempts with Lg and Ld did not restore it (note *S21 at ss_hot on the drawn macro*, P2). The specification's 11 dB holds with margin, and the datasheet lists the figure as open. The recentred match let the gate shunt resistor return to 7 um, which holds p1db_gain_tt (P3).

`make crossings` ran cmp, copy, sp, cal and mode at all five crossings on the drawn macro (revision bdd91fd), where every row of the specification and every mode row holds, and `make mismatch` ran cal_mc on 200 samples at ss_cold on the drawn macro (revision e5017ea): worst 3.15 %, mean 1.01 %, standard deviation 0.75 %. Both records, with the earlier ones, are in the document *Crossings and long mismatch run*.

Seven planted faults are rerun by the sign-off, each a patch applied to a copy of the project. Run K caught all of them.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/cout_side.patch | the output capacitor's side entered as 8 um instead of 18 um, in the analog cell's schematic and its layout script alike | reset_gain_tt in signoff/rumba_front.toml |
| tests/faults/ls_decade.patch | the source inductor at the level above the drawn cell entered a decade large (16 nH) | reset_gain_tt in signoff/rumba_front.toml |
| tests/faults/cascode_phase.patch | the M3 gate switches driven from the phase of the M2b gate switches, in the mode_sw schematic and its layout script alike, so M3 steers in high gain | reset_step_tt in signoff/rumba_front.toml |
| tests/faults/search_b_sign.patch | search B inverts the comparator's decision a second time | sar_bench in signoff/rumba_front.toml |
| tests/faults/spiral_outer_size.patch | the spiral's current-sheet expression fed with the outer size where it takes the average size, so the model holds about half as much inductance again as the drawing | lg_s11_band_max_tt in signoff/rumba_front_lg.toml |
| tests/faults/d2_pad_open.patch | the Ld pin drawn over the drain strap without its via stack in the analog cell's script | cell_gain_tt in signoff/rumba_front_macro.toml |
| tests/faults/d1r_bus_on_d1.patch | the replica's d1r bus drawn at the height of the core's d1 bus in the lna_core script | lvs in signoff/lna_core.toml |

## CPU time

Run L, `.ci/run` on a clean clone of the submitted revision e2f8f1a (the commits after it change documents and run records only), took 34.8 minutes and 154.9 CPU-minutes (user and system time of the whole .ci/run) on 8 cores, exit 0, with SIGNOFF PASS for eleven configurations and SIGNOFF OPEN for signoff/rumba_front_lg.toml, whose one failing row is listed in signoff/pending. Every figure equals run K's. Run K, on revision a794d46, which differs from it only by the variant's LEF and comments in the spiral's files, took 37.0 minutes and 170.1 CPU-minutes. Both are over the 150 CPU-minutes that CI is held to, and the miss stands in signoff/pending. The table gives each bench as the run time of its runs summed, each run being one ngspice thread, so it is close to its CPU time, with run J of milestone 6 (145.4 CPU-minutes in all) beside them. make test, `make top` (which runs the stock flow of sar_cal once more), the DRC, LVS and extraction of every cell, and the faults make up the rest.

| Configuration | Bench | Runs | Minutes, run L | Minutes, run K | Minutes, run J |
|---|---|---|---|---|---|
| rumba_front | cal_mc | 40 | 39.2 | 45.3 | 35.9 |
| rumba_front | cal | 4 | 20.5 | 24.3 | 19.5 |
| rumba_front | sp | 4 | 9.6 | 11.2 | 9.3 |
| rumba_front | model | 4 | 10.1 | 13.3 | 16.4 |
| rumba_front | mode | 4 | 8.4 | 10.2 | 8.8 |
| rumba_front | iip3 | 1 | 8.4 | 9.4 | 9.2 |
| rumba_front | cmp | 40 | 8.6 | 8.6 | 7.9 |
| rumba_front | cal_drop | 1 | 1.2 | 2.3 | 1.3 |
| rumba_front | flow | 1 | 1.6 | 1.8 | 1.7 |
| rumba_front_lg | sp | 4 | 7.6 | 6.3 |  |
| rumba_front_lg | cal | 1 | 4.8 | 4.8 |  |
| strongarm | residue | 80 | 13.8 | 12.2 | 20.1 |
| lna_core | ratio | 40 | 2.5 | 2.3 | 2.3 |
| bias_dac | copy | 40 | 2.2 | 1.7 | 1.6 |
| mode_sw | sleep_ratio | 40 | 0.5 | 0.5 | 0.6 |
| cal_loads | loads_ratio | 40 | 0.2 | 0.2 | 0.2 |
| rumba_front | reset_code, sar | 5 | 0.4 | 0.6 | 0.5 |
| rumba_front_macro | reset_code | 1 | 0.1 | 0.1 | 0.1 |
| rumba_front_top, rumba_front_lg_top | coupling | 6 | under 0.1 | under 0.1 | under 0.1 |
| gate_inductor | spiral | 3 | under 0.1 | under 0.1 | |
| enable_sw | enable | 4 | under 0.1 | under 0.1 | under 0.1 |

The variant adds about 12 minutes of benches. The residue bench now stops once it has read its last decision, and the model bench's two-tone runs take an 8 ps step, which together save 11 to 13 minutes against run J with every row figure unchanged. The machine's speed varies from run to run: cal_mc took about 59 s a sample in run L and 68 s in run K, against 43 s for the same sample alone earlier the same day, and 47.1 CPU-minutes for the bench with four runs at a time after run K, so the sharing of the machine is not the cause. Nearly all of the time is the calibration transients, whose decisions move when their accuracy is loosened, so they keep it (note *CPU time of the residue and model benches*). On a 2-core machine run L would take about 80 minutes.

Run M, `.ci/run` on a clean clone of revision bf881ce, which changes documents, comments and row descriptions only, took 73.1 minutes and 324.3 CPU-minutes on 8 cores of the machine of that session, exit 0, with the same verdicts and every figure equal to run K's. Every bench took about twice its run L time there (cal_mc 86.8, cal 42.3, residue 26.9, model 23.9, sp 21.0, mode 20.1, iip3 19.1, rumba_front_lg sp 16.3, cmp 13.7 and rumba_front_lg cal 12.1 minutes). No deck statement or bench code changed, so the difference is the machine's speed.

Open items are listed with their reasons in signoff/pending, which CI prints. On this revision it names S21 of the variant at ss_hot, the CI time, and a statement of the plan on the gain during a calibration that the project cannot change. The points that no run covers are listed at the end of the datasheet.

## Model

lna_model (model/lna_model.va) is a Verilog-A model of the calibrated amplifier, compiled with OpenVAF by `make model`. The model bench calibrates the transistors at each corner, fits the model to their S-parameters, noise figure and two-tone intercept, runs the compiled model in the same fixture, and prints the S21 error at 2.44 GHz with the model's IIP3 and 1 dB compression point. The same bench fits the low-gain share of the model to the transistors in low gain at the same code and prints the low-gain S21 error beside the high-gain one. The document *The behavioural model lna_model* gives its equations, the fit and its limits.

## Logic

sar_cal (rtl/sar_cal.sv) is checked by a self-checking loop bench (tests/sar/sar_cal_tb.sv). It models the replica current against the code with a stated comparator offset, the comparator's sign and the swap, and runs every target code from 2 to 61 with zero, positive and negative offsets, en dropped for 30 and 250 ns after every clock edge of a calibration, and the clock stopped with en high. A reset test (tests/sar/sar_reset_tb.sv) counts unknown outputs after en falls, with and without a clock, and after the synchronised release. The sar bench runs both in Icarus. In run F the loop bench ran 304 cases with 50 050 checks and no failure, and the reset test found no unknown output in 244 samples.

sar_cal goes through the stock OpenROAD flow on sky130hd by flow/sar_cal.sh, which runs the flow's Makefile with flow/config.mk on 2 cores and puts all of its output in the folder that you give it. The flow times and repairs the slow corner (ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C) in one run, with the 5 % derate and the constraints of flow/constraint.sdc. The flow bench reads the worst slack of each corner from the flow's own corner report, and the routing DRC and antenna violations from its detailed route metrics. All of sar_cal's pins lie on the south edge, toward the analog cell (flow/io_pins.tcl), and four cell families that the kit's own rules refuse are left out (note *sar_cal's routed GDS against the kit's rules*). These figures are from run K.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 26.42 ns | 28.70 ns |
| Worst hold slack, recovery and removal included | 0.333 ns | 0.123 ns |

| Figure | Value |
|---|---|
| Die | 76.0 x 76.0 um (5770 um2) |
| Cells without fill | 244, of which 32 flip-flops and 52 tap cells |
| DRC errors after detailed routing | 0 |
| Nets with antenna violations | 0 |

The flow also times the enable of the comparator clock gate against the clock. OpenSTA infers no gating check on the nor2b cell that synthesis chooses, because clk_cmp reaches no register, so the constraints find the gate that drives clk_cmp and place two data checks on it. cmp_enable must settle before the falling clk edge opens the gate, and it must not change before the rising edge closes it. The flow bench reads their slack from a second corner report and prints the worse of the two checks at each corner and over both corners (gating_slack_ns, at least 0 ns in signoff/rumba_front.toml). The note *Comparator clock as an output* describes the checks. In run K the worse of the two checks is 0.893 ns at the slow corner and 0.272 ns at the fast corner. The bench prints only the worse one.

## Layout

The IP is drawn as one macro, rumba_front_top, which a chip places. It holds the drawn analog cell rumba_front and sar_cal's routed block from the stock flow side by side, with their connections, the bridges of the analog cell's pin pairs, a 3 um metal4 vss ring and the pins, and Magic writes its LEF (`make top`). rumba_front holds the six leaves and every passive of the analog top, drawn with the kit's generators and wired by hand, with rf_in on the west edge at Cdc, the inductor pins as metal5 pads over the core's straps, and the logic pins on the north edge toward sar_cal. Every cell is drawn by one Magic Tcl script under layout/ and passes DRC (KLayout and Magic), LVS and capacitance extraction in its own configuration of kind analog, which also holds one row. Every bench of the whole IP simulates rumba_front from its extraction. The variant rumba_front_lg places the spiral gate_inductor west of rumba_front_top and joins its inner end to the top cell's rf_in (`make top` draws it too). The sizes below are signoff's area figures of run K. The pictures are generated from the built GDS by layout/render.py (`make layout-png`). The datasheet gives the pins with their sides and metals, and the LEF.

| Cell | Size | Contents | Row of its own configuration |
|---|---|---|---|
| rumba_front_lg | 647.3 x 624.1 um (404 006 um2) | rumba_front_top, the spiral with its 30 um keep-out 0.5 um west of the vss ring, a 0.5 um metal5 line from the spiral's inner end to the top cell's rf_in, the shield's tie to the ring, vdd_rf and the logic inputs carried on to the new west edge | clock_rf_coupling and logic_spiral_coupling, at most 0.1 fF |
| gate_inductor | 318.0 x 270.0 um as drawn, 318 x 318 um (0.101 mm2) with the keep-out | five square metal5 turns, a metal4 underpass, an rm5 piece at the inner end, a patterned poly shield with a metal1 frame open at one corner | spiral_q_tt, the pi model's Q at tt, at least 8, and spiral_cap_ratio, Magic's capacitance over the model's, 0.8 to 1.2 |
| rumba_front_top | 328.8 x 624.1 um (205 217 um2) | rumba_front, sar_cal (76.0 x 76.0 um) north of it over a channel of 16 metal3 tracks, the five bridges, the vss ring, the pins | clock_rf_coupling, extracted capacitance from clk and clk_cmp to the RF nodes, at most 0.1 fF |
| rumba_front | 310.0 x 516.0 um (159 960 um2) | the six leaves, Cdc as six cap_mim_m3_2 units at the rf_in pin, Rb, Rdeg, Rdegr, Cdeg, Rsr in four rm5 pieces, Cd3 and Rd3 beside the d3 strap, Ccas and Rcas, Cout and the drain damping, Cvdd, Cfeed and their damping resistors | cell_gain_tt, S21 at 2.44 GHz at the reset code with done high, at least 11 dB at tt |
| lna_core | 41.5 x 25.9 um (1073 um2) | three rows of 5 um fingers in the same columns, M1 with M1r in the middle, M2a, M2b and M2r above, M3 and dummies below, replica fingers spread mirror-symmetric through the core fingers on a common centroid, end dummies, p+ guard ring | replica_ratio (locked) |
| bias_dac | 136.0 x 81.4 um (11 071 um2) | 5 x 32 PMOS unit array, each weight, the half unit, MPD and the start-up detector point-symmetric about the centre, dummy ring; bit slices, mirrors, MB and its source resistor in a PMOS and an NMOS row below | reference_copy (locked) |
| cal_loads | 191.0 x 67.5 um (12 921 um2) | 47 equal res_high_po units in one mirror-symmetric row that interleaves R_L, R_ref (ten series pairs) and R_D with dummies at both ends, four equal MIM units of the two 2 pF capacitors | load_ratio, R_ref / R_L against 25, at most 0.9 % |
| strongarm | 46.2 x 43.9 um (2032 um2) | input pair AABB over BBAA on a common centroid, latch, precharge devices and swap switches mirrored about the tail device, logic at one end | swap_residue, the offset left after the two searches, at most 1.8 mV |
| enable_sw | 542 um2 | PMOS and NMOS rows about a channel of metal3 tracks, gate clamp, Rb bypass and the two-stage iref switch with its parks | iref_park (at most 0.1 uA with en low) and rb_bypass (at most 2 kohm) |
| mode_sw | 117.4 x 65.5 um (7685 um2) | MSR and MSC as 25 units of eight fingers (CCRCC five times between dummies), gate shunt, cascode gate switches with their MIMs, select logic | sleep_switch_ratio, 4 R_MSC / R_MSR against 1, at most 1.5 % |

![rumba_front_lg layout](doc/layout/rumba_front_lg.png)

![gate_inductor layout](doc/layout/gate_inductor.png)

![rumba_front_top layout](doc/layout/rumba_front_top.png)

![rumba_front layout](doc/layout/rumba_front.png)

![lna_core layout](doc/layout/lna_core.png)

![bias_dac layout](doc/layout/bias_dac.png)

![cal_loads layout](doc/layout/cal_loads.png)

![strongarm layout](doc/layout/strongarm.png)

![enable_sw layout](doc/layout/enable_sw.png)

![mode_sw layout](doc/layout/mode_sw.png)

## Commands

You need the tools below on PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), OpenVAF, OpenROAD, Yosys, GNU make, GNU time, Python 3 with the packages in requirements.txt, and the project's sign-off command `signoff`. The kit is read from PDK_ROOT (default /opt/pdk), and the stock OpenROAD flow from FLOW_HOME (default /opt/orfs/flow).

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists, the layouts, the top cell and the d_cosim module, then runs the whole sign-off of every configuration in signoff/ |
| `make test` | builds everything, runs the sar_cal loop bench and reset test in Icarus and the script tests with pytest |
| `make layout` | draws every leaf, the spiral gate_inductor and the analog cell rumba_front in Magic into build/layout/ |
| `make top` | runs the stock flow of sar_cal if its sources changed, then draws the top cell rumba_front_top and the variant rumba_front_lg and writes their LEFs |
| `make layout-png` | renders the layout pictures in doc/layout/ from the built GDS |
| `make crossings` | runs cmp, copy, sp, cal and mode at the five crossings of crossings/crossings.toml |
| `make mismatch` | runs cal_mc at ss_cold on 200 fixed-seed mismatch samples and prints the worst, mean and standard deviation |
| `make flow` | runs sar_cal through the stock OpenROAD flow into build/flow/ and prints the flow bench's figures |
| `make model` | compiles lna_model with OpenVAF into build/model/ |
| `make plots` | writes the datasheet's plots and electrical tables, the variant's and the spiral's among them, into doc/figures/ from the last `make signoff` |
| `make linearity` | runs a single-tone compression sweep of the transistors at tt (records/linearity.toml) |

`signoff` is the project's sign-off tool. The project does not include it, and it is needed to judge the design. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN, which means that every failing item is a listed open item and nothing is signed off.

To run one bench at one corner while you work:

```
signoff sim signoff/rumba_front.toml sp --corner tt
```

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sp | command: calibration transient, then .sp with noise at the found code in both modes, and a held-code transient with a -30 dBm tone and two changes of low_gain | s21_min_db, s11_max_db, nf_db, k_min, delta_max, mu_min, the same with _low, gain_step_db, mode_settle_ns; at tt also for bond wires of 0.5 and 2 nH and pads of 80 and 120 fF |
| cal | command: whole IP, calibration, tone bursts 3 us and 8 us after enable, clock stopped at 4 us | done_us, tone_gain_db, tone_error_db, code_margin_lsb, power_mw (replica asleep), current errors, M1 and M1r drain voltages, Vds - Vdsat of M2a and M2r (the replica's in the hold phase), the lowest vb between en and done, replica_hold_ma, replica_sleep_ua, enable_low_ua and iref_low_ua with en low |
| cal_drop | deck: whole IP, an 80 ns en drop in search A | done_us after the last en rise, final code |
| mode | command: whole IP, low_gain changed twice after done, an en drop with low_gain high, low_gain changed 5 ns before a decision in each search of the next calibration | code_hold_lsb, recal_shift_lsb, the toggle leads |
| reset_code | command: .sp at the reset code, no calibration, first with done and fast low, as from the rise of en until fast rises on the third clk edge, then with done high in both modes; also the row of signoff/rumba_front_macro.toml | s21_stalled_db, s21_db, s21_low_db, gain_step_db |
| coupling | command, in signoff/rumba_front_top.toml and, with `--variant lg`, in signoff/rumba_front_lg_top.toml: reads the cell's extraction | clock_rf_coupling_ff and logic_rf_coupling_ff, the capacitance from the clocks and from every logic net to the RF nodes, and for the variant logic_spiral_coupling_ff to the spiral's two ends |
| sp, cal with `--variant lg` | command, in signoff/rumba_front_lg.toml: the same benches with the 1 nH bond wire, the 100 fF pad and the spiral's pi model in place of the board's Lg; sp runs both modes at the nominal spiral and at L 95 and 105 %, R 120 % and oxide capacitance 80 and 120 %, without the mode settling run | the worst of the six cases for each figure of sp (s21_min_db, s11_max_db, nf_db, k_min, delta_max, s11_max_db_low, k_min_low, delta_max_low, gain_step_min_db, gain_step_max_db), and each case with its name; cal as above |
| spiral | command, in signoff/gate_inductor.toml: reads Magic's capacitance from the spiral's extraction and runs the pi model at 2.44 GHz | q, l_nh, r_ohm, l_sheet_nh, srf_ghz, cap_model_ff, cap_extracted_ff, cap_ratio, wind_model_ff, wind_extracted_ff |
| cal_mc | deck: whole IP, no tone, clock stopped 0.25 us after done | core_error_pct 1.5 us after done, and at 0.3 us and 2 us |
| cmp | deck: strongarm through cal_loads at their real currents | offset_mv, offset_swap_mv, delay_ns, supply_ua |
| iip3 | command: calibration, then two tones at 2.440 and 2.460 GHz and a single-tone staircase of eight levels, in both modes | iip3_dbm, iip3_low_dbm, p1db_dbm, p1db_low_dbm, p1db_gain_db |
| copy | deck: bias_dac alone into R_ref, DC, then vb held while every code and half is stepped | copy_error_pct (magnitude), dac_lsb_ua, dac_min_step_ua |
| ratio | deck: lna_core alone, shared gate swept until the replica carries 1.25 mA | error_pct (magnitude of the core current against four times the replica) |
| loads_ratio | deck: cal_loads alone, 0.3 V across each load | ratio_error_pct (R_ref / R_L against 25), the R_D / R_L error |
| residue | deck: strongarm alone, inputs through equivalent source impedances, a slow ramp with swap low and then high | residue_mv (half the sum of both offsets), offset_mv, offset_swap_mv |
| enable | deck: enable_sw alone with the bench reference and the bias_dac input mirror as loads | iref_low_ua with en low, iref_drop_mv and bypass_ohm with en high |
| sleep_ratio | deck: mode_sw alone, the sleep switches at their real currents | the on-resistance ratio of MSC to MSR against 1/4 |
| input_terms | command: .noise and .sp at the calibrated code | noise factor shares and input match figures; run it with --schematic, because it names the schematic devices. Since Lg is 9.1 nH for the drawn cell's wiring, the schematic's match lies near 3.0 GHz, so on this revision the bench prints the noise shares (NF 1.35 dB at tt, gate resistance share 0.070) and then stops with the -10 dB S11 band off its sweep |
| model | command: calibration, transistor .sp, noise and two-tone runs at the found code, .sp and noise again in low gain, the fitted lna_model in the same fixture in both modes | s21_error_db and s21_error_db_low, the transistor and model S21 and NF at 2.44 GHz in both modes, the fitted low-gain share, the model's band figures, IIP3 and 1 dB compression point |
| sar | command: the sar_cal loop bench and reset test in Icarus, no corners | failures, unknown_outputs |
| flow | command: sar_cal through the stock OpenROAD flow, no corners | setup_slack_ns and hold_slack_ns (worst of slow and fast), route_violations, gating_slack_ns (comparator clock gate, worst of slow and fast), and the slack of each corner |
| compression | command, in records/linearity.toml: calibration, then ten single-tone levels at the found code | p1db_dbm |

Every bench of the whole IP feeds it through a 50 ohm source, the off-chip Lg (9.1 nH, Q = 40), the 100 fF pad, and 1 nH bond wires on both supplies. The variant's benches feed it through a 50 ohm source, a 1 nH bond wire, the 100 fF pad and the spiral's pi model. The calibration clock and enable reach the IP through kit buffers, and the logic's outputs reach the analog cell through kit buffers that stand for sar_cal's output drivers.

## Packages

The Python packages that the specification names (scikit-rf, numpy and scipy) are all served by PyPI and are installed from requirements.txt, with matplotlib for plots and pytest for the tests.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the analog cell's, the top cell's and the variant's schematics, the spiral's geometry, drawn netlist and pi model, the lumped level above the analog cell and the whole IP with its logic |
| rtl/ | sar_cal and its d_cosim wrapper |
| model/ | the Verilog-A model lna_model |
| flow/ | the OpenROAD flow script of sar_cal, its configuration, constraints and step scripts, and the steps that turn its result into the top cell's netlist and GDS |
| benches/ | ngspice decks and the command benches that compose them |
| analysis/ | S-parameter, noise and two-tone measurement code, and the model's equations and fit |
| tests/ | script tests, their inputs in tests/cases/, the sar_cal loop bench and reset test, and the planted faults |
| layout/ | Magic scripts of the drawn leaves, the spiral, the analog cell, the top cell and the variant, and the picture renderer |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration that adds the crossing corners, for `make crossings` |
| records/ | the configuration of long records outside CI, for `make linearity` |
| runs/ | records of runs outside CI |
| doc/ | datasheet with its plots and their generator, input match calculation, model description, crossings record, design review table, design notes and layout pictures |
