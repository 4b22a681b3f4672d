# Timing repair runs here instead of inside the stage, once the constraints
# are read again on the built tree.
set ::clock_tree_built 1
source $::env(CORLEX_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
