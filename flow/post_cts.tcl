# Repair after the clock tree

# Read the constraints again with the tree built, then repair both corners
set ::clock_tree_built 1
read_sdc $::env(KHAVIQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
