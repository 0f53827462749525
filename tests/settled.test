# ==============================================================================
# settled.test    segment reader and restart levels of the settled start
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require settled

set period $::bench::period
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    settled-test-[pid]]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Rawfiles written here
# ------------------------------------------------------------------------------
# An ngspice binary rawfile: a header, then each point's values as doubles.
# `names` holds {name type} pairs, time first; `rows` one list per point.
proc rawfile {file names rows {points ""} {flags real}} {
    if {$points eq ""} {
        set points [llength $rows]
    }
    set header [list "Title: * test" "Plotname: Transient Analysis" "Flags: $flags" \
        "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set index 0
    foreach entry $names {
        lappend header "\t$index\t[lindex $entry 0]\t[lindex $entry 1]"
        incr index
    }
    set data "[join $header \n]\nBinary:\n"
    foreach row $rows {
        append data [binary format q* $row]
    }
    set path [file join $::scratch $file]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

set names {{time time} {v(a) voltage} {v(x.c1.1) voltage} {i(vdd) current}
           {v(x.r1.dt) voltage} {v(n.m1.nsg13_lv_nmos#gp) voltage} {v(b) voltage}}
set rows {
    {0.0     0.10 0.20 1e-6 0.0 0.3 1.0}
    {1e-9    0.11 0.21 2e-6 0.0 0.3 1.1}
    {2e-9    0.12 0.22 3e-6 0.0 0.3 1.2}
}

# ------------------------------------------------------------------------------
# Segment reader
# ------------------------------------------------------------------------------
test read-1.1 {last values of every circuit node, device nodes left out} -body {
    set segment [::settled::read_segment [rawfile good.raw $names $rows] {a b}]
    dict get $segment state
} -result {a 0.12 b 1.2}

test read-1.2 {waves of the wanted nodes, in time order} -body {
    set segment [::settled::read_segment [rawfile good.raw $names $rows] {b}]
    list [dict get $segment time] [dict get $segment waves]
} -result {{0.0 1e-9 2e-9} {b {1.0 1.1 1.2}}}

test read-2.1 {a missing file fails} -body {
    ::settled::read_segment [file join $scratch none.raw] {a}
} -returnCodes error -match glob -result {settled: cannot read*}

test read-2.2 {a text file fails} -body {
    set path [file join $scratch text.raw]
    set channel [open $path w]
    puts $channel "0 0.1\n1e-9 0.2"
    close $channel
    ::settled::read_segment $path {a}
} -returnCodes error -match glob -result {*is not a binary rawfile}

test read-2.3 {a header counting more points than the data holds fails} -body {
    ::settled::read_segment [rawfile short.raw $names $rows 4] {a}
} -returnCodes error -match glob -result {*ends early}

test read-2.4 {a header that counts fewer variables than the data holds fails} -body {
    ::settled::read_segment [rawfile count.raw [lrange $names 0 end-1] $rows] {a}
} -returnCodes error -match glob -result {*holds more data than its header gives}

test read-2.5 {a variable list shorter than its count fails} -body {
    set path [rawfile listed.raw $names $rows]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    regsub {\t6\tv\(b\)\tvoltage\n} $data {} data
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    ::settled::read_segment $path {a}
} -returnCodes error -match glob -result {*garbled header*}

test read-2.6 {a wanted node that the file lacks fails} -body {
    ::settled::read_segment [rawfile good.raw $names $rows] {a c}
} -returnCodes error -match glob -result {*has no node c}

test read-2.7 {complex data fails} -body {
    ::settled::read_segment [rawfile complex.raw $names $rows "" complex] {a}
} -returnCodes error -match glob -result {*holds complex data}

# ------------------------------------------------------------------------------
# Last period
# ------------------------------------------------------------------------------
# A square of 1.2 V high for the first 30 % of each period, sampled with its
# edges 1 ps wide, over two periods
proc square {high_fraction} {
    set time {}
    set wave {}
    foreach start [list 0.0 $::period] {
        set fall [expr {$start + $high_fraction*$::period}]
        lappend time $start [expr {$start + 1e-12}] $fall [expr {$fall + 1e-12}]
        lappend wave 0.0 1.2 1.2 0.0
    }
    lappend time [expr {2*$::period}]
    lappend wave 0.0
    return [list $time $wave]
}

test period-1.1 {mean, maximum and minimum of a 30 % square} -body {
    lassign [::settled::last_period {*}[square 0.3]] mean high low
    format "%.4f %.2f %.2f" $mean $high $low
} -result {0.3600 1.20 0.00}

test period-1.2 {a 70 % square reads 0.84 V, so duty is not swapped for its complement} -body {
    lassign [::settled::last_period {*}[square 0.7]] mean
    format "%.4f" $mean
} -result {0.8400}

test period-1.3 {the period's start falls between two points and is interpolated} -body {
    # A ramp from 0 to 1 V over 1.5 periods, sampled at its ends only; the
    # last period runs from 1/3 V to 1 V and its mean is 2/3 V.
    lassign [::settled::last_period [list 0.0 [expr {1.5*$period}]] {0.0 1.0}] mean high low
    format "%.4f" $mean
} -result {0.6667}

test period-2.1 {a segment shorter than a period fails} -body {
    ::settled::last_period [list 0.0 [expr {0.5*$period}]] {0.0 1.0}
} -returnCodes error -match glob -result {*does not cover its last period}

# ------------------------------------------------------------------------------
# Restart levels
# ------------------------------------------------------------------------------
# Each kind against a hand-worked value: node now 0.50 V with mean 0.40 V,
# argument node mean 0.60 V, correction 10 mV.
proc restart_value {kind argument {sources {}}} {
    set ::settled::starts [list [list n $kind $argument]]
    set segment [dict create state {n 0.5 other 0.7}]
    set figures [dict create means {n 0.40 arg 0.60} nows {n 0.50}]
    set state [::settled::restart $segment $figures 0.01 $sources]
    return [format "%.3f %.3f" [dict get $state n] [dict get $state other]]
}

set saved_starts $::settled::starts

test restart-1.1 {fixed level plus the node's shape} -body {
    restart_value fixed 0.6
} -result {0.700 0.700}

test restart-1.2 {servo level is the argument's mean, the correction and the shape} -body {
    restart_value servo arg
} -result {0.710 0.700}

test restart-1.3 {the servo's capacitor takes the level and correction without shape} -body {
    restart_value held arg
} -result {0.610 0.700}

test restart-1.4 {a source's mean is scaled, and a predicted mean replaces the measured one} -body {
    list [restart_value source {arg 0.5}] [restart_value source {arg 0.5} {arg 0.80}]
} -result {{0.400 0.700} {0.500 0.700}}

test restart-1.5 {a shape node keeps its last value} -body {
    restart_value shape {}
} -result {0.500 0.700}

set ::settled::starts $saved_starts
file delete -force $scratch
cleanupTests
