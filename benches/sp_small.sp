* S-parameters and noise at a held code
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/held_code.spice"

* mode, high gain unless a bench alters low_gain
.param low_gain=0
Vlow low_gain 0 {low_gain * vdd}
.param lbond=1n cpad=100f
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0

* ports
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xboard p1 rf_in 0 board_input cpad={cpad}
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50


