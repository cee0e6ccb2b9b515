# the SDC propagates the clocks once the tree is marked as built
set ::clock_tree_built 1
source $::env(HUAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
