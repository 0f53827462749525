# ==============================================================================
# input_return.tcl    output while the crystal stops and after it returns
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

set period $::bench::period
set lead   [expr {8*$period}]
set absent [expr {40*$period}]
set after  [expr {88*$period}]

lassign [::bench::start input_return.tcl] corner code
set supply [dict get $corner vdd]
set dir    [dict get $corner dir]

if {[catch {::settled::prepare $corner $code 0.8 input_return} state]} {
    puts stderr "input_return.tcl: $state"
    exit 1
}

# ------------------------------------------------------------------------------
# Sine gated off and on at its rising zero crossings
# ------------------------------------------------------------------------------
# clk_in rests at the sine's mean while the crystal is stopped, and both steps
# fall where the sine itself is at its mean, so only the drive stops. The
# last point holds the gate, which pwl would otherwise extrapolate.
set off_at [expr {$lead}]
set on_at  [expr {$lead + $absent}]
set stop   [expr {$on_at + $after}]
set gate [format "pwl(time, 0, 1, %.6g, 1, %.6g, 0, %.6g, 0, %.6g, 1, 1, 1)" \
    $off_at [expr {$off_at + 1e-10}] $on_at [expr {$on_at + 1e-10}]]
set sine "Bsine sine 0 v = 0.6 + amplitude/2*sin(2*pi*freq*time)*$gate"

set probes {v(xtop.act_dl) v(xtop.xservo.missing) v(xtop.xdelay.gate) v(xtop.xservo.active) v(xtop.xservo.hold) v(xtop.bias_dl) v(xtop.trip_dl) v(xtop.qd)}
set measure "wrdata clk_out.txt v(clk_out)\nwrdata probes.txt [join $probes]"
set make_main [list apply {{corner code state stop sine probes measure step} {
    set body [::bench::code_sources $code]
    append body \n [::settled::next_segment $state $stop $step "v(clk_out) [join $probes]" $measure $sine]
    return [::bench::top_deck $corner "doubler with the input stopped and returned" 0.8 $body]
}} $corner $code $state $stop $sine $probes $measure]
if {[catch {::bench::run_stepped $corner input_return $make_main} output]} {
    puts stderr "input_return.tcl: $output"
    exit 1
}

# ------------------------------------------------------------------------------
# Edges while stopped, settling after the return
# ------------------------------------------------------------------------------
# Edges already on their way through the quadrature path when the sine stops
# are let pass for one input period.
set wave  [::measure::read_wave [file join $dir clk_out.txt]]
if {[lindex [dict get $wave t] end] < $stop - 1e-9} {
    puts stderr "input_return.tcl: the run stopped at [lindex [dict get $wave t] end] s"
    exit 1
}
set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$supply/2}]]
set count 0
foreach time [concat [dict get $edges rise] [dict get $edges fall]] {
    if {$time > $off_at + $period && $time < $on_at} { incr count }
}
set last_bad [::measure::last_bad_cycle [dict get $edges rise] [dict get $edges fall] $on_at $stop $period]
set doubled  [::measure::doubled [dict get $edges rise] [expr {$stop - 1e-6}] $stop $period]

::bench::report edges_absent $count %d
::bench::report return_settle_us [expr {($last_bad - $on_at)*1e6}]
::bench::report doubled_end $doubled %d
