###############################################################################
# Created by write_sdc
###############################################################################
current_design sar_ctrl
###############################################################################
# Timing Constraints
###############################################################################
set_propagated_clock [get_clocks {clk}]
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
