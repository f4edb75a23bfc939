* rumba_front analog top

.subckt rumba_front rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain

* source inductor, Q = 10
* Ls is 1.6 nH, not 0.88 nH, because the degeneration below it leaves about
* 6 ohm and -j5 ohm in the band, which lower the input resistance.
.param ls_l = 1.6n
.param ls_w = 10
.param ls_squares = {2 * 3.14159265 * 2.44e9 * ls_l / 10 / 0.0275}
Xls s1 sdeg inductor_q l={ls_l} q=10 fsr=40g w={ls_w}

* DC source degeneration, 16 ohm, bypassed by 9.8 pF
* It divides the replica against core threshold mismatch by 1 + gm Rdeg,
* about 1.8. The core takes two poly units in parallel and the replica two in
* series, so the ratio is exactly 4 and tracks over corners and temperature.
* Keep Rdeg^2 Cdeg near Ls: a larger bypass makes the source capacitive below
* 1 GHz, where M1 then shows a negative input resistance and S11 exceeds 1.
* The core's always-on sleep switch sits below it, inside the bypass loop.
XRdeg1 sdeg csw sky130_fd_pr__res_generic_po w=30 l=20
XRdeg2 sdeg csw sky130_fd_pr__res_generic_po w=30 l=20
XCdeg sdeg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1

* replica source, same metal with four times the squares of Ls
Rsr s1r sdegr sky130_fd_pr__res_generic_m5 w={ls_w} l={4 * ls_w * ls_squares}

* replica degeneration, four times the core's
XRdegr1 sdegr sdegr_mid sky130_fd_pr__res_generic_po w=30 l=20
XRdegr2 sdegr_mid rsw sky130_fd_pr__res_generic_po w=30 l=20

* input DC block, 9.8 pF
* The bottom plate sits on the pad side, where its 60 fF adds to the pad.
XCdc gate rf_in sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
Cdc_bottom rf_in vss 60f

* gate bias resistor, about 30 kohm
XRb vb gate vss sky130_fd_pr__res_high_po w=0.69 l=63

* gate resistance of the drawn M1 and cascodes
* The kit's transistor card has no gate resistance, so each gate gets it here.
* M1 is 40 fingers of 5 um contacted at both ends: 48.2 x 5 / (12 x 0.15 x 40)
* = 3.35 ohm in the poly, 1.9 ohm in 80 poly contacts and about 0.5 ohm of feed.
* The cascodes scale with their finger counts: M2a 8, M2b and M3 32.
XRg1 g1 gate sky130_fd_pr__res_generic_po w=10 l=1.2
XRg2 g2 vcas sky130_fd_pr__res_generic_po w=2 l=1.2
XRg2b g2b vcb sky130_fd_pr__res_generic_po w=8 l=1.2
XRg3 g3 vc3 sky130_fd_pr__res_generic_po w=8 l=1.2

* core and replica
Xcore d2 g1 s1 rep vb s1r g2 g2b g3 d3 vss lna_core

* steering drain, its own 9.8 pF beside M3 and 10 ohm to core_feed
* Lw3 is the d3 feed that a capacitance-only extraction leaves out: the
* drawn strap (35.9 um of 3.2 um met3, about 16 pH as the current enters
* along it) and about 40 um of route from the core to the MIM.
.param lw3 = 60p
Lw3 d3 d3_feed {lw3}
XCd3 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
XRd3 d3_feed core_feed sky130_fd_pr__res_generic_po w=10 l=2.07

* gain step, cascode gate switches and sleep switches
Xmode vdd vss low_gain done gate vcb vc3 rsw csw mode_sw

* cascode gate from vdd behind 1 kohm with its own MIM
XRcas vdd vcas vss sky130_fd_pr__res_high_po w=0.69 l=1.8
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* drain inductor, Q = 8
* 4.6 nH with the 0.65 pF Cout centres S22 on the band with the drawn d2.
Xld core_feed d2 inductor_q l=4.6n q=8 fsr=14g w=6

* drain damping above the band, 96 ohm and 150 fF
* The drawn M2 couples its drain to its source by 35 fF, which gives d2 a
* negative conductance above 10 GHz. The RC shunt outweighs it there and
* costs about 0.8 dB of S21 in the band.
XRst d2 damp sky130_fd_pr__res_generic_po w=1 l=2.1
XCst damp vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 mf=1

* output series capacitor, 0.65 pF
* Ld and Cout present about 160 ohm at the drain. The drain swing, not the
* gate, limits IIP3, so a higher drain resistance would cost linearity.
XCout d2 rf_out sky130_fd_pr__cap_mim_m3_1 w=18 l=18 mf=1

* calibration loads, comparator and bias
Xloads vdd vdd_rf rep ref core_feed vss cal_loads
Xcmp vdd vss rep ref clk_cmp swap cmp strongarm
Xdac vdd vss iref_dac en code0 code1 code2 code3 code4 code5 half vb ref bias_dac
Xsw vdd vss en fast vb gate iref iref_dac enable_sw

* core feed decoupling, 20 pF damped by 1 ohm
XCfeed core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mf=1
Rfeed feed_damp vss sky130_fd_pr__res_generic_m1 w=10 l=80

* vdd decoupling, 10 pF damped by 10 ohm
XCvdd vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
Rvdd vdd_damp vss sky130_fd_pr__res_generic_m1 w=2 l=160
.ends
