Output unstable on the drawn core
=================================

The first sp run on the extracted lna_core gave K = -1.95 and abs(Delta) = 1.025 at ss_cold, with S22 above 1 from about 10 to 20 GHz. The schematic with the same top level gave K = 2.52. The extraction adds 35 fF between the drain and the source strips of M2, which the transistor card does not hold. A common-gate device with a capacitive source node and a drain-source capacitance Cds shows a drain conductance of about -w^2 Cs Cds gm / (gm^2 + w^2 Ct^2), near -1.3 mS at 15 GHz here. Above the 14 GHz self-resonance of Ld nothing at d2 outweighs it.

A series RC from d2 to ground (96 ohm of res_generic_po and a 150 fF MIM) now loads d2 above the band. With it, K is 3.49 at tt, 4.56 at ss_cold, 6.30 at ss_hot and 1.89 at ff_cold on the extracted lna_core (``signoff sim signoff/rumba_front.toml sp``), for about 0.8 dB of S21 in the band. A 100 fF capacitor gave K = 1.67 at ff_cold and was not kept, to leave margin for the extracted bias_dac.
