# Timing repair once the tree is built, with port budgets from its mean arrival
set ::clock_tree_built 1
source $::env(TUNE_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(TUNE_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
