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
set probes {xtop.xservo.vbp xtop.xservo.vcn xtop.act_dl xtop.xdelay.gate
            xtop.xservo.hold xtop.bias_dl xtop.trip_dl xtop.qd}

proc startup_deck {corner code ramp stop probes step} {
    return [::bench::ramp_deck $corner $code "doubler start-up" \
        "Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)" $ramp $stop $step $probes]
}
::bench::run_stepped $corner startup [list startup_deck $corner $code $ramp $stop $probes]

# ------------------------------------------------------------------------------
# Last bad output cycle
# ------------------------------------------------------------------------------
# A run that ends without edges counts as bad to its end.
set wave  [::measure::read_wave [file join [dict get $corner dir] clk_out.txt]]
set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$vdd/2}]]
set rises [dict get $edges rise]
set last_bad [::measure::last_bad_cycle $rises [dict get $edges fall] $ramp $stop $period]

# ------------------------------------------------------------------------------
# Doubled at the end
# ------------------------------------------------------------------------------
# The last microsecond must hold two rising edges an input period, each
# period within T/2 +- 10 %, so a start that never doubles cannot read as a
# slow one.
set doubled [::measure::doubled $rises [expr {$stop - 1e-6}] $stop $period]

::bench::report settle_us [expr {($last_bad - $ramp)*1e6}]
::bench::report doubled_end $doubled %d
