# After the tree: the SDC again with the tree built, so that the port delays count from its mean
# arrival (at_mean_arrival in controller.sdc), then setup and hold repair and legal placement.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
