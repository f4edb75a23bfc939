Swap switch width
=================

The residue row missed its 1.8 mV limit on the schematic before any layout: with PMOS swap switches of 8 um, the worst of 40 samples at ss_cold was 1.99 mV, with a mean of -0.64 mV and a sigma of 0.57 mV (``signoff sim signoff/strongarm.toml residue --corner ss_cold --schematic``). The extraction, once the clock coupling was mended (note *Clock coupling into the latch*), gave 2.05 mV.

The sigma is not the input pair's. With both inputs fed through 240 ohm, the mean fell to 0.11 mV, but the sigma stayed at 0.61 mV. At the start of each decision the tail pulls a kick current out of gp and gn through the switches, and the switches' on-resistance mismatch turns it into a voltage on the gates. With swap high a different switch carries it, so the swap leaves that part in place.

The four PMOS switches are now 16 um wide, drawn as two 8 um devices each, which lowers the mismatch of their on-resistance by nearly a factor of three. On the schematic at ss_cold the sigma fell to 0.24 mV and the worst sample to 1.35 mV, and the extraction gives 0.27 mV and 1.485 mV. The NMOS switches barely conduct at an input near vdd - 0.3 V and stay at 2 um.
