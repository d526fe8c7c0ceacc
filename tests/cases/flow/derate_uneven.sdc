set_timing_derate -late 1.0800
set_timing_derate -early 0.9700
