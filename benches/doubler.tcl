# ==============================================================================
# doubler.tcl    whole doubler at the corner's trimmed code
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

set amplitude 0.8
foreach {option value} $argv {
    switch -- $option {
        -amplitude { set amplitude $value }
        -frequency {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "doubler.tcl: -frequency takes the input frequency in MHz, not '$value'"
                exit 2
            }
            set ::bench::period [expr {1e-6/$value}]
        }
        default    { puts stderr "doubler.tcl: unknown option $option"; exit 2 }
    }
}

lassign [::bench::start doubler.tcl] corner code

if {[catch {::settled::run $corner $code $amplitude 32 doubler} figures options]} {
    puts stderr "doubler.tcl: $figures"
    exit 1
}

::bench::report cycles_out      [dict get $figures cycles_out] %d
::bench::report duty_pct        [dict get $figures duty_min]
::bench::report duty_pct        [dict get $figures duty_max]
::bench::report alternation_pts [dict get $figures alternation_pts]
::bench::report spur_f0_dbc     [dict get $figures spur_f0_dbc]
::bench::report spur_3f0_dbc    [dict get $figures spur_3f0_dbc]
::bench::report spur_4f0_dbc    [dict get $figures spur_4f0_dbc]
::bench::report power_uw        [dict get $figures power_uw]
