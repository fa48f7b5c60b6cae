# Timing repair on the built tree
set ::clock_tree_built 1
source $::env(BEARD_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
