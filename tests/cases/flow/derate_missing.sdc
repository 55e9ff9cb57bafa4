current_design rx_logic
set_timing_derate -late 1.0500
