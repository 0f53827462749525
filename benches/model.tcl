# ==============================================================================
# model.tcl    model against the whole circuit at one corner
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require blocks
package require settled

# Sixteen input periods, the shortest window that the settling check takes;
# the row reads no spectrum, and 32 periods cost another 55 s a corner.
set cycles 16

lassign [::bench::start model.tcl] corner code
set dir [dict get $corner dir]
set dly [dict get $code dly]

proc stop {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Model at the corner's block figures
# ------------------------------------------------------------------------------
if {[catch {::blocks::model_parameters $corner $code} parameters]} {
    stop $parameters
}

set binary [file join $dir doubler_model.vvp]
if {[catch {
    ::blocks::model_build $binary
    ::blocks::model_plusargs $parameters
} plusargs]} {
    stop $plusargs
}
lappend plusargs +line_rise_ns=[lindex [dict get $parameters line_rise_ns] $dly] \
                 +line_fall_ns=[lindex [dict get $parameters line_fall_ns] $dly] \
                 +cycles=[expr {$cycles + 2}]
if {[catch {exec vvp -n $binary {*}$plusargs} output]} {
    stop "vvp: $output"
}

# The model starts with quad and qd low, so its first input period is left out.
set matches [regexp -all -inline -line {^duty_pct = (\S+)$} $output]
set model_duties [lmap {line value} $matches {set value}]
if {[llength $model_duties] < 2*$cycles + 3} {
    stop "the model gave [llength $model_duties] output cycles"
}
set model_duties [lrange $model_duties 2 end]

# ------------------------------------------------------------------------------
# Whole circuit at the same corner and code
# ------------------------------------------------------------------------------
if {[catch {::settled::run $corner $code 0.8 $cycles model} figures]} {
    stop $figures
}
set circuit_duties [dict get $figures duties]

# ------------------------------------------------------------------------------
# Largest gap over the cycles
# ------------------------------------------------------------------------------
# Which model cycle an output cycle of the circuit stands for is known only to
# within the alternation's two phases, so the phase with the smaller gap is
# taken.
set gap ""
foreach phase {0 1} {
    set worst 0.0
    set index 0
    foreach duty $circuit_duties {
        set model [lindex $model_duties [expr {$index + $phase}]]
        if {$model eq ""} {
            stop "the model has fewer cycles than the circuit"
        }
        set worst [expr {max($worst, abs($duty - $model))}]
        incr index
    }
    if {$gap eq "" || $worst < $gap} {
        set gap $worst
    }
}

::bench::report model_duty_pct   [::measure::mean $model_duties]
::bench::report circuit_duty_pct [::measure::mean $circuit_duties]
::bench::report duty_gap_pts     $gap
