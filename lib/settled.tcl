# ==============================================================================
# settled.tcl    doubler transient from its own settled state
# ==============================================================================
package provide settled 1.0
package require bench
package require measure

namespace eval ::settled {
    variable lead_cycles 32
}

# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------
# Every slow node starts at its periodic value: the level that its mean
# settles to, plus the shape that it has at that phase in a short pass. The
# levels are known without a long run. A coupled node's mean is its bias,
# taken from the operating point of this same sample, the integrator's mean
# is the mean of sq, clk_in's mean is the sine's offset, and each sense
# filter's mean is half the mean of the clock that feeds its divider.
#
# The servo's correction is the one level that depends on the sample, so it
# is found in the passes themselves. The duty of qd, as the servo sees it
# against its complement, is measured after two passes, and the correction
# that puts it at 50 % follows from the swing of the triangle at the
# amplifier's gate, since moving the bias by the whole swing moves the duty
# by 100 %. A fourth pass repeats the step, and the main run starts from it.
# The servo's capacitor is reset to its level and correction at every pass,
# so the servo cannot wind it up in between. What the servo's own offset
# leaves settles within the lead before the window, which is 2 us because
# the servo settles that slowly at slow_cold.
#
# Each entry is {node kind argument}:
#   fixed    the argument, a level in volts
#   bias     the operating point of the argument node
#   servo    the operating point of the argument node plus the correction
#   held     the same, with no shape, for the servo's integrating capacitor
#   source   the mean over the pass of the argument node, times its scale
#   shape    no level, the node's own value at the phase; the first pass
#            starts it at the supply plus the argument, or at its operating
#            point where the argument is empty
namespace eval ::settled {
    variable starts {
        {clk_in              fixed  0.6}
        {xtop.xsquare.gate   bias   xtop.bias_sq}
        {xtop.xdelay.tri     source {xtop.sq 1}}
        {xtop.xdelay.gate    servo  xtop.trip_dl}
        {xtop.bias_dl        servo  xtop.trip_dl}
        {xtop.xservo.hold    held   xtop.trip_dl}
        {xtop.xservo.divp    source {xtop.qd 0.5}}
        {xtop.xservo.rfp1    source {xtop.qd 0.5}}
        {xtop.xservo.rfp2    source {xtop.qd 0.5}}
        {xtop.xservo.sensp   source {xtop.qd 0.5}}
        {xtop.xservo.divn    source {xtop.xservo.inb 0.5}}
        {xtop.xservo.rfn1    source {xtop.xservo.inb 0.5}}
        {xtop.xservo.rfn2    source {xtop.xservo.inb 0.5}}
        {xtop.xservo.sensn   source {xtop.xservo.inb 0.5}}
        {xtop.xservo.active  shape  -0.15}
        {xtop.amp_out        shape  {}}
        {xtop.xdelay.amp     shape  {}}
    }

    # Inner nodes of the rppd strings, which the operating point leaves on a
    # straight line several millivolts from their periodic values.
    for {set index 1} {$index < 8} {incr index} {
        lappend starts [list xtop.xdelay.ri$index source {xtop.sq 1}]
        lappend starts [list xtop.xdelay.rb$index servo  xtop.trip_dl]
        lappend starts [list xtop.xservo.rz$index servo  xtop.trip_dl]
    }

    # Clamp on the start's correction
    variable correction_limit 0.08

    # Set for a second try without the amplifier outputs' starts
    variable free_outputs 0
}

proc ::settled::control {stop save {step 0.3n}} {
    variable starts
    variable correction_limit
    variable free_outputs
    set period $::bench::period
    set from   [expr {2*$period}]
    set to     [expr {3*$period}]

    set params {}
    set ics {}
    set saves {}
    set ops {}
    set first {}
    set measures {}
    set values {}
    set index 0
    foreach entry $starts {
        lassign $entry node kind argument
        if {$free_outputs && $kind eq "shape" && $argument eq ""} continue
        lappend params start$index=0.6
        lappend ics "v($node)={start$index}"
        lappend saves "v($node)"
        lappend measures "meas tran now$index find v($node) at=$to"

        # Means are integrals over one whole period, because meas avg with
        # from= drops the part-step after from and reads about 1 mV high.
        switch -- $kind {
            fixed {
                lappend first "alterparam start$index = $argument"
                lappend measures "meas tran area$index integ v($node) from=$from to=$to"
                lappend values "let value$index = $argument + now$index - area$index/$period"
            }
            bias {
                lappend ops "set level$index = \"\$&v($argument)\""
                lappend first "alterparam start$index = \$level$index"
                lappend measures "meas tran area$index integ v($node) from=$from to=$to"
                lappend values "let value$index = \$level$index + now$index - area$index/$period"
            }
            servo {
                lappend ops "set level$index = \"\$&v($argument)\""
                lappend first "alterparam start$index = \$level$index"
                lappend measures "meas tran area$index integ v($node) from=$from to=$to"
                lappend values "let value$index = \$level$index + \$correction + now$index - area$index/$period"
            }
            held {
                lappend ops "set level$index = \"\$&v($argument)\""
                lappend first "alterparam start$index = \$level$index"
                lappend values "let value$index = \$level$index + \$correction"
            }
            source {
                lassign $argument source scale
                lappend saves "v($source)"
                lappend first "let first$index = $scale*v(vdd)/2" "alterparam start$index = \$&first$index"
                lappend measures "meas tran area$index  integ v($node)   from=$from to=$to"
                lappend measures "meas tran level$index integ v($source) from=$from to=$to"
                lappend values "let value$index = ($scale*level$index - area$index)/$period + now$index"
            }
            shape {
                if {$argument eq ""} {
                    lappend first "alterparam start$index = \$&v($node)"
                } else {
                    lappend first "let first$index = v(vdd) + $argument" "alterparam start$index = \$&first$index"
                }
                lappend values "let value$index = now$index"
            }
            default {
                error "settled: unknown start kind $kind for $node"
            }
        }
        incr index
    }
    set count $index
    lappend saves "v(xtop.qd)" "v(xtop.xservo.inb)"
    lappend measures "meas tran true_area integ v(xtop.qd) from=$from to=$to" \
        "meas tran complement_area integ v(xtop.xservo.inb) from=$from to=$to" \
        "let duty_error = (true_area - complement_area)/(2*$period*\$supply)" \
        "meas tran gate_high max v(xtop.xdelay.gate) from=$from to=$to" \
        "meas tran gate_low  min v(xtop.xdelay.gate) from=$from to=$to"

    # Correction for the next pass, then every start from this one
    set restart $values
    for {set i 0} {$i < $count} {incr i} {
        lappend restart "alterparam start$i = \$&value$i"
    }
    lappend restart reset

    set pass [expr {3*$period}]
    set run "tran 0.1n $pass 0 $step"
    # Two passes settle the shapes, and two more each take a Newton step on
    # the correction from the duty of qd.
    set newton [list \
        "let guess = \$correction - duty_error*(gate_high - gate_low)" \
        "if guess > $correction_limit" "  let guess = $correction_limit" "end" \
        "if guess < -$correction_limit" "  let guess = -$correction_limit" "end" \
        "set correction = \"\$&guess\""]
    set passes [list $run {*}$measures {*}$restart]
    lappend passes $run {*}$measures {*}$restart
    lappend passes $run {*}$measures {*}$newton {*}$restart
    lappend passes $run {*}$measures {*}$newton \
        "set start_error = \"\$&duty_error\"" \
        {*}$restart

    return [string map [list @PARAMS@ [join $params] @ICS@ [join $ics] @OPS@ [join $ops \n] \
        @FIRST@ [join $first \n] @SAVES@ [join [lsort -unique $saves]] @PASSES@ [join $passes \n] \
        @STOP@ $stop @STEP@ $step @SAVE@ $save] {
.param @PARAMS@
.ic @ICS@
Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)
Rsine sine clk_in 1k

.control
op
set supply = "$&v(vdd)"
set correction = 0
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
echo "start_correction = $correction"
echo "start_duty_error = $start_error"
.endc
}]

    # Some mismatch samples stop at the operating point with a too-small time
    # step at the squarer's amplifier output, whose start conflicts with its
    # input's. Those are run again with the amplifier outputs left free.
    set make_deck [list apply {{corner code amplitude stop measure step} {
        set body [::bench::code_sources $code]
        append body \n [::settled::control $stop "v(clk_out) i(vdd)" $step] $measure
        return [::bench::top_deck $corner "doubler at one code" $amplitude $body]
    }} $corner $code $amplitude $stop $measure]
    variable free_outputs
    set free_outputs 0
    if {[catch {::bench::run_stepped $corner $name $make_deck} output]} {
        if {![string match "*Timestep too small*" $output]} {
            error $output
        }
        puts stderr "settled: $name stopped on a too-small time step, trying again with free amplifier outputs"
        set free_outputs 1
        set status [catch {::bench::run_stepped $corner $name $make_deck} output]
        set free_outputs 0
        if {$status} {
            error $output
        }
    }
    set values [::bench::echoed $output {supply_current start_correction start_duty_error}]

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
