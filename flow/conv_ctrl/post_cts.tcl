# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(CONV_CTRL_SDC)
estimate_parasitics -placement

# repair both corners
repair_timing_helper
detailed_placement
check_placement -verbose
