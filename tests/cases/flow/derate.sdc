create_clock -name clk_1g5 -period 666.6670 [get_ports {clk_1g5}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
