* cal bench: whole IP, calibration then tone bursts
.include "$ROOT/spice/inductor_q.spice"
.include "$ROOT/spice/strip.spice"
.include "$ROOT/spice/rumba_front_lumped.spice"
.include "$ROOT/spice/rumba_front_cal.spice"
.include "$ROOT/benches/fixture.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/cal_drive.spice"

* 10 MHz clock, stopped at 4 us, after the current read 1.5 us after done
* The clock has nothing left to do once done is high, and its edges would
* hold the time step short until the final burst at 8.2 us.
Vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 40)
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd})

* tone bursts 3 us and 8 us after enable, -30 dBm available
* The bench adds a corner every 20 ps inside each burst to hold the time
* step near 1/20 of the tone period there.
Venvelope envelope 0 pwl(0 0 3.2u 0 3.201u 1 3.25u 1 3.251u 0 8.2u 0 8.201u 1 8.25u 1 8.251u 0)
Brf rf_drive 0 v = 0.02 * v(envelope) * sin(2 * 3.14159265 * 2.44e9 * time)

.control
set num_threads=1
save v(supply) v(xip.en) v(done) v(rf_out) i(vsupply_rf) i(vsupply) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
+ v(xip.xdut.half) v(xip.xdut.xana.xcell.vb) v(xip.xdut.xana.xcell.xcore.d1) v(xip.xdut.xana.xcell.xcore.d1r)
+ @m.xip.xdut.xana.xcell.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xip.xdut.xana.xcell.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xip.xdut.xana.xcell.xcore.xm2r.msky130_fd_pr__nfet_01v8[vds] @m.xip.xdut.xana.xcell.xcore.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
+ @r.xip.xdut.xana.xcell.xrdegr1.rsky130_fd_pr__res_generic_po[i] i(v.xip.viref) v(xip.iref)
tran 0.5n 8.26u 0 10n
meas tran vdd_level find v(supply) at=10n
let vdd = vdd_level
let vth = vdd / 2

* done time
meas tran t_en when v(xip.en)=vth rise=last
meas tran t_done when v(done)=vth rise=1
let done_us = (t_done - t_en) * 1e6
echo "done_us = $&done_us"

* lowest vb during start-up and calibration
meas tran vb_low min v(xip.xdut.xana.xcell.vb) from=$&t_en to=$&t_done
echo "vb_min_v = $&vb_low"

* final code
let code = 0
let bit = 1
foreach node c0 c1 c2 c3 c4 c5
  meas tran level find v($node) at=8.2u
  if level > vth
    let code = code + bit
  end
  let bit = bit * 2
end
meas tran half_level find v(xip.xdut.half) at=8.2u
let half = 0
if half_level > vth
  let half = 1
end
let margin = code
if 63 - code < margin
  let margin = 63 - code
end
echo "final_code = $&code"
echo "final_half = $&half"
echo "code_margin_lsb = $&margin"

* core current before and after calibration
let t_from = t_done + 1.45e-6
let t_to = t_done + 1.55e-6
let target = 5e-3
meas tran core_before avg i(vsupply_rf) from=0.65u to=0.75u
meas tran core_after avg i(vsupply_rf) from=$&t_from to=$&t_to
let error_before = (-core_before / target - 1) * 100
let error_after = (-core_after / target - 1) * 100
let core_before_ma = -core_before * 1e3
let core_after_ma = -core_after * 1e3
echo "core_before_ma = $&core_before_ma"
echo "core_after_ma = $&core_after_ma"
echo "error_before_pct = $&error_before"
echo "error_after_pct = $&error_after"

* drain voltages of the core after calibration and of the replica in the hold phase
* The replica sleeps once done rises, so it is read just before.
let t_hold_from = t_done - 0.15e-6
let t_hold_to = t_done - 0.05e-6
meas tran vd1 avg v(xip.xdut.xana.xcell.xcore.d1) from=$&t_from to=$&t_to
meas tran vd1r avg v(xip.xdut.xana.xcell.xcore.d1r) from=$&t_hold_from to=$&t_hold_to
echo "m1_drain_v = $&vd1"
echo "m1r_drain_v = $&vd1r"

* cascode headroom, Vds - Vdsat of M2a and M2r
meas tran m2_vds avg @m.xip.xdut.xana.xcell.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] from=$&t_from to=$&t_to
meas tran m2_vdsat avg @m.xip.xdut.xana.xcell.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat] from=$&t_from to=$&t_to
meas tran m2r_vds avg @m.xip.xdut.xana.xcell.xcore.xm2r.msky130_fd_pr__nfet_01v8[vds] from=$&t_hold_from to=$&t_hold_to
meas tran m2r_vdsat avg @m.xip.xdut.xana.xcell.xcore.xm2r.msky130_fd_pr__nfet_01v8[vdsat] from=$&t_hold_from to=$&t_hold_to
let m2_headroom = m2_vds - m2_vdsat
let m2r_headroom = m2r_vds - m2r_vdsat
echo "m2_headroom_v = $&m2_headroom"
echo "m2r_headroom_v = $&m2r_headroom"

* power after calibration, the reference current included
meas tran supply_after avg i(vsupply) from=$&t_from to=$&t_to
let power = -(core_after + supply_after) * vdd * 1e3
echo "power_mw = $&power"

* replica current in the hold phase and asleep after done
meas tran replica_hold avg @r.xip.xdut.xana.xcell.xrdegr1.rsky130_fd_pr__res_generic_po[i] from=$&t_hold_from to=$&t_hold_to
meas tran replica_after avg @r.xip.xdut.xana.xcell.xrdegr1.rsky130_fd_pr__res_generic_po[i] from=$&t_from to=$&t_to
let replica_hold_ma = abs(replica_hold) * 1e3
let replica_sleep_ua = abs(replica_after) * 1e6
echo "replica_hold_ma = $&replica_hold_ma"
echo "replica_sleep_ua = $&replica_sleep_ua"

* current with en low and clk running, from the supplies and from the reference apart
* sar_cal is a logic model here and draws no supply current.
meas tran supply_idle avg i(vsupply) from=50n to=190n
meas tran core_idle avg i(vsupply_rf) from=50n to=190n
meas tran iref_idle avg i(v.xip.viref) from=50n to=190n
meas tran iref_idle_v avg v(xip.iref) from=50n to=190n
let iref_low = iref_idle * 1e6
let enable_low = -(supply_idle + core_idle) * 1e6 - iref_low
echo "enable_low_ua = $&enable_low"
echo "iref_low_ua = $&iref_low"
echo "iref_low_v = $&iref_idle_v"

* tone gain, 2 x output amplitude over the source EMF
meas tran out_early rms v(rf_out) from=3.22u to=3.25u
meas tran out_final rms v(rf_out) from=8.22u to=8.25u
let gain_early = 20 * log10(2 * sqrt(2) * out_early / 0.02)
let gain_final = 20 * log10(2 * sqrt(2) * out_final / 0.02)
let tone_error = abs(gain_early - gain_final)
echo "tone_gain_db = $&gain_final"
echo "tone_gain_early_db = $&gain_early"
echo "tone_error_db = $&tone_error"

* calibration record for the datasheet
wrdata cal_record.txt v(xip.en) v(done) i(vsupply_rf) v(xip.xdut.xana.xcell.vb)
.endc
.end
