# ==============================================================================
# settled.tcl    doubler transient from its own settled state
# ==============================================================================
package provide settled 1.0
package require bench
package require measure

namespace eval ::settled {
    variable lead_cycles 16

    # Clamp on the start's correction
    variable correction_limit 0.08

    # Set for a second try without the amplifier outputs' starts
    variable free_outputs 0
}

# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------
# Every slow node starts at its periodic value: the level that its mean
# settles to, plus the shape that it has at that phase. The levels are known
# without a long run. A coupled node's mean is its bias, the integrator's
# mean is the mean of sq, clk_in's mean is the sine's offset, and each sense
# filter's mean is half the mean of the clock that feeds its divider.
#
# The run is made of segments of whole input periods. The first starts from
# the operating point with the listed nodes at their levels. Each later one
# starts from every node's last value in the one before, so no fast node
# restarts and no edge is lost, and only the listed nodes are moved to their
# new levels. A lost edge of qd would kick the sense filters by several
# millivolts and the servo would take microseconds to recover.
#
# The servo's correction is the one level that depends on the sample. Two
# Newton steps on the duty of qd put it at 50 %, using the swing of the
# triangle at the amplifier's gate (moving the bias by the whole swing moves
# the duty by 100 %). Every restart puts the servo's capacitor at its level
# and correction, so the servo cannot wind it up in between. The servo's own
# offset then moves qd a little off 50 %, by up to half a point on a
# mismatch sample, and that settles within the lead of 16 periods before the
# window.
#
# Each entry is {node kind argument}:
#   fixed    the argument, a level in volts
#   bias     the mean of the argument node
#   servo    the mean of the argument node plus the correction
#   held     the same, with no shape, for the servo's integrating capacitor
#   source   the mean of the argument node, times its scale
#   shape    no level, the node's own value at the phase; the first segment
#            starts it at the supply plus the argument, or at its operating
#            point where the argument is empty
#
# The activity detector's release node and its two beat nodes start near vdd,
# as they run. The operating point of a static sq leaves one beat at vss,
# which reads as a missing edge, empties the release node and holds the
# servo for its whole release count of 35 to 50 periods.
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
        {xtop.xservo.beath   shape  0}
        {xtop.xservo.beatl   shape  0}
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
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
# The first segment: listed nodes at their operating-point levels, three
# periods, the last one kept.
proc ::settled::first_segment {{step 0.3n}} {
    variable starts
    variable free_outputs
    set period $::bench::period

    set params {}
    set ics {}
    set ops {}
    set first {}
    set index 0
    foreach entry $starts {
        lassign $entry node kind argument
        if {$free_outputs && $kind eq "shape" && $argument eq ""} continue
        lappend params start$index=0.6
        lappend ics "v($node)={start$index}"
        switch -- $kind {
            fixed {
                lappend first "alterparam start$index = $argument"
            }
            bias - servo - held {
                lappend ops "set level$index = \"\$&v($argument)\""
                lappend first "alterparam start$index = \$level$index"
            }
            source {
                lassign $argument source scale
                lappend first "let first$index = $scale*v(vdd)/2" "alterparam start$index = \$&first$index"
            }
            shape {
                if {$argument eq ""} {
                    lappend first "alterparam start$index = \$&v($node)"
                } else {
                    lappend first "let first$index = v(vdd) + $argument" "alterparam start$index = \$&first$index"
                }
            }
            default {
                error "settled: unknown start kind $kind for $node"
            }
        }
        incr index
    }

    # Storing starts a little before the last period, because the first
    # stored point falls after tstart.
    return [string map [list @PARAMS@ [join $params] @ICS@ [join $ics] @OPS@ [join $ops \n] \
        @FIRST@ [join $first \n] @STOP@ [expr {3*$period}] @FROM@ [expr {2*$period - 2e-9}] \
        @STEP@ $step] {
.param @PARAMS@
.ic @ICS@
Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)
Rsine sine clk_in 1k

.control
op
@OPS@
@FIRST@
reset
save all
tran 0.1n @STOP@ @FROM@ @STEP@
write segment.raw
.endc
}]
}

# A segment from a state that gives every node. The main run saves only what
# it measures; the others keep every node for the next start.
proc ::settled::next_segment {state stop step {save all} {tail ""} \
        {source "Vsine sine 0 sin(0.6 {amplitude/2} {freq} 0 0 0)"}} {
    set ics {}
    dict for {node value} $state {
        lappend ics "+ v($node)=[format %.9g $value]"
    }
    if {$save eq "all"} {
        set tail "write segment.raw\n$tail"
    }
    return [string map [list @ICS@ [join $ics \n] @STOP@ $stop @STEP@ $step @SAVE@ $save \
        @TAIL@ $tail @SOURCE@ $source] {
.ic
@ICS@
@SOURCE@
Rsine sine clk_in 1k

.control
* The 0.1 ns print step alone would also cap the time step at 0.1 ns.
save @SAVE@
tran 0.1n @STOP@ 0 @STEP@
@TAIL@
.endc
}]
}

# ------------------------------------------------------------------------------
# Reading a segment
# ------------------------------------------------------------------------------
# Every node voltage of an ngspice binary rawfile, as time and a dict of
# value lists, and the last value of each node. Nodes inside the kit's
# devices are left to the operating point of the next segment: those of
# compiled models (their names hold #), a capacitor's inner plate (1) and a
# resistor's thermal node (dt). A plate held at its old value would undo a
# new start on its node.
proc ::settled::read_segment {path wanted} {
    if {[catch {open $path rb} channel]} {
        error "settled: cannot read $path: $channel"
    }
    set data [read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "settled: $path is not a binary rawfile"
    }
    set header [split [string range $data 0 [expr {$marker - 1}]] \n]
    set offset [expr {$marker + 8}]

    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s+(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s+(\d+)} $line -> points]} continue
        if {[string match Flags:* $line] && ![string match "*real*" $line]} {
            error "settled: $path holds complex data"
        }
        if {$line eq "Variables:"} { set listing 1; continue }
        if {$listing && [regexp {^\s+\d+\s+(\S+)\s+(\S+)} $line -> name type]} {
            lappend names [list $name $type]
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $points < 2} {
        error "settled: garbled header in $path"
    }
    set size [expr {$offset + $points*8*$count}]
    if {[string length $data] < $size} {
        error "settled: $path ends early"
    }
    if {[string length $data] > $size} {
        error "settled: $path holds more data than its header gives"
    }
    binary scan $data @${offset}q[expr {$points*$count}] values

    set last [lrange $values end-[expr {$count - 1}] end]
    set state [dict create]
    set columns [dict create]
    set index 0
    foreach entry $names value $last {
        lassign $entry name type
        if {[regexp {^v\((.+)\)$} $name -> node] && $type eq "voltage"} {
            if {$node in $wanted} {
                dict set columns $node $index
            }
            if {[string first # $node] < 0 && [lindex [split $node .] end] ni {1 dt}} {
                dict set state $node $value
            }
        }
        incr index
    }
    foreach node $wanted {
        if {![dict exists $columns $node]} {
            error "settled: $path has no node $node"
        }
    }

    set time {}
    for {set point 0} {$point < $points} {incr point} {
        lappend time [lindex $values [expr {$point*$count}]]
    }
    set waves [dict create]
    dict for {node column} $columns {
        set wave {}
        for {set point 0} {$point < $points} {incr point} {
            lappend wave [lindex $values [expr {$point*$count + $column}]]
        }
        dict set waves $node $wave
    }
    return [dict create time $time waves $waves state $state]
}

# Mean, maximum and minimum of a wave over the last period, the mean as an
# integral over exactly that span.
proc ::settled::last_period {time wave} {
    set end  [lindex $time end]
    set from [expr {$end - $::bench::period}]
    if {[lindex $time 0] > $from} {
        error "settled: the segment does not cover its last period"
    }
    set area 0.0
    set high -Inf
    set low  Inf
    set previous_time ""
    foreach t $time v $wave {
        if {$previous_time ne "" && $t > $from} {
            if {$previous_time < $from} {
                set previous_value [expr {$previous_value + ($v - $previous_value)*($from - $previous_time)/($t - $previous_time)}]
                set previous_time $from
            }
            set area [expr {$area + 0.5*($v + $previous_value)*($t - $previous_time)}]
        }
        if {$t >= $from} {
            set high [expr {max($high, $v)}]
            set low  [expr {min($low, $v)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return [list [expr {$area/($end - $from)}] $high $low]
}

# Figures of a segment: each needed node's last value and mean, the duty
# error of qd against its complement and the gate's swing.
proc ::settled::figures {segment supply} {
    set time  [dict get $segment time]
    set waves [dict get $segment waves]
    set means [dict create]
    set nows  [dict create]
    dict for {node wave} $waves {
        lassign [last_period $time $wave] mean high low
        dict set means $node $mean
        dict set nows  $node [lindex $wave end]
        if {$node eq "xtop.xdelay.gate"} {
            set swing [expr {$high - $low}]
        }
    }
    set duty_error [expr {([dict get $means xtop.qd] - [dict get $means xtop.xservo.inb])/(2*$supply)}]
    return [dict create means $means nows $nows swing $swing duty_error $duty_error]
}

# Nodes whose waves a segment must keep
proc ::settled::wanted {} {
    variable starts
    set nodes {xtop.qd xtop.xservo.inb xtop.xdelay.gate}
    foreach entry $starts {
        lassign $entry node kind argument
        lappend nodes $node
        switch -- $kind {
            bias - servo - held { lappend nodes $argument }
            source { lappend nodes [lindex $argument 0] }
        }
    }
    return [lsort -unique $nodes]
}

# Start of the next segment: the last state with each listed node moved to
# its level at the given correction. Sources whose mean the correction moves
# (qd and its complement) take the predicted mean from `sources`.
proc ::settled::restart {segment figures correction {sources {}}} {
    variable starts
    set state [dict get $segment state]
    set means [dict get $figures means]
    set nows  [dict get $figures nows]
    foreach entry $starts {
        lassign $entry node kind argument
        set now  [dict get $nows $node]
        set mean [dict get $means $node]
        switch -- $kind {
            fixed  { set value [expr {$argument + $now - $mean}] }
            bias   { set value [expr {[dict get $means $argument] + $now - $mean}] }
            servo  { set value [expr {[dict get $means $argument] + $correction + $now - $mean}] }
            held   { set value [expr {[dict get $means $argument] + $correction}] }
            source {
                lassign $argument source scale
                set level [dict get $means $source]
                if {[dict exists $sources $source]} {
                    set level [dict get $sources $source]
                }
                set value [expr {$scale*$level + $now - $mean}]
            }
            shape  { set value $now }
        }
        dict set state $node $value
    }
    foreach node {vdd vbuf sine thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2 dly0 dly1 dly2 dly3} {
        dict unset state $node
    }
    return $state
}

proc ::settled::clamp {correction} {
    variable correction_limit
    return [expr {max(-$correction_limit, min($correction_limit, $correction))}]
}

# ------------------------------------------------------------------------------
# Whole doubler at the corner's code
# ------------------------------------------------------------------------------
# Runs one segment deck and reads it back.
proc ::settled::segment {corner code amplitude name body_command} {
    set dir [dict get $corner dir]
    file delete [file join $dir segment.raw]
    set make_deck [list apply {{corner code amplitude body_command step} {
        set body [::bench::code_sources $code]
        append body \n [{*}$body_command $step]
        return [::bench::top_deck $corner "doubler start segment" $amplitude $body]
    }} $corner $code $amplitude $body_command]
    ::bench::run_stepped $corner $name $make_deck
    set segment [read_segment [file join $dir segment.raw] [wanted]]
    return [list $segment [figures $segment [dict get $corner vdd]]]
}

# Predicted means of qd and its complement after a change of the
# correction, from the slope of the duty in volts of mean per volt
proc ::settled::predicted {figures slope change} {
    set means [dict get $figures means]
    return [dict create \
        xtop.qd         [expr {[dict get $means xtop.qd] + $slope*$change}] \
        xtop.xservo.inb [expr {[dict get $means xtop.xservo.inb] - $slope*$change}]]
}

# The start segments. Returns the state that the main run starts from.
proc ::settled::prepare {corner code amplitude name} {
    variable free_outputs
    set period $::bench::period
    set supply [dict get $corner vdd]
    set two    [expr {2*$period}]

    # First segment from the operating point. Some mismatch samples stop
    # there with a too-small time step at the squarer's amplifier output,
    # whose start conflicts with its input's. Those are run again with the
    # amplifier outputs left free.
    set free_outputs 0
    if {[catch {segment $corner $code $amplitude ${name}_first ::settled::first_segment} result]} {
        if {![string match "*Timestep too small*" $result]} {
            error $result
        }
        puts stderr "settled: $name stopped on a too-small time step, trying again with free amplifier outputs"
        set free_outputs 1
        set status [catch {segment $corner $code $amplitude ${name}_first ::settled::first_segment} result]
        set free_outputs 0
        if {$status} {
            error $result
        }
    }
    lassign $result first first_figures

    # Newton steps on the duty of qd. Raising the correction by the whole
    # swing raises the duty by 100 %. The first segment's levels are still
    # far from settled, so the second keeps the correction at zero.
    set segment $first
    set figures $first_figures
    set correction 0.0
    foreach pass {1 2 3 main} {
        set swing [dict get $figures swing]
        set slope [expr {$supply/$swing}]
        set next [clamp [expr {$correction - [dict get $figures duty_error]*$swing}]]
        if {$pass == 1} {
            set next 0.0
        }
        set state [restart $segment $figures $next [predicted $figures $slope [expr {$next - $correction}]]]
        set correction $next
        if {$pass eq "main"} break
        lassign [segment $corner $code $amplitude ${name}_start$pass [list ::settled::next_segment $state $two]] \
            segment figures
    }
    return $state
}

# Returns the measured figures; the window is the last `cycles` input periods.
proc ::settled::run {corner code amplitude cycles name} {
    variable lead_cycles
    set period $::bench::period
    set start  [expr {$lead_cycles*$period}]
    set stop   [expr {($lead_cycles + $cycles + 2)*$period}]
    set to     [expr {$start + $cycles*$period}]
    set dir    [dict get $corner dir]
    set supply [dict get $corner vdd]
    set state  [prepare $corner $code $amplitude $name]

    # Main run
    set measure [string map [list @START@ $start @TO@ $to] {
wrdata clk_out.txt v(clk_out)
let idd = -i(vdd)
meas tran iavg avg idd from=@START@ to=@TO@
echo "supply_current = $&iavg"}]
    set make_main [list apply {{corner code amplitude state stop measure step} {
        set body [::bench::code_sources $code]
        append body \n [::settled::next_segment $state $stop $step "v(clk_out) i(vdd)" $measure]
        return [::bench::top_deck $corner "doubler at one code" $amplitude $body]
    }} $corner $code $amplitude $state $stop $measure]
    set output [::bench::run_stepped $corner $name $make_main]
    set values [::bench::echoed $output supply_current]

    set figures [window [file join $dir clk_out.txt] $supply $start $cycles]
    dict set figures power_uw [expr {[dict get $values supply_current]*$supply*1e6}]
    return $figures
}

# Figures of clk_out over `cycles` input periods from the first rising edge
# after `after`. The window opens a quarter period before that edge, so no
# edge sits on the boundary between two input periods.
proc ::settled::window {path supply after cycles} {
    set period $::bench::period
    set wave [::measure::read_wave $path]
    set edges [::measure::edges [dict get $wave t] [dict get $wave v] [expr {$supply/2}]]
    set first_rise ""
    foreach rise [dict get $edges rise] {
        if {$rise > $after} { set first_rise $rise; break }
    }
    if {$first_rise eq ""} {
        error "settled: clk_out has no rising edge after [format %.3g $after] s"
    }
    set start [expr {$first_rise - $period/4}]
    return [::measure::clock_figures $wave $period $supply $start $cycles]
}
