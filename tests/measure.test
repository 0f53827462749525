# ==============================================================================
# measure.test    tests of the clock measurement library
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set library [file join [file dirname $here] lib measure.tcl]
set cases   [file join $here cases]
source $library

set period 62.5e-9
set vdd    1.2
set pi     [expr {acos(-1.0)}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    measure-test-[pid]]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Common procedures
# ------------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Window of 32 input periods from T, as the generated cases are laid out
proc figures {name {cycles 32} {start ""}} {
    if {$start eq ""} {
        set start $::period
    }
    return [measure::clock_figures [measure::read_wave [case $name]] \
        $::period $::vdd $start $cycles]
}

proc dbc {ratio} {
    return [expr {20.0 * log10(abs($ratio))}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +/- $tolerance"
}

# Error code and message of a script expected to fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc failure_code {script} {
    return [lindex [uplevel 1 [list failure $script]] 0]
}

set duty_tolerance 0.05
set dbc_tolerance  0.1

# ------------------------------------------------------------------------------
# Reading waves
# ------------------------------------------------------------------------------

test read-format {comments, blank lines and leading spaces are skipped} -body {
    set path [scratch_file format.txt \
        "# comment\n\n  0.000000e+00  1.0e-3\n\t1.0e-9 -0.5\r\n   # indented\n2e-9 010\n"]
    set wave [measure::read_wave $path]
    list [lmap time [dict get $wave t] {format %.3g $time}] [dict get $wave v]
} -result {{0 1e-09 2e-09} {0.001 -0.5 10.0}}

test read-missing {a missing file is refused} -body {
    failure_code {measure::read_wave [file join $scratch no_such_file.txt]}
} -result {MEASURE INPUT}

test read-empty {an empty file is refused} -body {
    failure_code {measure::read_wave [scratch_file empty.txt ""]}
} -result {MEASURE INPUT}

test read-no-data {a file of comments only is refused} -body {
    failure_code {measure::read_wave [case no_data.txt]}
} -result {MEASURE INPUT}

test read-garbled {a line of three columns is refused with its number} -body {
    failure {measure::read_wave [case garbled.txt]}
} -match glob -result {{MEASURE INPUT} {*garbled.txt line 6:*}}

test read-word {a word in place of a value is refused with its number} -body {
    failure {measure::read_wave [scratch_file word.txt "0.0 0.0\n1e-9 high\n"]}
} -match glob -result {{MEASURE INPUT} {*word.txt line 2:*}}

test read-nan {a value that is not a number is refused} -body {
    failure_code {measure::read_wave [scratch_file nan.txt "0.0 0.0\n1e-9 nan\n"]}
} -result {MEASURE INPUT}

test read-backwards {a time that goes back is refused} -body {
    failure {measure::read_wave [case backwards.txt]}
} -match glob -result {{MEASURE INPUT} {*backwards.txt line 5:*}}

test read-repeated-time {a repeated time is refused} -body {
    failure_code {measure::read_wave [scratch_file repeat.txt "0.0 0.0\n1e-9 0.5\n1e-9 0.7\n"]}
} -result {MEASURE INPUT}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Rise from 0.4 to 1.2 crosses 0.6 a quarter of the way, fall from 0.8 to 0
# crosses it a quarter of the way
test edges-interpolated {crossings are interpolated on both slopes} -body {
    measure::edges {0 1 2 3 4} {0 0.4 1.2 0.8 0} 0.6
} -result {rise 1.25 fall 3.25}

test edges-touching {a sample at the level is no crossing by itself} -body {
    measure::edges {0 1 2 3 4 5 6} {0 0.6 0 1.2 0.6 0.6 0} 0.6
} -result {rise 2.5 fall 4.0}

# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------

test worst-second {the worst value is second} -body {
    measure::worst_error {48 53} 50
} -result 3

test worst-first {the worst value is first} -body {
    measure::worst_error {53 48} 50
} -result 3

test worst-negative {a negative worst keeps its sign} -body {
    list [measure::worst_error {51 47 52} 50] [measure::worst_error {52.5 47} 50]
} -result {-3 -3}

test worst-tie {a tie takes the first} -body {
    list [measure::worst_error {47 53} 50] [measure::worst_error {53 47} 50]
} -result {-3 3}

test worst-empty {no values is an error} -body {
    failure_code {measure::worst_error {} 50}
} -result {MEASURE INPUT}

# ------------------------------------------------------------------------------
# Squares of known duty
# ------------------------------------------------------------------------------

# A 32 MHz square of duty D has pulses of D T/2 at 0 and T/2. Over the input
# period T, line k is 2 |sin(pi k D / 2)| / k for even k and zero for odd k,
# so 4f0 over 2f0 is |cos(pi D)|.
foreach duty {50 45 55} {
    test square-$duty "32 MHz square at $duty %" -body {
        set result [figures sq32_d$duty.txt]
        set fraction [expr {$duty / 100.0}]
        set expected_4f0 [expr {$duty == 50 ? -200.0 : [dbc [expr {cos($pi * $fraction)}]]}]
        list \
            [dict get $result cycles_out] \
            [llength [dict get $result duties]] \
            [near [dict get $result duty_min] $duty $duty_tolerance] \
            [near [dict get $result duty_max] $duty $duty_tolerance] \
            [dict get $result spur_f0_dbc] \
            [dict get $result spur_3f0_dbc] \
            [near [dict get $result spur_4f0_dbc] $expected_4f0 $dbc_tolerance]
    } -result {64 64 ok ok -200.0 -200.0 ok}
}

# ------------------------------------------------------------------------------
# Alternating periods and high times
# ------------------------------------------------------------------------------

# Pulses of T/4 at 0 and aT (a = 0.49). Line k is
# |sin(pi k / 4)| |1 + exp(-j 2 pi k a)| / k = 2 |sin(pi k / 4) cos(pi k a)| / k.
# The first cycle of the window is the short one, duty 0.25 / 0.49.
proc alternating_period_line {k} {
    set a 0.49
    return [expr {2.0 * abs(sin($::pi * $k / 4.0) * cos($::pi * $k * $a)) / $k}]
}

test alternating-periods {periods of 0.49 T and 0.51 T} -body {
    set result [figures alt_period.txt]
    set reference [alternating_period_line 2]
    list \
        [near [lindex [dict get $result duties] 0] [expr {25.0 / 0.49}] $duty_tolerance] \
        [near [lindex [dict get $result duties] 1] [expr {25.0 / 0.51}] $duty_tolerance] \
        [near [dict get $result duty_min] [expr {25.0 / 0.51}] $duty_tolerance] \
        [near [dict get $result duty_max] [expr {25.0 / 0.49}] $duty_tolerance] \
        [near [dict get $result spur_f0_dbc] \
            [dbc [expr {[alternating_period_line 1] / $reference}]] $dbc_tolerance] \
        [near [dict get $result spur_3f0_dbc] \
            [dbc [expr {[alternating_period_line 3] / $reference}]] $dbc_tolerance] \
        [dict get $result spur_4f0_dbc]
} -result {ok ok ok ok ok ok -200.0}

# Duties of 25/0.49 and 25/0.51 %, and periods of 98 and 102 points of T/2
test alternating-periods-alternation {alternation of duty and period} -body {
    set result [figures alt_period.txt]
    list \
        [near [dict get $result alternation_pts] [expr {25.0 / 0.49 - 25.0 / 0.51}] $duty_tolerance] \
        [near [dict get $result period_alternation_pts] 4.0 $duty_tolerance]
} -result {ok ok}

test alternating-high-alternation {alternation of the high time alone} -body {
    set result [figures alt_high.txt]
    list \
        [near [dict get $result alternation_pts] 2.0 $duty_tolerance] \
        [near [dict get $result period_alternation_pts] 0.0 $duty_tolerance]
} -result {ok ok}

test constant-duty-alternation {no alternation on a 45 % square} -body {
    set result [figures sq32_d45.txt]
    list \
        [near [dict get $result alternation_pts] 0.0 $duty_tolerance] \
        [near [dict get $result period_alternation_pts] 0.0 $duty_tolerance]
} -result {ok ok}

# Pulses of H1 at 0 and H2 at T/2, with H1 - H2 = d = 0.01 T. Line k is
# |1 - exp(-j w H1) + (-1)^k (1 - exp(-j w H2))| / k with w = 2 pi k / T, which
# is 2 |sin(pi k d / T)| / k for odd k and |2 - 2 (-1)^(k/2) cos(pi k d / T)| / k
# for even k. The first cycle of the window is the long one.
proc alternating_high_line {k} {
    set d 0.01
    if {$k % 2} {
        return [expr {2.0 * abs(sin($::pi * $k * $d)) / $k}]
    }
    set sign [expr {($k / 2) % 2 ? -1.0 : 1.0}]
    return [expr {abs(2.0 - 2.0 * $sign * cos($::pi * $k * $d)) / $k}]
}

proc check_alternating_high {cycles} {
    set result [figures alt_high.txt $cycles]
    set reference [alternating_high_line 2]
    return [list \
        [near [lindex [dict get $result duties] 0] 51.0 $::duty_tolerance] \
        [near [lindex [dict get $result duties] 1] 49.0 $::duty_tolerance] \
        [near [dict get $result spur_f0_dbc] \
            [dbc [expr {[alternating_high_line 1] / $reference}]] $::dbc_tolerance] \
        [near [dict get $result spur_3f0_dbc] \
            [dbc [expr {[alternating_high_line 3] / $reference}]] $::dbc_tolerance] \
        [near [expr {10 ** ([dict get $result spur_4f0_dbc] / 20.0)}] \
            [expr {[alternating_high_line 4] / $reference}] 1e-3]]
}

# The 4f0 line sits at -54 dBc, so it is held to 1e-3 of the 2f0 line instead
test alternating-high {high times of 51 % and 49 % of T/2} -body {
    check_alternating_high 32
} -result {ok ok ok ok ok}

test alternating-high-dft {a window of 24 periods takes the direct DFT} -body {
    check_alternating_high 24
} -result {ok ok ok ok ok}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

test window-last-cycle {a last cycle that the data does not close is dropped} -body {
    set result [figures sq32_d50.txt 32 [expr {2 * $period}]]
    list [dict get $result cycles_out] [llength [dict get $result duties]]
} -result {64 63}

test window-rounding {data that stops a rounding error short is accepted} -body {
    dict get [figures sq32_d50.txt 32 [expr {2 * $period + 1e-15}]] cycles_out
} -result 64

test window-sixteen {16 input periods is the shortest window} -body {
    dict get [figures sq32_d50.txt 16] cycles_out
} -result 32

test window-short {a window of 15 input periods is refused} -body {
    failure_code {figures sq32_d50.txt 15}
} -result {MEASURE WINDOW}

test window-outside {a window beyond the data is refused} -body {
    failure_code {figures sq32_d50.txt 32 [expr {5 * $period}]}
} -result {MEASURE WINDOW}

test floor {a line of zero magnitude reads as the floor} -body {
    measure::line_dbc 0.0 1.0
} -result -200.0

# A cosine of amplitude 2 and phase 0.5 rad in bin 3 of 64 samples reads
# 64 exp(0.5 j) there, and a constant of 0.25 nothing.
proc test_cosine {} {
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        lappend samples [expr {0.25 + 2.0 * cos(2.0 * $::pi * 3 * $index / 64.0 + 0.5)}]
    }
    return $samples
}

test phasors {real and imaginary parts of a cosine's bin, sign of the phase} -body {
    lassign [measure::dft_phasors [test_cosine] {3 5}] three five
    list [near [lindex $three 0] [expr {64.0 * cos(0.5)}] 1e-9] \
        [near [lindex $three 1] [expr {64.0 * sin(0.5)}] 1e-9] \
        [near [expr {hypot([lindex $five 0], [lindex $five 1])}] 0.0 1e-9]
} -result {ok ok ok}

test phasors-empty {no samples is an error} -body {
    catch {measure::dft_phasors {} {1}}
} -result 1

# ------------------------------------------------------------------------------
# Waves that are not doubled
# ------------------------------------------------------------------------------

test not-doubled-16mhz {a 16 MHz square is refused} -body {
    failure_code {figures sq16_d50.txt}
} -result {MEASURE NOT_DOUBLED}

test not-doubled-gap {a missing pulse is refused} -body {
    failure_code {figures sq32_gap.txt}
} -result {MEASURE NOT_DOUBLED}

test not-doubled-three-edges {three rising edges in an input period} -body {
    failure {figures period_fast.txt}
} -match glob -result {{MEASURE NOT_DOUBLED} {*holds 3 rising edges*}}

test not-doubled-period {periods of 0.4 T and 0.6 T} -body {
    failure {figures period_wide.txt}
} -match glob -result {{MEASURE NOT_DOUBLED} {output period 0 *}}

# ------------------------------------------------------------------------------
# Waves that are not settled
# ------------------------------------------------------------------------------

test not-settled-drift {duty drifting from 49 % to 51 %} -body {
    failure_code {figures drift.txt}
} -result {MEASURE NOT_SETTLED}

# The mean over all cycles of each group must stay put, or this case would
# not tell a parity check from a plain one.
test not-settled-alternation {alternation growing around a fixed mean} -body {
    set wave [measure::read_wave [case alt_grow.txt]]
    set found [measure::edges [dict get $wave t] [dict get $wave v] [expr {$vdd / 2}]]
    set duties {}
    foreach rise [dict get $found rise] fall [dict get $found fall] next [lrange [dict get $found rise] 1 end] {
        if {$next ne "" && $rise >= $period && $rise < 33 * $period} {
            lappend duties [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
        }
    }
    set first [expr {[tcl::mathop::+ {*}[lrange $duties 0 15]] / 16.0}]
    set last  [expr {[tcl::mathop::+ {*}[lrange $duties end-15 end]] / 16.0}]
    list [near $last $first 0.01] [failure_code {figures alt_grow.txt}]
} -result {ok {MEASURE NOT_SETTLED}}

# ------------------------------------------------------------------------------
# Size of a whole-circuit run
# ------------------------------------------------------------------------------

# 34 input periods at a 0.1 ns step with 0.3 ns edges, 21,250 rows
# Tcl's own command count is held, not seconds, so a shared machine cannot
# make the case fail. Reading and measuring these rows takes about 2.8
# million commands, and a step quadratic in the rows would take billions.
test speed {a 32-period window of 0.1 ns data within 6 million commands} -body {
    set half [expr {$period / 2}]
    set ramp 0.3e-9
    set rows {}
    for {set step 0} {$step <= 21250} {incr step} {
        set time [expr {$step * 1e-10}]
        set phase [expr {fmod($time - $period / 8 - 0.037e-9 + $half, $half)}]
        if {$phase < $ramp} {
            set value [expr {$vdd * $phase / $ramp}]
        } elseif {$phase < $half / 2} {
            set value $vdd
        } elseif {$phase < $half / 2 + $ramp} {
            set value [expr {$vdd * (1.0 - ($phase - $half / 2) / $ramp)}]
        } else {
            set value 0.0
        }
        lappend rows [format "%.6e %.6f" $time $value]
    }
    set path [scratch_file speed.txt [join $rows \n]\n]
    set begin [info cmdcount]
    set result [measure::clock_figures [measure::read_wave $path] $period $vdd $period 32]
    set commands [expr {[info cmdcount] - $begin}]
    list [expr {$commands < 6000000}] [dict get $result cycles_out] \
        [near [dict get $result duty_min] 50.0 $duty_tolerance] \
        [near [dict get $result duty_max] 50.0 $duty_tolerance]
} -result {1 64 ok ok}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc run_command {arguments} {
    set status [catch {exec [info nameofexecutable] $::library {*}$arguments 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list error $output]
}

test command-good {figures for a good wave, exit 0} -body {
    lassign [run_command [list [case sq32_d45.txt] $period $vdd $period 32]] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status [lsort [dict keys $figures]] [dict get $figures cycles_out] \
        [near [dict get $figures duty_min_pct] 45.0 $duty_tolerance] \
        [near [dict get $figures spur_4f0_dbc] [dbc [expr {cos($pi * 0.45)}]] $dbc_tolerance]
} -result {0 {cycles_out duty_max_pct duty_min_pct spur_3f0_dbc spur_4f0_dbc spur_f0_dbc} 64 ok ok}

test command-refused {a wave that is not doubled exits 1 with a message} -body {
    run_command [list [case sq16_d50.txt] $period $vdd $period 32]
} -match glob -result {1 {measure: *holds 1 rising edges, not 2*}}

test command-usage {a wrong argument count exits 1} -body {
    lindex [run_command [list [case sq32_d50.txt] $period]] 0
} -result 1

# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------

test cases-current {the committed cases match their script} -body {
    set fresh [file join $scratch cases]
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $fresh
    set stale {}
    foreach path [lsort [glob -directory $fresh *.txt]] {
        set name [file tail $path]
        set committed [file join $cases $name]
        if {![file exists $committed]} {
            lappend stale $name
            continue
        }
        set channel [open $path]
        set new [read $channel]
        close $channel
        set channel [open $committed]
        set old [read $channel]
        close $channel
        if {$new ne $old} {
            lappend stale $name
        }
    }
    set stale
} -result {}

# ------------------------------------------------------------------------------
# Settling and doubling of an edge list
# ------------------------------------------------------------------------------
# Rising edges every T/2 from T/2, each high for `duty` % of its cycle; the
# duties of cycles listed in `odd` replace the default, by index.
proc doubled_edges {count {duty 50.0} {odd {}}} {
    set half [expr {$::period/2}]
    set rises {}
    set falls {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index*$half}]
        set high $duty
        if {[dict exists $odd $index]} { set high [dict get $odd $index] }
        lappend falls [expr {$start + $high/100.0*$half}]
        lappend rises [expr {$start + $half}]
    }
    return [list $rises $falls]
}

test settle-good {a doubled 50 % wave has no bad cycle after its start} -body {
    lassign [doubled_edges 64] rises falls
    measure::last_bad_cycle $rises $falls 0.0 [expr {32*$period}] $period
} -result 0.0

test settle-last-of-two {the later of two bad cycles is returned, whichever is worse} -body {
    lassign [doubled_edges 64 50.0 {5 40.0 20 47.5}] rises early_worse
    lassign [doubled_edges 64 50.0 {5 47.5 20 40.0}] rises late_worse
    set stop [expr {32*$period}]
    list [format %.4f [expr {[measure::last_bad_cycle $rises $early_worse 0.0 $stop $period]/$period}]] \
         [format %.4f [expr {[measure::last_bad_cycle $rises $late_worse 0.0 $stop $period]/$period}]]
} -result {10.5000 10.5000}

test settle-high-duty {a cycle above the window is bad too} -body {
    lassign [doubled_edges 64 50.0 {30 52.5}] rises falls
    format %.4f [expr {[measure::last_bad_cycle $rises $falls 0.0 [expr {32*$period}] $period]/$period}]
} -result 15.5000

test settle-undoubled {a 16 MHz square is bad to its last edge} -body {
    set rises {}
    set falls {}
    for {set index 1} {$index <= 32} {incr index} {
        lappend falls [expr {($index - 0.5)*$period}]
        lappend rises [expr {$index*$period}]
    }
    format %.4f [expr {[measure::last_bad_cycle $rises $falls 0.0 [expr {32*$period}] $period]/$period}]
} -result 32.0000

test settle-stopped {a wave that stops before the run's end is bad to the end} -body {
    lassign [doubled_edges 40] rises falls
    set stop [expr {32*$period}]
    expr {[measure::last_bad_cycle $rises $falls 0.0 $stop $period] == $stop}
} -result 1

test doubled-good {a doubled wave is doubled} -body {
    lassign [doubled_edges 64] rises falls
    measure::doubled $rises [expr {16*$period}] [expr {32*$period}] $period
} -result 1

test doubled-undoubled {a 16 MHz square and a doubled wave with one edge removed are not} -body {
    set square {}
    for {set index 1} {$index <= 32} {incr index} { lappend square [expr {$index*$period}] }
    lassign [doubled_edges 64] rises falls
    set gapped [lreplace $rises 40 40]
    list [measure::doubled $square [expr {16*$period}] [expr {32*$period}] $period] \
         [measure::doubled $gapped [expr {16*$period}] [expr {32*$period}] $period]
} -result {0 0}

test doubled-stopped {a doubled wave that stops early is not doubled to the end} -body {
    lassign [doubled_edges 58] rises falls
    measure::doubled $rises [expr {16*$period}] [expr {32*$period}] $period
} -result 0

file delete -force $scratch
cleanupTests
