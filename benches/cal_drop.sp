* cal_drop bench: an 80 ns en drop in search A, then a whole calibration
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/spice/rumba_front_cal.spice"
.include "$ROOT/benches/fixture.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/cal_drive.spice"
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd} 1.0u {vdd} 1.001u 0 1.08u 0 1.081u {vdd})
Vrf rf_drive 0 0

.control
set num_threads=1
save v(supply) v(xip.en) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xip.xdut.half)
tran 0.5n 3.4u 0 10n
meas tran vdd_level find v(supply) at=10n
let vth = vdd_level / 2

* done time after the last en rise
meas tran t_en when v(xip.en)=vth rise=last
meas tran t_done when v(done)=vth rise=1
let done_us = (t_done - t_en) * 1e6
echo "done_us = $&done_us"

* code after done
let code = 0
let bit = 1
foreach node c0 c1 c2 c3 c4 c5
  meas tran level find v($node) at=3.35u
  if level > vth
    let code = code + bit
  end
  let bit = bit * 2
end
meas tran half_level find v(xip.xdut.half) at=3.35u
let half = 0
if half_level > vth
  let half = 1
end
echo "final_code = $&code"
echo "final_half = $&half"
.endc
.end
