# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers. Before the tree that is the clock itself, so the
# flow sources this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set synchronous_inputs [get_ports {test_mode col_sel[*]}]
set_input_delay {*}$outside -max 20 $synchronous_inputs
set_input_delay {*}$outside -min 1 $synchronous_inputs

set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# RESET RELEASE
# The tester releases RST_N on the falling clock edge, so its recovery and removal checks are timed from that edge.
set_input_delay {*}$outside -clock_fall -max 2 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports rst_n]
