###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_sequencer
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {busy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
