# ============================================================================
# timing.tcl              worst slack of the routed sequencer at one corner
# ============================================================================
# Recovery and removal checks on the reset pins count as setup and hold.
set corner   $::env(SEQUENCER_CORNER)
set results  $::env(SEQUENCER_RESULTS)
set library  $::env(SEQUENCER_LIBRARY)

read_liberty $library
read_db      $results/6_final.odb

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc  $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Constraint check
# ----------------------------------------------------------------------------
# An unclocked register or an unconstrained endpoint would leave its path out
# of the worst slack, so either one stops the run.
if {![check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  report_checks -unconstrained -format end
  error "timing.tcl: constraint check failed at $corner"
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

set setup [worst_slack -max]
set hold  [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "timing.tcl: no constrained path at $corner"
}
puts [format "corner_%s_setup_ns %.4f" $corner $setup]
puts [format "corner_%s_hold_ns %.4f"  $corner $hold]
