# =============================================================================
# post_cts.tcl    port budgets against the built tree, then repair
# =============================================================================
# The SDC is read again once the tree exists, so that its port delays count
# from the registers' mean clock arrival. SDC_FILE is unset at this stage.

set ::clock_tree_built 1
source $::env(BIST_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
