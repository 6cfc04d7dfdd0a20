# Timing repair after the clock tree

# Read the constraints again with propagated clocks, then repair and legalise.
set ::clock_tree_built 1
source $::env(NERPIPE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
