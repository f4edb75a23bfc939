* Two tones at a held code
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

* two tones of -25 dBm available each, 2.440 and 2.460 GHz
.param tone=0.0356
Vtone1 t1 0 sin(0 {tone} 2.44g)
Vtone2 p1 t1 sin(0 {tone} 2.46g)
Rsource p1 port 50
Xboard port rf_in 0 board_input cpad={cpad}
Rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(t1) v(p1)
tran 4p 70n 20n 4p
linearize v(rf_out)
wrdata iip3_out.txt v(rf_out)
.endc
.end
