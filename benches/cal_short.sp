* Calibration run for the command benches
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/spice/rumba_front_cal.spice"
.include "$ROOT/benches/fixture.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/cal_drive.spice"
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd})
Vrf rf_drive 0 0

.control
set num_threads=1
save v(supply) v(xip.en) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xip.xdut.half)
tran 0.5n 2.4u 0 10n
meas tran vdd_level find v(supply) at=10n
let vth = vdd_level / 2
meas tran t_en when v(xip.en)=vth rise=1
meas tran t_done when v(done)=vth rise=1
let done_us = (t_done - t_en) * 1e6
echo "calibrate: done_us = $&done_us"

* read the code after done
foreach node c0 c1 c2 c3 c4 c5
  meas tran level find v($node) at=2.35u
  if level > vth
    echo "calibrate: bit_$node = 1"
  else
    echo "calibrate: bit_$node = 0"
  end
end
meas tran level find v(xip.xdut.half) at=2.35u
if level > vth
  echo "calibrate: bit_half = 1"
else
  echo "calibrate: bit_half = 0"
end
.endc
.end
