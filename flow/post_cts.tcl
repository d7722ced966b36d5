# Timing repair after the clock tree, which the flow's own step leaves out, so that it sees the
# balanced clocks.
set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
set_propagated_clock [all_clocks]
source $::env(RX_ROOT)/flow/balance_clocks.tcl

set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
