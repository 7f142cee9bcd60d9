# ============================================================================
# post_cts.tcl            timing repair on the built clock tree
# ============================================================================
# The flow has dropped SDC_FILE by this step, so the constraints come in
# under SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
