* rumba_front analog cell

* Ls, Ld, the gate resistance of the drawn fingers and the d3 feed's
* inductance are not drawn here: the level above joins their pin pairs.
.subckt rumba_front rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain
+ s1 sdeg d2 core_feed d3 d3_feed gate g1 vcas g2 vcb g2b vc3 g3

* DC source degeneration, 16 ohm, bypassed by 9.8 pF
* It divides the replica against core threshold mismatch by 1 + gm Rdeg,
* about 1.8. The core takes two poly units in parallel and the replica two in
* series, so the ratio is exactly 4 and tracks over corners and temperature.
* Keep Rdeg^2 Cdeg near Ls: a larger bypass makes the source capacitive below
* 1 GHz, where M1 then shows a negative input resistance and S11 exceeds 1.
* The core's always-on sleep switch sits below it, inside the bypass loop.
XRdeg1 sdeg csw sky130_fd_pr__res_generic_po w=30 l=20
XRdeg2 sdeg csw sky130_fd_pr__res_generic_po w=30 l=20
XCdeg1 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCdeg2 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCdeg3 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCdeg4 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCdeg5 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCdeg6 sdeg vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1

* replica source, met5 with four times the squares of Ls at the same width
* 356.8 squares of 1.6 um, 9.81 ohm at 0.0275 ohm per square. The drawn rm5
* pieces hold 563.22 um. Its three plain met5 jogs hold the other 4.8 squares.
Rsr s1r sdegr sky130_fd_pr__res_generic_m5 w=1.6 l=563.22

* replica degeneration, four times the core's
XRdegr1 sdegr sdegr_mid sky130_fd_pr__res_generic_po w=30 l=20
XRdegr2 sdegr_mid rsw sky130_fd_pr__res_generic_po w=30 l=20

* input DC block, 9.8 pF, bottom plate on the pad side
* The metal4 and metal5 MIM keeps the rf_in plate a level higher above the substrate.
XCdc1 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1
XCdc2 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1
XCdc3 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1
XCdc4 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1
XCdc5 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1
XCdc6 gate rf_in sky130_fd_pr__cap_mim_m3_2 w=28.58 l=28.58 mf=1

* gate bias resistor, about 30 kohm
XRb vb gate vss sky130_fd_pr__res_high_po w=0.69 l=63

* core and replica
Xcore d2 g1 s1 rep vb s1r g2 g2b g3 d3 vss lna_core

* steering drain, its own 9.8 pF beside M3 and 10 ohm to core_feed
XCd31 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCd32 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCd33 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCd34 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCd35 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCd36 d3_feed vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XRd3 d3_feed core_feed sky130_fd_pr__res_generic_po w=10 l=2.07

* gain step, cascode gate switches and sleep switches
Xmode vdd vss low_gain done gate vcb vc3 rsw csw mode_sw

* cascode gate from vdd behind 1 kohm with its own MIM
XRcas vdd vcas vss sky130_fd_pr__res_high_po w=0.69 l=1.8
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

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
XCfeed1 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed2 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed3 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed4 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed5 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed6 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed7 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed8 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed9 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed10 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed11 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
XCfeed12 core_feed feed_damp sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 mf=1
Rfeed feed_damp vss sky130_fd_pr__res_generic_m1 w=10 l=80

* vdd decoupling, 10 pF damped by 10 ohm
XCvdd1 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCvdd2 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCvdd3 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCvdd4 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCvdd5 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
XCvdd6 vdd vdd_damp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 mf=1
Rvdd vdd_damp vss sky130_fd_pr__res_generic_m1 w=2 l=160
.ends
