# ---------------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ---------------------------------------------------------------------------

# The SDC is read again so that the output delays count from the tree's
# mean clock arrival rather than from the ideal clock.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
