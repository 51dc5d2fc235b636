# the SDC again, now with port budgets from the built tree
set ::clock_tree_built 1
source $::env(HAMSTIM_ROOT)/flow/constraint.sdc
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
