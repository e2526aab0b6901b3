# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with the
# tree built, so port budgets count from the clock's real arrival, then setup and hold are repaired at
# both corners and the cells legalised (signoff help closing).
set ::clock_tree_built 1
source $::env(MYSTROBE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
