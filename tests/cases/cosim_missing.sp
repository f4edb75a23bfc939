* Co-simulation whose module path does not exist
Vclk clk 0 pulse(0 1.8 0 1n 1n 10n 20n)
Ain [clk clk clk] [clk_d en_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9
Asar [cmp_d en_d clk_d] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10] logic
.model logic d_cosim simulation="ivlng" sim_args=["./Missing/sar_cal.vvp"]
.control
set num_threads=1
tran 1n 50n
.endc
.end
