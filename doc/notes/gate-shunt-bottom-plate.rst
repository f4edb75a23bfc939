Gate shunt capacitance in high gain
===================================

The first drawing of mode_sw took the high-gain input match from -15.85 dB to -11.01 dB at tt and from -14.88 dB to -10.50 dB at ff_cold (S11 band maximum, ``signoff sim signoff/rumba_front.toml sp --corner tt,ff_cold`` with mode_sw extracted). S21 fell by 0.38 dB and NF rose by 0.10 dB at tt. Every row was still met, but the loss would have left S21 near or under the 14 dB that the modes' budget asks for at ss_hot.

Cause
-----

In high gain the shunt switch is open, so the gate sees the shunt MIM in series with everything on its lower plate. The schematic's MIM model has no capacitance from its plates to the substrate, but a drawn MIM does. The 2 pF MIM, drawn as two halves of 30 x 17 um because a kit MIM is at most 30 um a side, put 23 fF from its bottom plate to vss. The long metal4 drop from the plates to the channel added 1.5 fF of coupling to vcb and vc3, and the resistor's lower node, with the switch drain and its track across the channel, carried 4.5 fF more. With the 3 fF of the gate wiring that is about 30 fF on the gate, and by hand each femtofarad at the gate costs about 0.18 dB of high-gain S11 at tt.

Fix
---

CSH is now one 15.5 um square MIM of 0.5 pF, whose bottom plate carries about 7 fF. The C sweep of the note *Low-gain input match below the band* showed that the shunt capacitance has little weight in the low-gain match, so no other size changed. The shunt is also drawn compact. The MIM, the poly resistor, the switch with its own tap and the bleed sit side by side above the logic, and the bottom plate meets the resistor and the bleed on one short metal3 strip. In the extraction nsh now carries 9.1 fF and nsw 2.5 fF, and the gate itself 1.6 fF.

With this drawing the high-gain band maximum of S11 is -13.79 dB at tt and -12.99 dB at ff_cold. The drawn gate capacitance still pulls the match down in both modes, so the low-gain S11 minimum sits at 2.175 to 2.275 GHz on the extraction against 2.30 to 2.35 GHz on the schematic. The figures at every corner are in the note *mode_sw layout*.
