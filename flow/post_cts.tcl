# ------------------------------------------------------------------------------
# post_cts.tcl    Port budgets on the built tree, then repair
# ------------------------------------------------------------------------------

# The SDC is read again so that port delays count from the tree's mean
# arrival, and only then is timing repaired (SKIP_CTS_REPAIR_TIMING is set).
set ::clock_tree_built 1
source $::env(LEWSTIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
