Via landing pads
================

Square metal2 pads round every metal2 to metal3 via broke the metal2 spacing rule in two places. The drain tracks of the unit array are 0.47 um apart where they meet their straps, and the drain and gate lines of a small device are 0.5 um apart where both end on the same channel track. A pad 0.38 um wide left 0.12 to 0.13 um to the neighbour, under the 0.14 um rule.

The metal2 pad of a via2 now reaches past the via only along its own line, by the 0.045 um that the enclosure rule asks in one direction, so it is no wider than the line across it.
