###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_core
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_2g -period 500.0000 [get_ports {clk_2g}]
set_propagated_clock [get_clocks {clk_2g}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
