# port delays count from the tree's mean arrival, which exists only now
set ::clock_tree_built 1
source $::env(TOLVEX_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
