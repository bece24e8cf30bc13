# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING) and run
# here instead, so that it sees the constraints read again with propagated
# clocks. The flow has unset SDC_FILE by now, so the path comes as SAR_SDC.
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
