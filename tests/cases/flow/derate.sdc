###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
create_clock -name clk_2g -period 500.0000 [get_ports {clk_2g_i}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
