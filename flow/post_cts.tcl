# Port delays count from the mean arrival at the registers, which exists only once the tree is built,
# so the constraints are read again here and the repair that the flow skipped is run against them.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
