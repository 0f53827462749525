# ==============================================================================
# flow.tcl    routes dly_trim and prints its closing figures
# ==============================================================================

package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) flow]
}
set log  [file join $work flow.log]

set design   dly_trim
set platform ihp-sg13g2
set threads  2

proc stop {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The work folder is cleared first, so that no figure comes from an earlier
# run when a step fails.
file delete -force $work
file mkdir $work

set started [clock seconds]
set failed [catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$work \
        NUM_CORES=$threads \
        finish >& $log
}]
set elapsed [expr {[clock seconds] - $started}]

set channel [open $log a]
puts $channel "flow.tcl: $elapsed s"
close $channel

if {$failed} {
    stop "the flow failed after $elapsed s, see $log"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set metrics [file join $work logs $platform $design base]

proc figure {metrics file key} {
    set path [file join $metrics $file]
    if {![file exists $path]} {
        stop "$path is missing"
    }
    set channel [open $path]
    set values [::json::json2dict [read $channel]]
    close $channel
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        stop "$file has no value for $key"
    }
    return [dict get $values $key]
}

# Worst over the slow and fast corners, both loaded in the final report
set violations [figure $metrics 5_2_route.json detailedroute__route__drc_errors]
set setup      [figure $metrics 6_report.json  finish__timing__setup__ws]
set hold       [figure $metrics 6_report.json  finish__timing__hold__ws]

if {![string is integer -strict $violations]} {
    stop "route violations read as '$violations'"
}

puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
