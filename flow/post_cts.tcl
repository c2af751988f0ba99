# input and output delays follow the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(PUFTICK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
