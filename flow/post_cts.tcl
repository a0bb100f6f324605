# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair on the built clock tree
# ----------------------------------------------------------------------------

# The constraints are read again so that the clocks are propagated through
# the new tree before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
