sleep_ratio bench: mode_sw core switch against four times the replica switch

* done low, so MSR is on and MSC is on as always; each switch carries its real
* drain current, 5 mA in the core's and 1.25 mA in the replica's
* ports: vdd vss low_gain done gate vcb vc3 rsw csw
xdut vdd 0 0 0 gate vcb vc3 rsw csw mode_sw
vsupply vdd 0 {vdd}
rgate gate 0 1meg
icore 0 csw 5e-3
irep 0 rsw 1.25e-3

.control
set num_threads=1
op
let r_core = v(csw) / 5e-3
let r_rep = v(rsw) / 1.25e-3
let error = 100 * abs(4 * r_core / r_rep - 1)
echo "ratio_error_pct = $&error"
echo "r_msc_ohm = $&r_core"
echo "r_msr_ohm = $&r_rep"
.endc
.end
