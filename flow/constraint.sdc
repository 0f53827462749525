# ==============================================================================
# constraint.sdc    clock, derates and port budgets of dly_trim
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# sq at 16 MHz. The period stays a literal, since the flow's synthesis takes
# it from this line with sed.
create_clock -name clock -period 62.5 [get_ports clock]
set_clock_uncertainty -setup 0.20 [get_clocks clock]
set_clock_uncertainty -hold  0.05 [get_clocks clock]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set period  62.5
set inputs  [delete_from_list [all_inputs] [get_ports clock]]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Budgets of a fifth of the period, counted from the registers' mean clock
# arrival once the tree is built
set outside [at_mean_arrival clock]
set_input_delay  {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0                    $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0                    $outputs
