Clock coupling into the latch
=============================

The first drawing of strongarm passed DRC and LVS, but its extraction never flipped in the residue bench: with swap low the latch resolved outn low for every input from +9 to -9 mV. The clock track lay next to the outp track, and MTAIL's only gate via rose beside the fp riser. The extraction gave outp 1.58 fF to clk against 0.73 fF on outn, and fp 1.06 fF against 0.47 fF on fn. At the clock's rising edge that kicks outp and fp up by different amounts from outn and fn, which the latch takes as an input of more than 9 mV.

The clock track now lies at the top of the channel, outp and outn lie between the two swap lines, which are static during a search, and MTAIL's gate bar takes a via on each side of the axis. Both sides now couple 0.78 to 0.80 fF to clk, and the nominal extraction at ss_cold gives an offset of -1.7 mV with swap low and -0.07 mV with swap high, near the schematic's.
