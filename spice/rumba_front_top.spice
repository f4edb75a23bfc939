* rumba_front_top, the cell that a chip places

* Ls sits off the cell between s1 and sdeg, and Ld between core_feed and d2.
.subckt rumba_front_top rf_in rf_out vdd_rf vdd vss iref en clk done
+ code0 code1 code2 code3 code4 code5 low_gain s1 sdeg d2 core_feed

* analog cell
* Short metal patches join each pair of pins that the analog cell leaves
* apart: gate and g1, vcas and g2, vcb and g2b, vc3 and g3, d3 and d3_feed.
Xfront rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain
+ s1 sdeg d2 core_feed d3 d3 gate gate vcas vcas vcb vcb vc3 vc3 rumba_front

* calibration logic, routed by the stock flow
Xlogic clk clk_cmp cmp code0 code1 code2 code3 code4 code5 done en fast half swap
+ vss vdd sar_cal
.ends
