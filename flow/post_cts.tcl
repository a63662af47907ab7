# Repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
