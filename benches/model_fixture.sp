* lna_model in the sp fixture
.include "$ROOT/benches/fixture.spice"
.param cpad=100f
.param tone=0.0356

* ports
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xboard p1 rf_in 0 board_input cpad={cpad}
Nlna rf_in rf_out 0 lna
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* two tones of equal amplitude behind 50 ohm, and their load
Vtone1 t1 0 sin(0 {tone} 2.44g)
Vtone2 q1 t1 sin(0 {tone} 2.46g)
Rsource q1 qport 50
Xboard_tone qport tone_in 0 board_input cpad={cpad}
Nlna_tone tone_in tone_out 0 lna
Rload tone_out 0 50
