# Repair after the clock tree, with the host ports' budgets moved to the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
