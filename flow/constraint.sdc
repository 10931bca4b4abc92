current_design trim_sequencer

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set tester_inputs [get_ports {start rst_n}]
set_input_delay {*}$outside -max 2.0 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs

# The macro's access time limit is 6 ns from the clock.
set read_data [get_ports {dout[*]}]
set_input_delay {*}$outside -max 6.0 $read_data
set_input_delay {*}$outside -min 0.0 $read_data

set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
