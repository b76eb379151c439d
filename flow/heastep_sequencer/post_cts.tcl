# repair against the constraints as written, with the clock propagated through the tree
set ::clock_tree_built 1
read_sdc $::env(HEASTEP_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
