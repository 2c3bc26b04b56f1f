# Timing repair after the clock tree

# Read the SDC again so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(TRIM_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
