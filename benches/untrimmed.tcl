# ==============================================================================
# untrimmed.tcl    worst-cycle duty error of one mismatch sample
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

# Sixteen cycles, so that the settling check compares two separate windows.
set cycles 16

lassign [::bench::start untrimmed.tcl 1] corner typical

if {[catch {::settled::run $corner $typical 0.8 $cycles untrimmed} figures]} {
    puts stderr "untrimmed.tcl: $figures"
    exit 1
}

::bench::report cycles_out      [dict get $figures cycles_out] %d
::bench::report duty_error_pct  [::measure::worst_error [dict get $figures duties] 50.0]
::bench::report alternation_pts [dict get $figures alternation_pts]
