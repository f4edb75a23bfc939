Gate shunt resistor against low-gain compression
================================================

The gate shunt sets two low-gain figures that pull in opposite directions. A larger shunt resistance detunes the gate less and lowers the low-gain S11, but it takes less signal ahead of M1, and the low-gain mode's input compression point rises above high gain's only by what is taken there.

With RSH at 11 um (about 550 ohm) and the 0.5 pF MIM of the drawn leaf, ``signoff sim signoff/rumba_front.toml iip3 --corner tt`` gave an input 1 dB compression point of -14.70 dBm in high gain and -10.76 dBm in low gain, so p1db_gain_tt read 3.94 dB against its 4 dB (run G read 5.38 dB with the 2 pF and 290 ohm shunt). The printed lines are in runs/low-gain-match/rsh11-iip3-tt.txt.

At 7 um (about 360 ohm) the compression point would gain about 1 dB, but ``signoff sim signoff/rumba_front.toml sp --corner ff_cold`` put the low-gain S11 band maximum at -9.28 dB, above the -10 dB aimed at (runs/low-gain-match/rsh7-sp-ff_cold.txt). The hand model of the note *Low-gain input match below the band* had predicted -11.0 dB there, so it is optimistic by about 1.7 dB when the resistance falls.

RSH is now 9 um, about 460 ohm, between the two. The iip3 run at tt then gives -10.34 dBm in low gain and p1db_gain_tt 4.36 dB, and the sp runs on the drawn leaf give a low-gain S11 band maximum of -10.65 dB at ff_cold, the worst corner. The note *mode_sw layout* gives the figures at every corner.

On the drawn macro, with Lg at 9.1 nH for the macro's input wiring, the 9 um resistor left p1db_gain_tt at 3.83 dB (``signoff run signoff/rumba_front.toml`` on the tree of commit 9475836 with the kit buffers still schematic), while the low-gain S11 band maximum had moved to -12.53 dB at ff_cold, because the recentred match no longer sits below the band. RSH is therefore 7 um again, about 360 ohm. The iip3 run at tt then gives -14.27 dBm in high gain, -9.92 dBm in low gain and p1db_gain_tt 4.35 dB, and the sp run at ff_cold gives a low-gain S11 band maximum of -10.88 dB and a gain step of 18.58 dB (runs/macro-input/rsh7-iip3-tt.txt and rsh7-sp-ff_cold.txt).
