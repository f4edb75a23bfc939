loads_ratio bench: R_ref and R_D of cal_loads against R_L

* 0.3 V across each load, as at the replica target, each load current read
* by its own zero-volt ammeter
* ports: vdd vdd_rf rep ref core_feed vss
xdut top top rep_in ref_in feed_in 0 cal_loads
vtop top 0 {vdd}
vload load 0 {vdd - 0.3}
vload_rep rep_in load 0
vload_ref ref_in load 0
vload_feed feed_in load 0

.control
set num_threads=1
op
let ratio = i(vload_rep) / i(vload_ref)
let feed = i(vload_rep) / i(vload_feed)
let ratio_signed = 100 * (ratio / 25 - 1)
let ratio_error = abs(ratio_signed)
let feed_signed = 100 * (4 * feed - 1)
let feed_error = abs(feed_signed)
let r_l = 0.3 / i(vload_rep)
echo "ratio_error_pct = $&ratio_error"
echo "ratio_signed_pct = $&ratio_signed"
echo "feed_error_pct = $&feed_error"
echo "feed_signed_pct = $&feed_signed"
echo "r_l_ohm = $&r_l"
.endc
.end
