# rumba-front

rumba-front is a 2.4 GHz low-noise amplifier IP for an industrial wireless sensor radio on SKY130. Its core is an inductively degenerated cascode of nfet_01v8 devices with an off-chip gate inductor. The bias current of the core is calibrated at start-up: a 1:4 replica of the core is compared with the chip's 50 uA reference current by a StrongARM comparator, and SAR logic sets a 6-bit current DAC until the replica carries its target. The core then carries four times that target, so gain and input match hold from 1.62 to 1.98 V and from -40 to 85 C.

## Block diagram

```
 50 ohm --Lg (off chip, Q 40)--+-- rf_in --Cdc--+--Rb--+-- vb <-- bias_dac <-- iref (50 uA)
               pad 100 fF      |                |      |           ^ code[5:0], half
                               |            lna_core   |           |
                               |   M1/M2 core, M1r/M2r replica --> cal_loads --> strongarm --> cmp
                               |   Ls, Ld (lumped, stated Q)       R_L, R_ref, R_D    ^ clk_cmp    |
                               |   Cout --> rf_out                                    |            v
                               |                                            sar_cal: code, half, swap, fast, done
 enable_sw: en low clamps the core gate, fast bypasses Rb while the gate settles; bias_dac holds vb until its mirror is on
```

| Block | Source | Contents |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 and cascode M2 (W 200 um, L 0.15 um), replica M1r and M2r at 1:4, dummies |
| bias_dac | xschem/bias_dac.sch, layout/bias_dac.tcl | iref mirror, 68-unit base, 6-bit binary PMOS array, half unit, MB diode with its source resistor, cascoded iref copy, vb clamp released once the mirror carries current |
| cal_loads | xschem/cal_loads.sch | R_L, R_ref = 25 R_L and R_D = R_L / 4 from one res_high_po unit, 2 pF MIM on both comparator inputs |
| strongarm | xschem/strongarm.sch | input swap, StrongARM latch, SR latch, output buffer |
| enable_sw | xschem/enable_sw.sch | gate clamp, Rb bypass |
| rumba_front | spice/rumba_front.spice | analog top with Ls, Ld, Rb, Cdc, Cout, DC source degeneration of M1 and M1r with its RF bypass, gate resistors of M1 and M2, drain damping, cascode gate feed and damped decoupling |
| sar_cal | rtl/sar_cal.sv | calibration sequence, two searches of opposite polarity, their mean, hold and done |
| rumba_front_cal | spice/rumba_front_cal.spice | rumba_front with sar_cal in Icarus through d_cosim, bridges and kit buffers |

The design of the input match and its noise budget are worked by hand in the document *Input match and noise of the degenerated input* (doc/).

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | gate side of the pad, after the off-chip Lg |
| rf_out | output | 50 ohm output |
| vdd_rf | supply | core drain supply through Ld |
| vdd | supply | bias, replica, DAC, comparator and logic, 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 50 uA reference current, sunk into the IP |
| en | input | enable, active high; a rising edge starts a calibration |
| clk | input | 10 MHz calibration clock |
| done | output | calibration finished, code frozen |
| code[5:0] | output | calibrated DAC code, for test |

## Results

Run B is `make signoff` on the revision before the DC source degeneration of M1 and M1r: `signoff run` on signoff/bias_dac.toml, signoff/lna_core.toml and signoff/rumba_front.toml, one after the other on 8 cores (18.5 minutes in all). The degeneration changed spice/rumba_front.spice and bias_dac, so every row that they touch was rerun on this revision with `signoff sim` (run E): sp and cal at the four corners, the copy bench of signoff/bias_dac.toml, iip3 at tt, and cal_mc as samples 1 to 40 of run D. `make signoff` has not been run on this revision. The Run column names the run of each figure. In every run the benches simulate lna_core and bias_dac from their extracted layouts (capacitance only), and cal_loads, strongarm and enable_sw from their schematics (cal_loads and strongarm carry estimated wire loads). The Netlist column says which. The worst corner is the worst of tt, ss_cold, ss_hot and ff_cold.

| Row | Specification | tt | Worst corner | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| tone_gain_tt | at least 11 dB | 15.90 dB |  | lna_core and bias_dac extracted | E | met |
| tone_gain | at least 11 dB | 15.90 dB | 14.34 dB (ss_hot) | lna_core and bias_dac extracted | E | met |
| s21_band_min | at least 11 dB | 15.73 dB | 14.19 dB (ss_hot) | lna_core and bias_dac extracted | E | met |
| s11_band_max | at most -7 dB | -18.52 dB | -16.71 dB (ss_hot) | lna_core and bias_dac extracted | E | met |
| nf_2g44 | at most 4.0 dB | 1.16 dB | 1.57 dB (ss_hot) | lna_core and bias_dac extracted | E | met |
| k_min | at least 1 | 3.72 | 1.69 (ss_hot) | lna_core and bias_dac extracted | E | met |
| delta_max | at most 1 | 0.9957 | 0.9959 (ss_hot) | lna_core and bias_dac extracted | E | met |
| core_current_mismatch | at most 6 % |  | 2.25 % (ss_cold, sample 25 of 40) | lna_core and bias_dac extracted | D | met |
| cal_done | at most 3 us | 2.053 us | 2.053 us (ss_cold) | lna_core and bias_dac extracted | E | met |
| cal_tone_settled | at most 0.5 dB | 0.0001 dB | 0.0002 dB (ff_cold) | lna_core and bias_dac extracted | E | met |
| dac_range | at least 2 LSB | 25 LSB | 20 LSB (ss_cold, code 43) | lna_core and bias_dac extracted | E | met |
| power_tt | at most 20 mW | 12.09 mW |  | lna_core and bias_dac extracted | E | met |
| replica_ratio | at most 6 % |  | 5.76 % (ss_cold, sample 8 of 40) | lna_core extracted | B | met |
| reference_copy | at most 6 % |  | 0.60 % (ss_cold, sample 38 of 40) | bias_dac extracted | E | met |
| current_error_before | stated | -5.57 % | -9.85 to +7.02 % | lna_core and bias_dac extracted | E | stated |
| current_error_after | stated | -0.36 % | -0.74 to -0.18 % | lna_core and bias_dac extracted | E | stated |
| comparator_offset | stated | 2.59 mV (sigma of 40) |  | schematic (strongarm, cal_loads) | B | stated |
| iip3_tt (stretch) | at least -10 dBm | -3.85 dBm |  | lna_core and bias_dac extracted | E | met |
| nf_tt_stretch (stretch) | at most 3.0 dB | 1.16 dB |  | lna_core and bias_dac extracted | E | met |
| model_s21 | at most 0.5 dB |  |  |  |  | not built, pending |
| sar_bench, sar_reset | 0 |  |  |  |  | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_violations |  |  |  |  |  | not built, pending |

The specification states core_current_mismatch on schematic transistors. It is run here on the extracted lna_core and bias_dac, which is the harder case, and the same bench on the schematic leaves is one `signoff sim signoff/rumba_front.toml cal_mc --corner ss_cold --schematic` away.

Every NF figure includes the gate resistance of the drawn M1 and M2 as kit poly resistors at the level above the drawn core, because the kit's transistor card has none. The .sp analysis passes no flicker noise into its noise figure, so the .noise figure of the input_terms bench is slightly higher. Both points are worked in the document *Input match and noise of the degenerated input*.

The shortest benches were also run at the crossings of the specification's ranges (run C), where every measured row holds, and cal_mc on 200 mismatch samples (run D), where every sample holds the 6 % limit (worst 3.60 %, mean 1.02 %). Both were run on this revision, and both records are in the document *Crossings and long mismatch run*. Before the source degeneration, run D found 4 of 200 samples over 6 % (worst 8.81 %), and the note *Calibration error beyond 40 samples* tells how that was closed.

Two planted faults are rerun by the sign-off, each a patch applied to a copy of the project. In run B, before the source degeneration, both were caught. They have not been rerun on this revision.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/cout_side.patch | the output capacitor's side entered a decade small | tone_gain_tt in signoff/rumba_front.toml |
| tests/faults/d1r_bus_on_d1.patch | the replica's d1r bus drawn at the height of the core's d1 bus in the lna_core script | lvs in signoff/lna_core.toml |

Open items, with their reasons, are listed in signoff/pending, which CI prints.

## Layout

lna_core and bias_dac are drawn by one Magic Tcl script each, with the kit's device generators, and pass DRC (KLayout and Magic), LVS and capacitance extraction in their own configurations of kind analog. The pictures below are generated from the built GDS by layout/render.py (`make layout-png`).

| Cell | Size | Contents |
|---|---|---|
| lna_core | 41.5 x 18.5 um (766 um2) | two rows of 5 um fingers, M1 with M1r below and M2 with M2r above in the same columns, replica fingers spread mirror-symmetric through the core fingers on a common centroid, end dummies, p+ guard ring |
| bias_dac | 136.0 x 81.4 um (11 071 um2) | 5 x 32 PMOS unit array, each weight, the half unit, MPD and the start-up detector point-symmetric about the centre, dummy ring; bit slices, mirrors, MB and its source resistor in a PMOS and an NMOS row below |

![lna_core layout](doc/layout/lna_core.png)

![bias_dac layout](doc/layout/bias_dac.png)

## Commands

You need the tools below on PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), GNU make, Python 3 with the packages in requirements.txt, and the project's sign-off command `signoff`. The kit is read from PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists, the layouts and the d_cosim module, then runs the whole sign-off of every configuration in signoff/ |
| `make test` | builds everything, runs the sar_cal testbench in Icarus and the script tests with pytest |
| `make layout` | draws lna_core and bias_dac in Magic into build/layout/ |
| `make layout-png` | renders the layout pictures in doc/layout/ from the built GDS |
| `make crossings` | runs cmp, copy, sp and cal at the three crossings of crossings/crossings.toml |
| `make mismatch` | runs cal_mc at ss_cold on 200 fixed-seed mismatch samples and prints the worst, mean and standard deviation |

`signoff` is the project's sign-off tool. The project does not include it, and it is needed to judge the design. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN, which means that every failing item is a listed open item and nothing is signed off.

To run one bench at one corner while you work:

```
signoff sim signoff/rumba_front.toml sp --corner tt
```

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sp | command: calibration transient, then .sp with noise at the found code | s21_min_db, s11_max_db, nf_db, k_min, delta_max, mu_min; at tt also for bond wires of 0.5 and 2 nH and pads of 80 and 120 fF |
| cal | command: whole IP, calibration, tone bursts 3 us and 8 us after enable | done_us, tone_gain_db, tone_error_db, code_margin_lsb, power_mw, current errors, M1 and M1r drain voltages, Vds - Vdsat of M2 and M2r, the lowest vb between en and done; at tt also an 80 ns en drop in search A |
| cal_mc | deck: whole IP, no tone | core_error_pct 1.5 us after done, and at 0.3 us and 2 us |
| cmp | deck: strongarm through cal_loads at their real currents | offset_mv, offset_swap_mv, delay_ns, supply_ua |
| iip3 | command: calibration, then two tones at 2.440 and 2.460 GHz | iip3_dbm, two_tone_gain_db |
| copy | deck: bias_dac alone into R_ref, DC, then vb held while every code and half is stepped | copy_error_pct (magnitude), dac_lsb_ua, dac_min_step_ua |
| ratio | deck: lna_core alone, shared gate swept until the replica carries 1.25 mA | error_pct (magnitude of the core current against four times the replica) |
| input_terms | command: .noise and .sp at the calibrated code | noise factor shares and input match figures; run it with --schematic, because it names the schematic devices |

Every bench of the whole IP feeds it through a 50 ohm source, the off-chip Lg with Q = 40, the 100 fF pad, and 1 nH bond wires on both supplies. The calibration clock and enable reach the IP through kit buffers.

## Packages

The Python packages that the specification names (scikit-rf, numpy and scipy) are all served by PyPI and are installed from requirements.txt, with matplotlib for plots and pytest for the tests.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | hand-written SPICE above the leaves |
| rtl/ | sar_cal and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches that compose them |
| analysis/ | S-parameter, noise and two-tone measurement code |
| tests/ | script tests, their inputs in tests/cases/, the sar_cal testbench and the planted faults |
| layout/ | Magic scripts of the drawn leaves and the picture renderer |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration that adds the crossing corners, for `make crossings` |
| runs/ | records of runs outside CI |
| doc/ | input match calculation, crossings record, design review table, design notes and layout pictures |
