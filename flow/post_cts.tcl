# ============================================================================
# post_cts.tcl : constraints on the built tree, then timing repair
# ============================================================================

# Port budgets count from the propagated clocks
set ::clock_tree_built 1
set ::corners_mixed 1
read_sdc $::env(RX_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
