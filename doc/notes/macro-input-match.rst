Input match moved by the drawn macro
====================================

On the drawn leaves the input match was centred on the band with the 10.1 nH Lg, and S11 at tt was -12.34 dB (run H). Once every bench simulated the drawn analog cell, ``signoff sim signoff/rumba_front.toml sp --corner tt`` gave -8.90 dB, and -7.45 dB with the 120 fF pad. The S11 minimum had moved to 2.275 GHz. The extraction puts 71.5 fF from rf_in to vss, mostly Cdc's metal4 bottom plate, against the 60 fF that the analog top had entered, and 21.7 fF from the gate to vss, from the gate pad and the metal5 branches to enable_sw, Rb and the gate shunt.

Lg is now 9.1 nH. A sweep of the sp bench's own small-signal deck at the calibrated code put the S11 minimum at 2.425 GHz with 9.0 nH, at 2.350 GHz with 9.4 nH and at 2.275 GHz with 10.1 nH, and 9.1 nH is the nearest standard value that centres the match. The same sweep at tt, ss_hot and ff_cold, with the output side held, is in runs/macro-input/lg-ld-sweep.txt.

The smaller Lg also moved the low-gain match up, which had sat below the band (note *Low-gain input match below the band*), so its band maximum fell from -10.27 dB to about -12.5 dB at the worst corner with the 9 um gate shunt resistor.
