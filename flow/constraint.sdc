# ============================================================================
# constraint.sdc          clock, ports and derate of the wake-up sequencer
# ============================================================================
current_design wakeup_sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The platform reads clk_period from this file to set the period for ABC.
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# enable and rst_n come from outside the clock domain. Both are still timed
# from clk, so that reset release and the first synchroniser stage keep a
# bound.
set inputs  [get_ports {rst_n enable}]
set outputs [get_ports {en_bias en_sensor en_opamp squelch}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max [expr {0.20 * $clk_period}] $inputs
set_input_delay  -clock clk -min [expr {0.05 * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {0.20 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                         $outputs

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
