* rumba_front_cal whole IP

.subckt rumba_front_cal rf_in rf_out vdd_rf vdd vss iref en clk done
+ code0 code1 code2 code3 code4 code5 low_gain
Xana rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain rumba_front_lumped

* comparator and controls into the logic
Ccmp_wire cmp vss 5f
Ain [clk en cmp] [clk_d en_d cmp_d] sar_cal_in

* logic, vector bits listed MSB first
Asar [cmp_d en_d clk_d] [done_d clk_cmp_d fast_d swap_d half_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_cal_logic

* bridges out of the logic
Aout [code0_d code1_d code2_d code3_d code4_d code5_d half_d swap_d fast_d clk_cmp_d done_d]
+ [code0_r code1_r code2_r code3_r code4_r code5_r half_r swap_r fast_r clk_cmp_r done_r] sar_cal_out

* kit buffers give the analog inputs real edges
Xb0 code0_r vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 code1_r vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 code2_r vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 code3_r vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 code4_r vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xb5 code5_r vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
Xbh half_r vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xbs swap_r vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
Xbf fast_r vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
Xbc clk_cmp_r vss vss vdd vdd clk_cmp sky130_fd_sc_hd__buf_2
Xbd done_r vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.ends

* bridges at the corner's supply
* One threshold at mid-rail, so a slow edge gives the logic one transition.
.model sar_cal_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model sar_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
.model sar_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cal.vvp"]
