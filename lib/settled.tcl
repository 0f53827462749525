# ==============================================================================
# settled.tcl    doubler transient from its own settled state
# ==============================================================================
package provide settled 1.0
package require bench
package require measure

namespace eval ::settled {
    # A residual alternation decays with about 2 us after the start, so the
    # window opens 4 us in to stay within the 0.2-point settling check.
    variable lead_cycles 64
}

# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------
# The sine starts at its mean level. Each AC-coupled amplifier input starts at
# its own replica's bias, from the operating point of this same sample, plus
# the value that its waveform has at that phase in a short pass. The
# integrator starts at the mean of sq plus the triangle's value at that phase.
# Two passes of four periods are run, the first from the biases alone. Only
# shapes are taken from them, which settle within a period or two, and the
# means come from the biases and from sq.
namespace eval ::settled {
    variable coupled {
        {xtop.xsquare.gate xtop.bias_sq}
        {xtop.xdelay.gate  xtop.bias_dl}
    }
    variable integrator {xtop.xdelay.tri xtop.sq}

    # Amplifier outputs start where the first passes had them, so that the
    # charge on each amplifier's gate-drain capacitance is right too.
    variable outputs {xtop.amp_out xtop.xdelay.amp}
}

proc ::settled::control {stop save {step 0.3n}} {
    variable coupled
    variable integrator
    variable outputs
    set period $::bench::period
    set from   [expr {2*$period}]
    set to     [expr {4*$period}]
    set at     [expr {3*$period}]
    set pass1  [expr {4*$period}]

    set params {}
    set ics {}
    set saves {}
    set ops {}
    set first {}
    set measures {}
    set index 0
    foreach node [concat [list [lindex $integrator 0]] [lsearch -all -inline -index 0 -subindices $coupled *]] {
        lappend params start$index=0.6
        lappend ics "v($node)={start$index}"
        lappend saves "v($node)"
        incr index
    }
    lassign $integrator tri source
    lappend saves "v($source)"
    lappend first "let half = v(vdd)/2" "alterparam start0 = \$&half"
    lappend measures "meas tran mean0   avg  v($tri)    from=$from to=$to"
    lappend measures "meas tran now0    find v($tri)    at=$at"
    lappend measures "meas tran level0  avg  v($source) from=$from to=$to"
    lappend measures "let value0 = level0 + now0 - mean0"
    set index 1
    foreach pair $coupled {
        lassign $pair node bias
        lappend ops "set bias$index = \"\$&v($bias)\""
        lappend first "alterparam start$index = \$bias$index"
        lappend measures "meas tran mean$index avg  v($node) from=$from to=$to"
        lappend measures "meas tran now$index  find v($node) at=$at"
        lappend measures "let value$index = \$bias$index + now$index - mean$index"
        incr index
    }
    foreach node $outputs {
        lappend params start$index=0.6
        lappend ics "v($node)={start$index}"
        lappend saves "v($node)"
        lappend first "alterparam start$index = \$&v($node)"
        lappend measures "meas tran now$index find v($node) at=$at"
        lappend measures "let value$index = now$index"
        incr index
    }
    for {set i 0} {$i < $index} {incr i} {
        lappend measures "echo \"start_$i = \$&value$i\""
        lappend measures "alterparam start$i = \$&value$i"
    }
    lappend measures reset

    # Two short passes: the first settles the squarer, whose duty sets the
    # integrator's mean, and the second takes the shapes from it.
    set passes {}
    foreach pass {1 2} {
        lappend passes "tran 0.1n $pass1 0 $step" {*}$measures
    }

    return [string map [list @PARAMS@ [join $params] @ICS@ [join $ics] @OPS@ [join $ops \n] \
        @FIRST@ [join $first \n] @SAVES@ [join $saves] @PASSES@ [join $passes \n] \
        @STOP@ $stop @STEP@ $step @SAVE@ $save] {
.param @PARAMS@
.ic @ICS@
Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)
Rsine sine clk_in 1k

.control
op
@OPS@
@FIRST@
reset

save @SAVES@
@PASSES@

* The 0.1 ns print step alone would also cap the time step at 0.1 ns.
save @SAVE@
tran 0.1n @STOP@ 0 @STEP@
}]
}

# ------------------------------------------------------------------------------
# Whole doubler at the corner's code
# ------------------------------------------------------------------------------
# Returns the measured figures; the window is the last `cycles` input periods.
proc ::settled::run {corner code amplitude cycles name} {
    variable lead_cycles
    set period $::bench::period
    set start  [expr {$lead_cycles*$period}]
    set stop   [expr {($lead_cycles + $cycles + 2)*$period}]
    set to     [expr {$start + $cycles*$period}]

    set measure [string map [list @START@ $start @TO@ $to] {
wrdata clk_out.txt v(clk_out)
let idd = -i(vdd)
meas tran iavg avg idd from=@START@ to=@TO@
echo "supply_current = $&iavg"
.endc
}]

    set output [::bench::run_stepped $corner $name [list apply {{corner code amplitude stop measure step} {
        set body [::bench::code_sources $code]
        append body \n [::settled::control $stop "v(clk_out) i(vdd)" $step] $measure
        return [::bench::top_deck $corner "doubler at one code" $amplitude $body]
    }} $corner $code $amplitude $stop $measure]]
    set values [::bench::echoed $output {supply_current start_0}]

    set wave [::measure::read_wave [file join [dict get $corner dir] clk_out.txt]]
    set vdd [dict get $corner vdd]

    # The window opens a quarter period before an output rising edge, so no
    # edge sits on the boundary between two input periods.
    set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$vdd/2}]]
    set first ""
    foreach rise [dict get $edges rise] {
        if {$rise > $start} { set first $rise; break }
    }
    if {$first eq ""} {
        error "settled: clk_out has no rising edge after [format %.3g $start] s"
    }
    set start [expr {$first - $period/4}]
    set figures [::measure::clock_figures $wave $period $vdd $start $cycles]
    dict set figures power_uw [expr {[dict get $values supply_current]*$vdd*1e6}]
    return $figures
}
