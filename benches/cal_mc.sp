* cal_mc bench: core current after calibration, no tone
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/spice/rumba_front_cal.spice"
.include "$ROOT/benches/fixture.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/cal_drive.spice"

* 10 MHz clock, stopped 0.25 us after done
* The clock has nothing left to do once done is high, and its edges would
* hold the time step short up to the last current read. The cal bench reads
* the same current with the clock running.
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 25)
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd})
Vrf rf_drive 0 0

.control
set num_threads=1
save v(supply) v(xip.en) v(done) i(vsupply_rf)
tran 0.5n 4.5u 0 10n
meas tran vdd_level find v(supply) at=10n
let vth = vdd_level / 2
meas tran t_done when v(done)=vth rise=1

* core current 0.3, 1.5 and 2 us after done, against 5.0 mA
let target = 5e-3
let t_from = t_done + 0.25e-6
let t_to = t_done + 0.35e-6
meas tran core_early avg i(vsupply_rf) from=$&t_from to=$&t_to
let t_from = t_done + 1.45e-6
let t_to = t_done + 1.55e-6
meas tran core_read avg i(vsupply_rf) from=$&t_from to=$&t_to
let t_from = t_done + 1.95e-6
let t_to = t_done + 2.05e-6
meas tran core_late avg i(vsupply_rf) from=$&t_from to=$&t_to
let error_early = abs(-core_early / target - 1) * 100
let error_read = abs(-core_read / target - 1) * 100
let error_signed = (-core_read / target - 1) * 100
let error_late = abs(-core_late / target - 1) * 100
echo "core_error_pct = $&error_read"
echo "core_error_signed_pct = $&error_signed"
echo "core_error_0p3us_pct = $&error_early"
echo "core_error_2us_pct = $&error_late"
.endc
.end
