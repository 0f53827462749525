# ==============================================================================
# no_input.tcl    output edges with the crystal stopped
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bench
package require measure

set ramp 1e-6
set hold 10e-6
set stop [expr {$ramp + $hold}]

lassign [::bench::start no_input.tcl 1] corner code
set vdd [dict get $corner vdd]

# ------------------------------------------------------------------------------
# Supply ramp from zero, clk_in held at the sine's mean
# ------------------------------------------------------------------------------
proc no_input_deck {corner code ramp stop step} {
    return [::bench::ramp_deck $corner $code "doubler with no input" \
        "Vsine sine 0 dc 0.6" $ramp $stop $step]
}

if {[catch {::bench::run_stepped $corner no_input [list no_input_deck $corner $code $ramp $stop]} message]} {
    puts stderr "no_input.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Edges after the ramp
# ------------------------------------------------------------------------------
# Both directions count, so a clk_out that settles from one rail to the other
# after the ramp shows as one edge.
set wave  [::measure::read_wave [file join [dict get $corner dir] clk_out.txt]]
set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$vdd/2}]]
if {[lindex [dict get $wave t] end] < $stop - 1e-9} {
    puts stderr "no_input.tcl: the run stopped at [lindex [dict get $wave t] end] s"
    exit 1
}
set count 0
foreach time [concat [dict get $edges rise] [dict get $edges fall]] {
    if {$time > $ramp} { incr count }
}
::bench::report edges_out $count %d
