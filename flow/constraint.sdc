# sar_cal constraints
source /opt/signoff/sdc.tcl

set period 100.0
set outputs [get_ports {code[*] half swap fast done}]

# 10 MHz clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# forwarded comparator clock
# clk_cmp is the inverted clk gated by cmp_enable. Declare it a clock at its port, since as data
# its falling edge arrives with the registers' own clock edge and fails hold.
create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 -invert [get_ports clk_cmp]

# comparator clock gate
# OpenSTA infers a clock gating check only where the gated clock reaches a register, and clk_cmp leaves through
# its port. Data checks hold cmp_enable still while the gate is open instead, with setup against the edge of clk
# that opens it and hold against the edge that closes it.
source [file join $::env(SAR_CAL_FLOW_DIR) comparator_gate.tcl]
lassign [comparator_gate::find] gate_clock gate_enable opening closing
set_data_check -${opening}_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -${closing}_from $gate_clock -to $gate_enable -hold 0.0

# OpenSTA times a data check on one edge, with setup against the last opening edge before the launch and hold
# a period before the launch. Move setup to the next opening edge and hold to the launch edge itself.
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# drivers and loads
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp en}]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets against the mean clock arrival
set outside [at_mean_arrival clk]

# The comparator decides on the falling clk edge and its SR latch holds the result
# until the next falling edge, so cmp counts from the falling edge.
set_input_delay {*}$outside -clock_fall -max [expr {0.2 * $period}] [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min [expr {0.05 * $period}] [get_ports cmp]

# en is the asynchronous reset. OpenSTA times its release by recovery and removal at the synchroniser.
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports en]
set_input_delay {*}$outside -min [expr {0.05 * $period}] [get_ports en]

set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
