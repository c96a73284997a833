# ============================================================================
# post_cts.tcl    Port budgets on the built tree, then repair
# ============================================================================

# The constraints are read again once the tree exists, so that the port
# delays count from the mean clock arrival at the registers. Timing repair
# waits until then, because the stock CTS step would repair against ideal
# port budgets.
set ::clock_tree_built 1
source $::env(OVESTA_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
