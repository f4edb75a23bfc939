enable_sw bench: iref park with en low, reference path and Rb bypass with en high

* ports: vdd vss en fast vb gate iref iref_dac
xdut vdd 0 en fast vb gate iref iref_dac enable_sw
vsupply vdd 0 {vdd}
ven en 0 {en_level * vdd}
vfast fast 0 {en_level * vdd}
.param en_level=0

* reference source with its 50 mV compliance to vdd
biref vdd iref_feed i = 50u * tanh(max(v(vdd) - v(iref_feed), 0) / 50m)
rrefout vdd iref_feed 100meg
viref iref_feed iref 0

* the bias_dac input mirror as the load of iref_dac
xmirror iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=32 l=6 nf=8
+ ad=4.64 as=5.8 pd=41.16 ps=51.45

* vb near its calibrated value, and the gate drawn out through the bypass
vvb vb 0 0.95
igate gate 0 10u

.control
set num_threads=1

* en low: the pin parked at vdd
op
let leak = 1e6 * i(viref)
echo "iref_low_ua = $&leak"

* en high and fast high: reference path closed, Rb bypassed
alterparam en_level=1
reset
op
let drop = 1e3 * (v(iref) - v(iref_dac))
let bypass = (v(vb) - v(gate)) / 10u
echo "iref_drop_mv = $&drop"
echo "bypass_ohm = $&bypass"
.endc
.end
