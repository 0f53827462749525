# ==============================================================================
# startup.tcl    settling of the doubler after a supply ramp
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bench
package require measure

set ramp   1e-6
set stop   6.5e-6
set period $::bench::period

lassign [::bench::start startup.tcl] corner code
set vdd    [dict get $corner vdd]

# ------------------------------------------------------------------------------
# Supply ramp from zero, crystal already running
# ------------------------------------------------------------------------------
# The servo's bias, release and correction and qd are kept for a failed start.
set probes {xtop.xservo.vbp xtop.xservo.vcn xtop.xservo.rdy xtop.xservo.act
            xtop.xservo.hold xtop.bias_dl xtop.trip_dl xtop.qd}

proc startup_deck {corner code ramp stop probes step} {
    return [::bench::ramp_deck $corner $code "doubler start-up" \
        "Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)" $ramp $stop $step $probes]
}
::bench::run_stepped $corner startup [list startup_deck $corner $code $ramp $stop $probes]

# ------------------------------------------------------------------------------
# Last bad output cycle
# ------------------------------------------------------------------------------
# A cycle is bad when its period is off T/2 by more than 10 % or its duty
# is outside 48 to 52 %. A run that ends without edges counts as bad to its end.
set wave  [::measure::read_wave [file join [dict get $corner dir] clk_out.txt]]
set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$vdd/2}]]
set rises [dict get $edges rise]
set falls [dict get $edges fall]

set last_bad $ramp
set previous $ramp
foreach rise $rises {
    if {$rise <= $ramp} continue
    set high ""
    foreach fall $falls {
        if {$fall > $previous} { set high $fall; break }
    }
    set cycle [expr {$rise - $previous}]
    set bad [expr {abs($cycle - $period/2) > 0.1*$period/2}]
    if {$high eq "" || $high >= $rise} {
        set bad 1
    } elseif {!$bad} {
        set duty [expr {100.0*($high - $previous)/$cycle}]
        set bad [expr {$duty < 48.0 || $duty > 52.0}]
    }
    if {$bad} { set last_bad $rise }
    set previous $rise
}
if {$stop - $previous > 0.6*$period} {
    set last_bad $stop
}

# ------------------------------------------------------------------------------
# Doubled at the end
# ------------------------------------------------------------------------------
# The last microsecond must hold two rising edges an input period, each
# period within T/2 +- 10 %, so a start that never doubles cannot read as a
# slow one.
set tail_from [expr {$stop - 1e-6}]
set tail_rises {}
foreach rise $rises {
    if {$rise >= $tail_from} { lappend tail_rises $rise }
}
set doubled [expr {[llength $tail_rises] >= 2*int(1e-6/$period) - 1}]
foreach rise [lrange $tail_rises 0 end-1] next [lrange $tail_rises 1 end] {
    if {abs($next - $rise - $period/2) > 0.1*$period/2} { set doubled 0 }
}
if {[llength $tail_rises] && $stop - [lindex $tail_rises end] > 0.6*$period} {
    set doubled 0
}

::bench::report settle_us [expr {($last_bad - $ramp)*1e6}]
::bench::report doubled_end $doubled %d
