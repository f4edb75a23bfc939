* gate shunt devices of mode_sw at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* switch on at vdd with no drain bias, as behind CSH
Vgate lg 0 1.8
Vdrain nsw 0 0
XMSH nsw lg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+ sa=0 sb=0 sd=0

* poly resistor and MIM
Vpoly npoly 0 0.01
XRSH npoly 0 sky130_fd_pr__res_generic_po w=1 l=7
Vmim nmim 0 dc 0 ac 1
XCSH nmim 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1

.control
set num_threads=1
op
let switch_ohm = 1 / @m.xmsh.msky130_fd_pr__nfet_01v8[gds]
let poly_ohm = -0.01 / i(vpoly)
print switch_ohm poly_ohm
ac lin 1 2.44g 2.44g
let mim_farad = imag(-i(vmim)) / (2 * pi * 2.44e9)
print mim_farad
.endc
.end
