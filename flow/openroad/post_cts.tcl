# Timing repair once the tree is built and the port budgets can follow it
set ::clock_tree_built 1
read_sdc $::env(SAFTEMP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
