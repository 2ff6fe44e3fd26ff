# ---------------------------------------------------------------------------
# post_cts.tcl : port delays and timing repair on the built tree
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(FIGLIN_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
