# SDC_FILE is unset at this stage of the flow, so config.mk passes the SDC again as JELRA_SDC.
set ::clock_tree_built 1
source $::env(JELRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
