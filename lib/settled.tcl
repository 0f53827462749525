# ==============================================================================
# settled.tcl    doubler transient from its own settled state
# ==============================================================================
package provide settled 1.0
package require bench
package require measure

namespace eval ::settled {
    variable lead_cycles 8
}

# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------
# Every slow node starts at its periodic value: the level that its mean
# settles to, plus the shape that it has at that phase in a short pass. The
# levels are known without a long run. A coupled node's mean is its bias,
# taken from the operating point of this same sample, the integrator's mean
# is the mean of sq, and clk_in's mean is the sine's offset. Two passes of
# four periods are run, the first from the levels alone, and only shapes are
# taken from them, which settle within a period or two.
#
# Each entry is {node kind argument}: kind "bias" takes the operating point
# of the argument node, "source" the mean of the argument node over the
# pass, "fixed" the argument itself, and "shape" the node's own value at the
# phase, with no level.
namespace eval ::settled {
    variable starts {
        {clk_in              fixed  0.6}
        {xtop.xsquare.gate   bias   xtop.bias_sq}
        {xtop.xdelay.tri     source xtop.sq}
        {xtop.xdelay.gate    bias   xtop.bias_dl}
        {xtop.amp_out        shape  {}}
        {xtop.xdelay.amp     shape  {}}
    }

    # Inner nodes of the rppd strings, which the operating point leaves on a
    # straight line several millivolts from their periodic values.
    for {set index 1} {$index < 8} {incr index} {
        lappend starts [list xtop.xdelay.ri$index source xtop.sq]
        lappend starts [list xtop.xdelay.rb$index bias   xtop.bias_dl]
    }
}

proc ::settled::control {stop save {step 0.3n}} {
    variable starts
    set period $::bench::period
    set from   [expr {2*$period}]
    set to     [expr {3*$period}]
    set pass   [expr {4*$period}]

    set params {}
    set ics {}
    set saves {}
    set ops {}
    set first {}
    set measures {}
    set index 0
    foreach entry $starts {
        lassign $entry node kind argument
        lappend params start$index=0.6
        lappend ics "v($node)={start$index}"
        lappend saves "v($node)"
        lappend measures "meas tran now$index find v($node) at=$to"

        # Means are integrals over one whole period, because meas avg with
        # from= drops the part-step after from and reads about 1 mV high.
        switch -- $kind {
            bias {
                lappend ops "set level$index = \"\$&v($argument)\""
                lappend first "alterparam start$index = \$level$index"
                lappend measures "meas tran area$index integ v($node) from=$from to=$to"
                lappend measures "let value$index = \$level$index + now$index - area$index/$period"
            }
            source {
                lappend saves "v($argument)"
                lappend first "let half = v(vdd)/2" "alterparam start$index = \$&half"
                lappend measures "meas tran area$index  integ v($node)     from=$from to=$to"
                lappend measures "meas tran level$index integ v($argument) from=$from to=$to"
                lappend measures "let value$index = (level$index - area$index)/$period + now$index"
            }
            fixed {
                lappend first "alterparam start$index = $argument"
                lappend measures "meas tran area$index integ v($node) from=$from to=$to"
                lappend measures "let value$index = $argument + now$index - area$index/$period"
            }
            shape {
                lappend first "alterparam start$index = \$&v($node)"
                lappend measures "let value$index = now$index"
            }
            default {
                error "settled: unknown start kind $kind for $node"
            }
        }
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
    foreach number {1 2} {
        lappend passes "tran 0.1n $pass 0 $step" {*}$measures
    }

    return [string map [list @PARAMS@ [join $params] @ICS@ [join $ics] @OPS@ [join $ops \n] \
        @FIRST@ [join $first \n] @SAVES@ [join [lsort -unique $saves]] @PASSES@ [join $passes \n] \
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
