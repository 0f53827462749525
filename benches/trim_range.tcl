# ==============================================================================
# trim_range.tcl    output duty at the two ends of the delay-line code
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

if {[catch {
    set corner [::bench::corner]
    set code   [::bench::code_for $corner]
} message]} {
    puts stderr "trim_range.tcl: $message"
    exit 1
}

foreach dly {0 15} {
    dict set code dly $dly
    if {[catch {::settled::run $corner $code 0.8 16 trim_range_$dly} figures]} {
        puts stderr "trim_range.tcl: code $dly: $figures"
        exit 1
    }
    ::bench::report duty_code${dly}_pct [::measure::mean [dict get $figures duties]]
}
