Stacked via3 and via4 in the macro
==================================

The first LVS of rumba_front left Rb, Rcas, the Rdeg tops, vdd_rf and cal_loads' vdd unconnected. Every one of them was reached through a via stack from metal1 or metal3 up to metal5, with via3 and via4 painted over the same area. Magic does not stack via4 on via3, so one of the two was lost and the metal5 pad stood alone.

The stack procedure now puts via4 at the left of the area and via3 to its right, on one metal4 pad, and every stack that reaches metal5 is at least 1.9 um wide. Taps on leaf tracks keep their via4 beside the via3 in the same way.
