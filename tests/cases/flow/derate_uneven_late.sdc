current_design rx_logic
set_timing_derate -early 0.9400
set_timing_derate -late 1.0400
