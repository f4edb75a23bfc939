* Noise of the degenerated input at a held code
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

* 50 ohm source
Vsource source 0 dc 0 ac 1
Rsource source port 50
Xboard port rf_in 0 board_input cpad={cpad}

* The load is noiseless, so that the noise factor is that of the two-port, as in the sp bench.
Rload rf_out 0 50 noisy=0
