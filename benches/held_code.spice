* rumba_front at a held code, on its board supplies

* supplies through bond wires
Vsupply supply 0 {vdd}
Xbond_rf supply vdd_rf bond_wire l={lbond}
Xbond supply vdd_ip bond_wire l={lbond}
Xiref supply iref reference_current

* held code and controls
Ven en 0 {vdd}
Vfast fast 0 0
Vswap swap 0 0
Vclk clk_cmp 0 0
Vhalf half 0 {half * vdd}
Vc0 c0 0 {code0 * vdd}
Vc1 c1 0 {code1 * vdd}
Vc2 c2 0 {code2 * vdd}
Vc3 c3 0 {code3 * vdd}
Vc4 c4 0 {code4 * vdd}
Vc5 c5 0 {code5 * vdd}
Ccmp cmp 0 5f
* done high unless a bench sets done_level to 0, the state before fast rises
.param done_level=1
Vdone done 0 {done_level * vdd}

* the analog top
Xdut rf_in rf_out vdd_rf vdd_ip 0 iref en fast swap clk_cmp half c0 c1 c2 c3 c4 c5 cmp done low_gain rumba_front_lumped
