# sar_cal after the clock tree

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(SAR_CAL_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
source $::env(SAR_CAL_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
