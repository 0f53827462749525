# ==============================================================================
# untrimmed.tcl    worst-cycle duty error of one mismatch sample
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

# Sixteen cycles, so that the settling check compares two separate windows.
set cycles 16

if {[catch {
    set corner [::bench::corner]
    set typical [::bench::code_for [dict create process tt res typ cap typ]]
} message]} {
    puts stderr "untrimmed.tcl: $message"
    exit 1
}

if {[catch {::settled::run $corner $typical 0.8 $cycles untrimmed} figures]} {
    puts stderr "untrimmed.tcl: $figures"
    exit 1
}

::bench::report cycles_out     [dict get $figures cycles_out] %d
::bench::report duty_error_pct [::measure::worst_error [dict get $figures duties] 50.0]
