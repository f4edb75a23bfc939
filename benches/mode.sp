* mode bench: low_gain changed after a calibration and during the next one
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/spice/rumba_front_cal.spice"
.include "$ROOT/benches/fixture.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supplies and clock
Vsupply_rf supply_rf 0 {vdd}
Vsupply supply 0 {vdd}
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xip rf_drive rf_out supply_rf supply en_drive clk_drive done c0 c1 c2 c3 c4 c5 low_gain_drive ip_on_board

* en at 0.2 us, dropped for 100 ns at 2.8 us while low_gain is high
* The second calibration then runs exactly 27 clock cycles after the first.
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd} 2.8u {vdd} 2.801u 0 2.9u 0 2.901u {vdd})

* low_gain into low and back after done, then high from 2.65 us, low 5 ns
* before the second decision of search A and high 5 ns before the third
* decision of search B of the second calibration
Vlow low_gain_drive 0 pwl(0 0 2.3995u 0 2.4005u {vdd} 2.5995u {vdd} 2.6005u 0 2.65u 0 2.651u {vdd}
+ 3.6975u {vdd} 3.6985u 0 4.3975u 0 4.3985u {vdd})
Vrf rf_drive 0 0

.control
set num_threads=1
save v(supply) v(xip.en) v(done) v(xip.low_gain) v(xip.xdut.clk_cmp)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xip.xdut.half)
tran 0.5n 5.02u 0 10n
meas tran vdd_level find v(supply) at=10n
let vth = vdd_level / 2

* both calibrations done
meas tran t_done_first when v(done)=vth rise=1
meas tran t_done_second when v(done)=vth rise=2
echo "done_first_us = $&t_done_first"
echo "done_second_us = $&t_done_second"

* code after the first calibration (0), after the mode changes (1) and after the second calibration (2)
let index = 0
foreach at 2.35u 2.75u 5.0u
  let code = 0
  let bit = 1
  foreach node c0 c1 c2 c3 c4 c5
    meas tran level find v($node) at=$at
    if level > vth
      let code = code + bit
    end
    let bit = bit * 2
  end
  meas tran level find v(xip.xdut.half) at=$at
  if level > vth
    let code = code + 0.5
  end
  echo "code_$&index = $&code"
  let index = index + 1
end

* low_gain changes during the second calibration and the decisions that follow them
meas tran t_toggle_a when v(xip.low_gain)=vth fall=2
meas tran t_toggle_b when v(xip.low_gain)=vth rise=3
meas tran t_decision_a when v(xip.xdut.clk_cmp)=vth rise=14
meas tran t_decision_b when v(xip.xdut.clk_cmp)=vth rise=21
let lead_a = (t_decision_a - t_toggle_a) * 1e9
let lead_b = (t_decision_b - t_toggle_b) * 1e9
echo "lead_a_ns = $&lead_a"
echo "lead_b_ns = $&lead_b"

.endc
.end
