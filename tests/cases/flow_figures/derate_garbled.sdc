create_clock -name clk -period 833.3330 [get_ports {clk}]
set_timing_derate -early 0.9x50
set_timing_derate -late 1.0500
