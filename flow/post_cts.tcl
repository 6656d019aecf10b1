# Repair on the built tree

# read the SDC again with the tree's latencies
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
