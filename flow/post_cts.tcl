# Timing repair after the tree

# Read the constraints again, so port budgets count from the built tree
set ::clock_tree_built 1
source $::env(SEQ_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
