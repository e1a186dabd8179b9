# Timing repair after the clock tree

# Read the constraints again with the tree built
# ORFS has unset SDC_FILE by this step, so the path comes in XO_TRIM_SDC.
set ::clock_tree_built 1
source $::env(XO_TRIM_SDC)

# Repair at both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
