# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC again, now against the built tree,
# then the stock flow's timing repair and legalisation. SDC_FILE is unset at this stage, so config.mk names it JELRA_SDC.
set ::clock_tree_built 1
source $::env(JELRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
