# Timing repair after the clock tree

# Read the SDC again so that port budgets count from the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# Repair setup and hold at both corners
log_cmd estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
log_cmd estimate_parasitics -placement
