# Timing repair on the built tree
set ::clock_tree_built 1
source $::env(SKOMON_SDC)

# Estimate again, because loads set after the estimate are timed wrongly
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
