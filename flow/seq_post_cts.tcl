# seq: after the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC again with
# the tree built, then the timing repair the flow skipped, then legal placement
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
