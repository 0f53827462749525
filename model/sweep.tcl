# ==============================================================================
# sweep.tcl    model duty over 12 to 20 MHz at every corner
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require blocks

set corners     {tt slow_hot fast_cold slow_cold}
set frequencies {12 13 14 15 16 17 18 19 20}
set cycles      32
set duty_low    48.0
set duty_high   52.0

# Whole-circuit check points, each a signoff bench at tt
set checks {
    12 doubler_12
    20 doubler_20
}

proc stop {message} {
    puts stderr "sweep.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
# Scalars by name, and the line's per-code delays as lists
proc read_parameters {path} {
    if {[catch {open $path r} handle]} {
        stop "cannot read $path (make model-params)"
    }
    set lines [split [read $handle] \n]
    close $handle

    set parameters [dict create line_rise_ns {} line_fall_ns {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        lassign $fields name first second
        if {$name in {line_rise_ns line_fall_ns}} {
            if {[llength $fields] != 3 || $first != [llength [dict get $parameters $name]]} {
                stop "$path: line out of order: $line"
            }
            dict lappend parameters $name $second
        } elseif {[llength $fields] == 2 && [string is double -strict $first]} {
            dict set parameters $name $first
        } else {
            stop "$path: unreadable line: $line"
        }
    }
    foreach name {period_ns advance_ns code} {
        if {![dict exists $parameters $name]} {
            stop "$path gives no $name"
        }
    }
    foreach name {line_rise_ns line_fall_ns} {
        if {[llength [dict get $parameters $name]] != 16} {
            stop "$path gives [llength [dict get $parameters $name]] of 16 codes for $name"
        }
    }
    return $parameters
}

# ------------------------------------------------------------------------------
# Parameters at another input period
# ------------------------------------------------------------------------------
# The block benches run at 16 MHz. The passive advance, T^2/32 tau plus the
# coupling high-pass's 1/(w^2 tau_hp), is scaled with the square of the
# period. The squarer's duty, the comparator's delay beyond the crossing
# (set by the triangle's slope at its mean, VDD/2 tau at any period) and the
# servo's residual (a duty of qd, which the servo holds whatever the
# triangle's swing) are held in percent or nanoseconds as measured, and so
# are the channel and XOR delays.
proc at_frequency {parameters frequency} {
    set measured [dict get $parameters period_ns]
    set period   [expr {1000.0/$frequency}]
    set scale    [expr {($period/$measured)**2}]
    dict set parameters period_ns  $period
    dict set parameters advance_ns [expr {[dict get $parameters advance_ns]*$scale}]
    return $parameters
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
set build [file join $root build sweep]
file mkdir $build
set binary [file join $build doubler_model.vvp]
if {[catch {::blocks::model_build $binary} message]} {
    stop $message
}

# Lowest and highest duty of the output cycles after the first input period
proc model_duties {binary parameters cycles} {
    set code [dict get $parameters code]
    if {[catch {::blocks::model_plusargs $parameters} plusargs]} {
        stop $plusargs
    }
    lappend plusargs +line_rise_ns=[lindex [dict get $parameters line_rise_ns] $code] \
                     +line_fall_ns=[lindex [dict get $parameters line_fall_ns] $code] \
                     +cycles=[expr {$cycles + 1}]
    if {[catch {exec vvp -n $binary {*}$plusargs} output]} {
        stop "vvp: $output"
    }
    set duties [lmap {line value} [regexp -all -inline -line {^duty_pct = (\S+)$} $output] {set value}]
    if {[llength $duties] != 2*$cycles + 2} {
        stop "the model gave [llength $duties] of [expr {2*$cycles + 2}] output cycles"
    }
    set duties [lrange $duties 2 end]
    return [list [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties]]
}

set rows {}
foreach corner $corners {
    set parameters [read_parameters [file join $root model corners $corner.txt]]
    foreach frequency $frequencies {
        lassign [model_duties $binary [at_frequency $parameters $frequency] $cycles] low high
        lappend rows [list $corner $frequency model $low $high]
    }
}

# ------------------------------------------------------------------------------
# Transistor check points
# ------------------------------------------------------------------------------
# The whole circuit's two duty lines from its last signoff run at tt
foreach {frequency bench} $checks {
    set log [file join $root build signoff doubler.sim.$bench spec $bench tt command.log]
    if {[catch {open $log r} handle]} {
        stop "no run of $bench at tt ($log); run make sweep"
    }
    set output [read $handle]
    close $handle
    set duties [lmap {line value} [regexp -all -inline -line {^duty_pct = (\S+)$} $output] {set value}]
    if {[llength $duties] != 2} {
        stop "$log holds [llength $duties] duty lines, not the lowest and highest cycle"
    }
    lappend rows [list tt $frequency transistors {*}[lsort -real $duties]]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
set path [file join $root model sweep.txt]
set handle [open $path w]
puts $handle "# generated by model/sweep.tcl (make sweep) from model/corners and the doubler_12 and\
    doubler_20 benches at tt"
puts $handle [format "# %-9s %-14s %-11s %-12s %s" corner frequency_mhz source duty_min_pct duty_max_pct]
set misses {}
foreach row $rows {
    lassign $row corner frequency source low high
    puts $handle [format "%-11s %-14d %-11s %-12.3f %.3f" $corner $frequency $source $low $high]
    if {$low < $duty_low || $high > $duty_high} {
        lappend misses "$corner $frequency MHz $source"
    }
}
if {[llength $misses] == 0} {
    puts $handle "# every point within $duty_low to $duty_high %"
}
foreach miss $misses {
    puts $handle "# outside $duty_low to $duty_high %: $miss"
}
close $handle

puts "sweep: [llength $rows] points written to $path, [llength $misses] outside $duty_low to $duty_high %"
