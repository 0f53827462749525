# ==============================================================================
# trim_range.tcl    output duty at the two ends of the delay-line code
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

lassign [::bench::start trim_range.tcl] corner code

foreach dly {0 15} {
    dict set code dly $dly
    if {[catch {::settled::run $corner $code 0.8 16 trim_range_$dly} figures]} {
        puts stderr "trim_range.tcl: code $dly: $figures"
        exit 1
    }
    ::bench::report duty_code${dly}_pct [::measure::mean [dict get $figures duties]]
}
