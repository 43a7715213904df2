# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

# The port budgets count from the mean clock arrival at the registers, which
# exists only once the tree is built, so the SDC is read again here.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
