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
set_timing_derate -early 0.9500
set_timing_derate -cell_delay -clock -rise -late 1.0200
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -net_delay -clock -rise -late 1.0200
set_timing_derate -net_delay -late -data 1.0500
