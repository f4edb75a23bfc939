ratio bench: lna_core core current against four times the replica current

* lna_core alone at equal bias in high gain: one gate source on g1 and g1r,
* both sources on vss, M2a, M2b and M2r gates at vdd, M3 off, both drains
* 0.3 V under vdd (the load drop), each through its own zero-volt ammeter
* ports: d2 g1 s1 d2r g1r s1r vcas vcb vc3 d3 vss
xdut d2 gate 0 d2r gate 0 vcas vcas 0 drain 0 lna_core
vgate gate 0 0.6
vcas vcas 0 {vdd}
vdrain drain 0 {vdd - 0.3}
vcore drain d2 0
vrep drain d2r 0

.control
set num_threads=1
dc vgate 0.3 1.2 1m
* gate voltage at which the replica carries its 1.25 mA target
meas dc vg_find find v(gate) when i(vrep)=1.25m
meas dc i_core find i(vcore) at=$&vg_find
let error_signed = 100 * (i_core / (4 * 1.25e-3) - 1)
let error = abs(error_signed)
let core = 1e3 * i_core
echo "error_pct = $&error"
echo "error_signed_pct = $&error_signed"
echo "vg_target_v = $&vg_find"
echo "core_ma = $&core"
.endc
.end
