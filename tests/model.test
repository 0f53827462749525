# ==============================================================================
# model.test    behavioural model against duties worked by hand
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    model-test-[pid]]
set vvp     [file join $scratch doubler_model.vvp]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Ideal doubler
# ------------------------------------------------------------------------------
# P equals t_cmp, the line equals the fixed channel, and every rise equals its
# fall, so each qd edge lands exactly T/4 after its ref edge.
set ideal {
    period_ns        62.5
    sq_duty_pct      50.0
    advance_ns       0.76
    compare_rise_ns  0.76
    compare_fall_ns  0.76
    fixed_rise_ns    6.3
    fixed_fall_ns    6.3
    servo_duty_pct   50.0
    line_rise_ns     6.3
    line_fall_ns     6.3
    xor_ref_rise_ns  0.2
    xor_ref_fall_ns  0.2
    xor_qd_rise_ns   0.2
    xor_qd_fall_ns   0.2
    cycles           2
}

# ------------------------------------------------------------------------------
# Common procedures
# ------------------------------------------------------------------------------
proc plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    return $arguments
}

# Exit status and output of one run
proc run_model {parameters args} {
    set status [catch {exec vvp $::vvp {*}[plusargs $parameters] {*}$args 2>@1} output]
    return [list $status $output]
}

# Values printed under one name, for the ideal doubler with some changes
proc printed {name changes args} {
    lassign [run_model [dict merge $::ideal $changes] {*}$args] status output
    if {$status} {
        error "run failed: $output"
    }
    return [regexp -all -inline -line "^$name = (\\S+)\$" $output]
}

proc duties {changes} {
    return [lmap {line value} [printed duty_pct $changes] {set value}]
}

proc periods {changes} {
    return [lmap {line value} [printed period_ns $changes +print_periods] {set value}]
}

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
test model-1.1 {the model builds with the make target} -body {
    exec make -s -C $root model-build MODEL_BUILD=$scratch 2>@1
    file exists $vvp
} -result 1

test model-1.2 {two output cycles for each input period} -body {
    lassign [run_model [dict replace $ideal cycles 3]] status output
    list $status [llength [regexp -all -inline -line {^duty_pct = } $output]] \
        [regexp -inline -line {^cycles_out = .*$} $output]
} -result {0 6 {{cycles_out = 6}}}

test model-1.3 {a missing plusarg fails the run and is named} -body {
    run_model [dict remove $ideal xor_qd_fall_ns]
} -match glob -result {1 {*missing plusargs: +xor_qd_fall_ns*}}

test model-1.4 {a missing cycle count fails the run} -body {
    lindex [run_model [dict remove $ideal cycles]] 0
} -result 1

# ------------------------------------------------------------------------------
# Line against fixed channel
# ------------------------------------------------------------------------------
# 0.3125 ns is 1 % of the 31.25 ns output period, so every high time of
# 15.625 ns loses or gains exactly one point.
test model-2.1 {the ideal doubler gives 50 % in every cycle} -body {
    duties {}
} -result {50.0000 50.0000 50.0000 50.0000}

test model-2.2 {a line 0.3125 ns slower than the fixed channel lowers the duty} -body {
    duties {line_rise_ns 6.6125 line_fall_ns 6.6125}
} -result {49.0000 49.0000 49.0000 49.0000}

test model-2.3 {a line 0.3125 ns faster than the fixed channel raises the duty} -body {
    duties {line_rise_ns 5.9875 line_fall_ns 5.9875}
} -result {51.0000 51.0000 51.0000 51.0000}

# ------------------------------------------------------------------------------
# Squarer duty
# ------------------------------------------------------------------------------
# At 51 % sq is high 31.875 ns and low 30.625 ns. The mean crossings fall in
# the middle of each phase, so with t_cmp - P at zero each high time is half
# its cycle: 15.9375 of 31.875 ns, then 15.3125 of 30.625 ns. The cycle
# lengths alternate and the duty does not.
test model-3.1 {a 51 % squarer alternates the cycle lengths} -body {
    periods {sq_duty_pct 51.0}
} -result {31.8750 30.6250 31.8750 30.6250}

test model-3.2 {a 51 % squarer leaves every cycle at 50 %} -body {
    duties {sq_duty_pct 51.0}
} -result {50.0000 50.0000 50.0000 50.0000}

# With t_cmp 0.3125 ns over P both high times grow by it: 16.25 / 31.875 is
# 50.98039 % and 15.625 / 30.625 is 51.02041 %.
test model-3.3 {a 51 % squarer with an excess delay alternates the duty} -body {
    duties {sq_duty_pct 51.0 compare_rise_ns 1.0725 compare_fall_ns 1.0725}
} -result {50.9804 51.0204 50.9804 51.0204}

# ------------------------------------------------------------------------------
# XOR and driver
# ------------------------------------------------------------------------------
# Each cycle rises after its ref edge and falls after its qd edge, so equal
# changes to both edges of one input move the duty by the change over T/2.
test model-4.1 {qd edges 0.3125 ns slower raise every cycle one point} -body {
    duties {xor_qd_rise_ns 0.5125 xor_qd_fall_ns 0.5125}
} -result {51.0000 51.0000 51.0000 51.0000}

test model-4.2 {ref edges 0.3125 ns slower lower every cycle one point} -body {
    duties {xor_ref_rise_ns 0.5125 xor_ref_fall_ns 0.5125}
} -result {49.0000 49.0000 49.0000 49.0000}

# A slow falling qd edge lengthens only the cycles that the falling edge of
# ref opens, which come second.
test model-4.3 {a falling qd edge 0.3125 ns slower raises alternate cycles} -body {
    duties {xor_qd_fall_ns 0.5125}
} -result {50.0000 51.0000 50.0000 51.0000}

# A slow falling ref edge lengthens the first cycle to 31.5625 ns and
# shortens the second to 30.9375 ns, and the second loses 0.3125 ns of its
# high time: 15.625 / 31.5625 is 49.5050 % and 15.3125 / 30.9375 is 49.4949 %.
test model-4.4 {a falling ref edge 0.3125 ns slower moves both cycles} -body {
    duties {xor_ref_fall_ns 0.5125}
} -result {49.5050 49.4949 49.5050 49.4949}

# ------------------------------------------------------------------------------
# Duty servo
# ------------------------------------------------------------------------------
# A residual of 49.8 % asks for a qd high time of 31.125 ns against 31.25 ns,
# so the rising edge of quad comes 0.0625 ns later and the falling one 0.0625
# ns earlier: 15.6875 / 31.25 is 50.2 % and 15.5625 / 31.25 is 49.8 %.
test model-5.1 {the servo residual alternates the duty} -body {
    duties {servo_duty_pct 49.8}
} -result {50.2000 49.8000 50.2000 49.8000}

# A falling comparator 0.5 ns slower makes qd high 31.75 ns. The servo takes
# 0.25 ns off each end, which leaves both edges 0.25 ns late: 15.875 / 31.25.
test model-5.2 {the servo turns a rise against fall difference into a shift} -body {
    duties {compare_fall_ns 1.26}
} -result {50.8000 50.8000 50.8000 50.8000}

# ------------------------------------------------------------------------------
# Corner parameter files
# ------------------------------------------------------------------------------
lappend auto_path [file join $root lib]
package require blocks

# A corner file of the model-params layout, with lines left out or added
proc corner_file {name {drop {}} {extra {}}} {
    set lines [list "# test corner" "period_ns 62.5" "advance_ns 0.76" "servo_duty_pct 49.8"]
    foreach kind {line_rise_ns line_fall_ns} {
        for {set code 0} {$code < 16} {incr code} {
            lappend lines "$kind $code [expr {6.0 + 0.5*$code}]"
        }
    }
    lappend lines "" "code 8"
    set kept {}
    foreach line $lines {
        if {$line ni $drop} { lappend kept $line }
    }
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle [join [concat $kept $extra] \n]
    close $handle
    return $path
}

test corner-1.1 {scalars by name and the line delays in code order} -body {
    set parameters [::blocks::read_corner_parameters [corner_file good.txt]]
    list [dict get $parameters period_ns] [dict get $parameters code] \
        [lindex [dict get $parameters line_rise_ns] 0] [lindex [dict get $parameters line_fall_ns] 15] \
        [llength [dict get $parameters line_rise_ns]]
} -result {62.5 8 6.0 13.5 16}

test corner-1.2 {the recorded tt file reads, with all sixteen codes} -body {
    set parameters [::blocks::read_corner_parameters [file join $root model corners tt.txt]]
    list [llength [dict get $parameters line_rise_ns]] [llength [dict get $parameters line_fall_ns]]
} -result {16 16}

test corner-2.1 {a missing file fails} -body {
    ::blocks::read_corner_parameters [file join $scratch none.txt]
} -returnCodes error -match glob -result {cannot read *none.txt*}

test corner-2.2 {a code out of order fails} -body {
    ::blocks::read_corner_parameters [corner_file order.txt {"line_rise_ns 3 7.5"} {"line_rise_ns 3 7.5"}]
} -returnCodes error -match glob -result {*line out of order*}

test corner-2.3 {a garbled line fails} -body {
    ::blocks::read_corner_parameters [corner_file garbled.txt {} {"advance_ns fast"}]
} -returnCodes error -match glob -result {*unreadable line: advance_ns fast}

test corner-2.4 {a missing scalar fails} -body {
    ::blocks::read_corner_parameters [corner_file scalar.txt {"advance_ns 0.76"}]
} -returnCodes error -match glob -result {*gives no advance_ns}

test corner-2.5 {fifteen codes fail} -body {
    ::blocks::read_corner_parameters [corner_file short.txt {"line_fall_ns 15 13.5"}]
} -returnCodes error -match glob -result {*gives 15 of 16 codes for line_fall_ns}

file delete -force $scratch
cleanupTests
