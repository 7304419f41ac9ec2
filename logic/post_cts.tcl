# port delays take their reference pins from the built tree
set ::clock_tree_built 1
source $::env(RX_SYNC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
