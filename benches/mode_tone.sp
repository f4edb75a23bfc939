* Gain settling after two changes of low_gain at a held code
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/held_code.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.param lbond=1n cpad=100f
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 half=0

* low_gain into low at 40 ns and back at 190 ns, through a kit buffer
Vlow_drive low_gain_drive 0 pwl(0 0 39.5n 0 40.5n {vdd} 189.5n {vdd} 190.5n 0)
Xlow low_gain_drive 0 0 vdd_ip vdd_ip low_gain sky130_fd_sc_hd__buf_2

* tone of -30 dBm available from a 50 ohm source
Brf rf_drive 0 v = 0.02 * sin(2 * 3.14159265 * 2.44e9 * time)
Rsource rf_drive port 50
Xboard port rf_in 0 board_input cpad={cpad}
Rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(low_gain) v(vdd_ip)
tran 50p 340n 0 50p
meas tran vdd_level find v(vdd_ip) at=1n
let vth = vdd_level / 2
meas tran t_low when v(low_gain)=vth rise=1
meas tran t_high when v(low_gain)=vth fall=1
echo "edge_low_s = $&t_low"
echo "edge_high_s = $&t_high"
wrdata mode_tone.txt v(rf_out)
.endc
.end
