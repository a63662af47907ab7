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
set_timing_derate -early 0.9000
set_timing_derate -late 1.0400
