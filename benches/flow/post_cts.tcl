# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================

# SDC_FILE is unset in this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(RX_SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
