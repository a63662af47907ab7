###############################################################################
# Created by write_sdc
###############################################################################
current_design sar_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 833.3330 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_generated_clock -name cmp_clk -source [get_ports {clk}] -combinational -divide_by 1 -invert [get_ports {cmp_clk}]
set_multicycle_path -hold\
    -to [get_pins {_165_/B_N}] -1
set_multicycle_path -setup\
    -to [get_pins {_165_/B_N}] 1
set_data_check -rise_from [get_pins {_165_/A}] -rise_to [get_pins {_165_/B_N}] -hold 0.1000
set_data_check -rise_from [get_pins {_165_/A}] -fall_to [get_pins {_165_/B_N}] -hold 0.1000
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
