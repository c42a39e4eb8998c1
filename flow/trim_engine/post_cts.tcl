# Timing repair on the built tree
# Read the constraints again so that port delays count from the built tree, then the loads
# need fresh parasitics before the repair.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
