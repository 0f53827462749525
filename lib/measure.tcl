# ==============================================================================
# measure.tcl    edges, duty and spurs of the doubled clock
# ==============================================================================

package require Tcl 8.6
package provide measure 1.0

namespace eval ::measure {
    namespace export read_wave edges clock_figures worst_error last_bad_cycle doubled main

    # Decimal numbers only, because Tcl reads a bare 010 as octal
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    variable points_per_period 256
    variable period_tolerance  0.10
    variable settle_periods    8
    variable settle_limit_pts  0.2
    variable min_periods       16
    variable floor_dbc         -200.0
}

proc ::measure::fail {code message} {
    throw [list MEASURE $code] $message
}

proc ::measure::is_number {text} {
    variable number
    return [regexp "^$number\$" $text]
}

# ------------------------------------------------------------------------------
# Wave input
# ------------------------------------------------------------------------------

# Reads ngspice wrdata output with one vector. Blank lines and lines whose
# first non-blank character is # are skipped.
proc ::measure::read_wave {path} {
    variable number

    if {[catch {open $path r} channel]} {
        fail INPUT "cannot read wave file $path: $channel"
    }
    try {
        set text [read $channel]
    } on error {message} {
        fail INPUT "cannot read wave file $path: $message"
    } finally {
        close $channel
    }

    set pattern "^\\s*($number)\\s+($number)\\s*\$"
    set times  {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![regexp $pattern $line -> time_text value_text]} {
            fail INPUT "$path line $line_number: expected two numbers, got \"$trimmed\""
        }
        set time  [scan $time_text %g]
        set value [scan $value_text %g]
        if {abs($time) == Inf || abs($value) == Inf} {
            fail INPUT "$path line $line_number: number out of range"
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            fail INPUT "$path line $line_number: time $time_text does not increase"
        }
        lappend times $time
        lappend values $value
    }

    if {[llength $times] == 0} {
        fail INPUT "$path holds no data row"
    }
    return [dict create t $times v $values]
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Samples exactly at the level take no side, so a wave that only touches the
# level gives no edge and rising and falling edges always alternate.
proc ::measure::edges {t v level} {
    set rise {}
    set fall {}
    set side 0
    set last -1
    set count [llength $t]

    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $v $index]
        if {$value > $level} {
            set now 1
        } elseif {$value < $level} {
            set now -1
        } else {
            continue
        }

        if {$side != 0 && $now != $side} {
            # Interpolate from the last sample on the old side to the next one
            set next [expr {$last + 1}]
            set t0 [lindex $t $last]
            set v0 [lindex $v $last]
            set t1 [lindex $t $next]
            set v1 [lindex $v $next]
            set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$now > 0} {
                lappend rise $crossing
            } else {
                lappend fall $crossing
            }
        }
        set side $now
        set last $index
    }
    return [dict create rise $rise fall $fall]
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# Average of the linearly interpolated wave over each of count cells from
# start. Point samples would move an edge faster than a cell to the middle of
# its cell, up to 122 ps at 16 MHz, and read a -30 dBc f0 line 1.4 dB high, so
# each cell is integrated exactly instead. Aliasing then sets a floor near
# -70 dBc of the 2f0 line.
proc ::measure::resample {t v start step count} {
    set last [expr {[llength $t] - 1}]
    set index 0
    while {$index < $last - 1 && [lindex $t $index+1] <= $start} {
        incr index
    }
    set left_value [interpolate $t $v $index $start]

    set samples {}
    for {set cell 0} {$cell < $count} {incr cell} {
        set left  [expr {$start + $cell * $step}]
        set right [expr {$start + ($cell + 1) * $step}]
        set area 0.0
        while {$index < $last - 1 && [lindex $t $index+1] < $right} {
            incr index
            set time  [lindex $t $index]
            set value [lindex $v $index]
            set area [expr {$area + ($time - $left) * ($left_value + $value) / 2.0}]
            set left $time
            set left_value $value
        }
        set right_value [interpolate $t $v $index $right]
        set area [expr {$area + ($right - $left) * ($left_value + $right_value) / 2.0}]
        lappend samples [expr {$area / $step}]
        set left_value $right_value
    }
    return $samples
}

proc ::measure::interpolate {t v index time} {
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set v0 [lindex $v $index]
    set v1 [lindex $v $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Iterative radix-2 FFT of a real sequence whose length is a power of two.
# Returns the real and imaginary parts.
proc ::measure::fft {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]

    # Bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [lindex $samples $index]
    }
    set im [lrepeat $count 0.0]

    # Twiddle factors
    set half [expr {$count / 2}]
    set cosines {}
    set sines   {}
    for {set index 0} {$index < $half} {incr index} {
        set angle [expr {-2.0 * $pi * $index / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines   [expr {sin($angle)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set span   [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set block 0} {$block < $count} {incr block $size} {
            for {set offset 0} {$offset < $span} {incr offset} {
                set top    [expr {$block + $offset}]
                set bottom [expr {$top + $span}]
                set wr [lindex $cosines [expr {$offset * $stride}]]
                set wi [lindex $sines   [expr {$offset * $stride}]]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set xr [expr {$br * $wr - $bi * $wi}]
                set xi [expr {$br * $wi + $bi * $wr}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top    [expr {$ar + $xr}]
                lset im $top    [expr {$ai + $xi}]
                lset re $bottom [expr {$ar - $xr}]
                lset im $bottom [expr {$ai - $xi}]
            }
        }
    }
    return [list $re $im]
}

# Real and imaginary parts of the given bins by direct DFT
proc ::measure::dft_phasors {samples bins} {
    set count [llength $samples]
    if {$count == 0} {
        fail INPUT "no samples to transform"
    }
    set pi [expr {acos(-1.0)}]
    set phasors {}
    foreach bin $bins {
        set re 0.0
        set im 0.0
        set index 0
        foreach sample $samples {
            set angle [expr {-2.0 * $pi * (($bin * $index) % $count) / $count}]
            set re [expr {$re + $sample * cos($angle)}]
            set im [expr {$im + $sample * sin($angle)}]
            incr index
        }
        lappend phasors [list $re $im]
    }
    return $phasors
}

# Magnitudes of the given bins by direct DFT
proc ::measure::dft_bins {samples bins} {
    set magnitudes {}
    foreach phasor [dft_phasors $samples $bins] {
        lappend magnitudes [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $magnitudes
}

proc ::measure::is_power_of_two {count} {
    return [expr {$count > 0 && ($count & ($count - 1)) == 0}]
}

# Magnitudes of lines 1 to 4 times f0 over a window of cycles input periods.
# The FFT needs a power of two, so any other count of periods takes a direct
# DFT at the four bins on the same grid.
proc ::measure::harmonic_lines {t v start period cycles} {
    variable points_per_period
    set count [expr {$cycles * $points_per_period}]
    set step  [expr {double($cycles) * $period / $count}]
    set samples [resample $t $v $start $step $count]
    set bins [list $cycles [expr {2 * $cycles}] [expr {3 * $cycles}] [expr {4 * $cycles}]]

    if {[is_power_of_two $cycles]} {
        lassign [fft $samples] re im
        set magnitudes {}
        foreach bin $bins {
            lappend magnitudes [expr {hypot([lindex $re $bin], [lindex $im $bin])}]
        }
        return $magnitudes
    }
    return [dft_bins $samples $bins]
}

proc ::measure::line_dbc {magnitude reference} {
    variable floor_dbc
    if {$magnitude == 0.0} {
        return $floor_dbc
    }
    return [expr {max($floor_dbc, 20.0 * log10($magnitude / $reference))}]
}

# ------------------------------------------------------------------------------
# Doubled clock figures
# ------------------------------------------------------------------------------

proc ::measure::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::measure::clock_figures {wave period vdd start cycles} {
    variable period_tolerance
    variable settle_periods
    variable settle_limit_pts
    variable min_periods

    foreach {name value} [list period $period vdd $vdd start $start] {
        if {![string is double -strict $value]} {
            fail INPUT "$name \"$value\" is not a number"
        }
    }
    if {$period <= 0 || $vdd <= 0} {
        fail INPUT "period and vdd must be positive"
    }
    if {![string is entier -strict $cycles]} {
        fail WINDOW "the window must be a whole number of input periods, not $cycles"
    }
    if {$cycles < $min_periods} {
        fail WINDOW "a window of $cycles input periods cannot be checked for settling (at least $min_periods needed)"
    }

    # The data may stop a rounding error short of the window end, as the last
    # time point of an ngspice run can
    set t [dict get $wave t]
    set v [dict get $wave v]
    set end   [expr {$start + $cycles * $period}]
    set slack [expr {1e-6 * $period}]
    if {[lindex $t 0] > $start + $slack || [lindex $t end] < $end - $slack} {
        fail WINDOW "data from [lindex $t 0] to [lindex $t end] s does not cover the window from $start to $end s"
    }

    # Cycles that start in the window
    set found [edges $t $v [expr {$vdd / 2.0}]]
    set rises {}
    set next_rise {}
    foreach rise [dict get $found rise] {
        if {$rise >= $end} {
            set next_rise $rise
            break
        }
        if {$rise >= $start} {
            lappend rises $rise
        }
    }
    set cycles_out [llength $rises]

    # Two rising edges in every input period
    for {set index 0} {$index < $cycles} {incr index} {
        set low  [expr {$start + $index * $period}]
        set high [expr {$start + ($index + 1) * $period}]
        set held 0
        foreach rise $rises {
            if {$rise >= $low && $rise < $high} {
                incr held
            }
        }
        if {$held != 2} {
            fail NOT_DOUBLED "input period $index of the window holds $held rising edges, not 2"
        }
    }

    # The last cycle closes on the first rising edge after the window. When
    # the data ends before that edge, the cycle is incomplete and dropped.
    set closes [lrange $rises 1 end]
    if {$next_rise ne ""} {
        lappend closes $next_rise
    }

    # Every output period within T/2 +/- 10 %
    set nominal [expr {$period / 2.0}]
    set index 0
    foreach rise $rises close $closes {
        if {$close eq ""} {
            break
        }
        set length [expr {$close - $rise}]
        if {abs($length - $nominal) > $period_tolerance * $nominal} {
            fail NOT_DOUBLED [format "output period %d of the window is %.4g s, outside %.4g s +/- %g %%" \
                $index $length $nominal [expr {100 * $period_tolerance}]]
        }
        incr index
    }

    # Duty per cycle
    set falls [dict get $found fall]
    set fall_index 0
    set duties {}
    foreach rise $rises close $closes {
        if {$close eq ""} {
            break
        }
        while {$fall_index < [llength $falls] - 1
                && [lindex $falls $fall_index] <= $rise} {
            incr fall_index
        }
        set fall [lindex $falls $fall_index]
        lappend duties [expr {100.0 * ($fall - $rise) / ($close - $rise)}]
    }

    # Settling, even and odd cycles of the first and last input periods
    set first_limit [expr {$start + $settle_periods * $period}]
    set last_limit  [expr {$end - $settle_periods * $period}]
    set groups [dict create first_0 {} first_1 {} last_0 {} last_1 {}]
    set index 0
    foreach rise $rises duty $duties {
        if {$duty eq ""} {
            break
        }
        set parity [expr {$index % 2}]
        if {$rise < $first_limit} {
            dict lappend groups first_$parity $duty
        }
        if {$rise >= $last_limit} {
            dict lappend groups last_$parity $duty
        }
        incr index
    }
    foreach parity {0 1} label {even odd} {
        set first [mean [dict get $groups first_$parity]]
        set last  [mean [dict get $groups last_$parity]]
        if {abs($last - $first) > $settle_limit_pts} {
            fail NOT_SETTLED [format "mean duty of %s cycles moves from %.3f %% to %.3f %% across the window" \
                $label $first $last]
        }
    }

    # Alternation, even against odd cycles of the whole window. Periods are
    # in points of the nominal output period T/2, like the duty.
    set sums [dict create duty_0 {} duty_1 {} period_0 {} period_1 {}]
    set index 0
    foreach rise $rises close $closes duty $duties {
        if {$duty eq ""} {
            break
        }
        set parity [expr {$index % 2}]
        dict lappend sums duty_$parity $duty
        dict lappend sums period_$parity [expr {100.0 * ($close - $rise) / $nominal}]
        incr index
    }
    set alternation [expr {abs([mean [dict get $sums duty_0]] - [mean [dict get $sums duty_1]])}]
    set period_alternation [expr {abs([mean [dict get $sums period_0]] - [mean [dict get $sums period_1]])}]

    # Lines relative to 2f0
    lassign [harmonic_lines $t $v $start $period $cycles] line1 line2 line3 line4
    if {$line2 == 0.0} {
        fail NOT_DOUBLED "the wave has no 2f0 line"
    }

    return [dict create \
        cycles_out   $cycles_out \
        duties       $duties \
        duty_min     [tcl::mathfunc::min {*}$duties] \
        duty_max     [tcl::mathfunc::max {*}$duties] \
        alternation_pts        $alternation \
        period_alternation_pts $period_alternation \
        spur_f0_dbc  [line_dbc $line1 $line2] \
        spur_3f0_dbc [line_dbc $line3 $line2] \
        spur_4f0_dbc [line_dbc $line4 $line2]]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# End, at its closing rising edge, of the last output cycle after `from`
# that is bad: a period off T/2 by more than 10 %, a duty outside `low` to
# `high` %, or no falling edge inside it. A wave that ends more than 0.6 T after its last rising edge
# is bad to `stop`. `from` itself is returned when every cycle is good.
proc ::measure::last_bad_cycle {rises falls from stop period {low 48.0} {high 52.0}} {
    variable period_tolerance
    set half [expr {$period/2}]
    set last_bad $from
    set previous $from
    foreach rise $rises {
        if {$rise <= $from} continue
        set high_end ""
        foreach fall $falls {
            if {$fall > $previous} { set high_end $fall; break }
        }
        set cycle [expr {$rise - $previous}]
        set bad [expr {abs($cycle - $half) > $period_tolerance*$half}]
        if {$high_end eq "" || $high_end >= $rise} {
            set bad 1
        } elseif {!$bad} {
            set duty [expr {100.0*($high_end - $previous)/$cycle}]
            set bad [expr {$duty < $low || $duty > $high}]
        }
        if {$bad} { set last_bad $rise }
        set previous $rise
    }
    if {$stop - $previous > 1.2*$half} {
        set last_bad $stop
    }
    return $last_bad
}

# 1 when `from` to `to` holds two rising edges an input period, each period
# within T/2 +- 10 %, and no gap of more than 0.6 T at its end.
proc ::measure::doubled {rises from to period} {
    variable period_tolerance
    set half [expr {$period/2}]
    set inside {}
    foreach rise $rises {
        if {$rise >= $from && $rise <= $to} { lappend inside $rise }
    }
    if {[llength $inside] < 2*int(($to - $from)/$period + 1e-9) - 1} {
        return 0
    }
    foreach rise [lrange $inside 0 end-1] next [lrange $inside 1 end] {
        if {abs($next - $rise - $half) > $period_tolerance*$half} { return 0 }
    }
    if {$to - [lindex $inside end] > 1.2*$half} {
        return 0
    }
    return 1
}

# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

proc ::measure::worst_error {values target} {
    if {[llength $values] == 0} {
        fail INPUT "no values to judge"
    }
    set worst [expr {[lindex $values 0] - $target}]
    foreach value [lrange $values 1 end] {
        set error [expr {$value - $target}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Returns the exit status, so that a caller in the same interpreter can use it
proc ::measure::main {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: measure.tcl FILE PERIOD VDD START CYCLES"
        return 1
    }
    lassign $arguments path period vdd start cycles

    try {
        foreach {name value} [list PERIOD $period VDD $vdd START $start] {
            if {![is_number $value]} {
                fail INPUT "$name \"$value\" is not a number"
            }
        }
        if {![regexp {^[0-9]+$} $cycles]} {
            fail INPUT "CYCLES \"$cycles\" is not a whole number"
        }
        set figures [clock_figures [read_wave $path] \
            [scan $period %g] [scan $vdd %g] [scan $start %g] [scan $cycles %d]]
    } on error {message} {
        puts stderr "measure: $message"
        return 1
    }

    # One space each side of =, as the figure lines are parsed
    puts [format "cycles_out = %d"   [dict get $figures cycles_out]]
    puts [format "duty_min_pct = %.4f" [dict get $figures duty_min]]
    puts [format "duty_max_pct = %.4f" [dict get $figures duty_max]]
    puts [format "spur_f0_dbc = %.3f"  [dict get $figures spur_f0_dbc]]
    puts [format "spur_3f0_dbc = %.3f" [dict get $figures spur_3f0_dbc]]
    puts [format "spur_4f0_dbc = %.3f" [dict get $figures spur_4f0_dbc]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::measure::main $::argv]
}
