# Timing repair waits for the tree, because the SDC's clocks are propagated only once it exists.
# The stock step has dropped SDC_FILE by now, so the SDC comes by LANE_SDC.
set ::clock_tree_built 1
source $::env(LANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
