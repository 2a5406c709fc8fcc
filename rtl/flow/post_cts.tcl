# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped and run here instead, with the
# constraints read again so that the port delays follow the propagated clocks.
set ::clock_tree_built 1
source $::env(FLL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
