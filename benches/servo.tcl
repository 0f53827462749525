# ==============================================================================
# servo.tcl    residual duty and settling of the duty servo
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bench
package require measure

# ------------------------------------------------------------------------------
# Offset steps
# ------------------------------------------------------------------------------
# Sigma of the amplifier against its replica is 7.5 mV (3 units against 1, the
# kit's mismatch), so each run steps 30 mV in from the settled state, one run
# for each sign.
set sigma    7.5e-3
set step_at  0.1e-6
set stop     3.6e-6
set band_pct 0.3
set cycles   4

# With -residual the bench makes one shorter run with no offset, for the
# model's parameters, and prints qd's level alone. With -recovery the
# correction starts at either clamp, beyond the triangle, with 4 sigma of
# offset on the same side, at 20 MHz, and the bench prints the time until qd
# runs at its period again.
set residual [expr {$argv eq "-residual"}]
set recovery [expr {$argv eq "-recovery"}]
if {!$residual && !$recovery && $argv ne ""} {
    puts stderr "servo.tcl: unknown arguments $argv"
    exit 2
}
set clamp_start 0.0
if {$residual} {
    set stop 1.5e-6
}
if {$recovery} {
    set ::bench::period 50e-9
    set step_at     0.0
    set stop        5.2e-6
    set clamp_start 0.06
}

if {[catch {::bench::corner} corner]} {
    puts stderr "servo.tcl: $corner"
    exit 1
}
set period $::bench::period
set vdd    [dict get $corner vdd]

# ------------------------------------------------------------------------------
# Delay element, fixed channel and servo
# ------------------------------------------------------------------------------
proc servo_deck {corner sigma step_at stop residual clamp_start step} {
    set runs {
save v(qd) i(vserv)
tran 0.1n @STOP@ 0 @STEP@
wrdata qd_plus.txt v(qd)
let iserv = -i(vserv)
meas tran iavg avg iserv from=@AT@ to=@STOP@
echo "servo_current = $&iavg"

alterparam sign = -1
reset
save v(qd)
tran 0.1n @STOP@ 0 @STEP@
wrdata qd_minus.txt v(qd)}
    if {$residual} {
        set runs {
alterparam sign = 0
reset
save v(qd)
tran 0.1n @STOP@ 0 @STEP@
wrdata qd_zero.txt v(qd)}
    }
    set offset [format "pwl(0 0 %g 0 %g {sign*%g})" $step_at [expr {$step_at + 1e-9}] [expr {4*$sigma}]]
    if {$step_at == 0} {
        set offset [format "dc {sign*%g}" [expr {4*$sigma}]]
    }
    return [string map [list @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @AT@ $step_at @OFFSET@ $offset @PERIOD@ $::bench::period \
        @STOP@ $stop @STEP@ $step @DRIVE@ [::bench::square_drive] \
        @START@ [::bench::servo_start "sign*$clamp_start"] \
        @RUNS@ [string map [list @STOP@ $stop @STEP@ $step @AT@ $step_at] $runs]] {* duty servo against offset steps
.include @HEADER@
.include @NETLIST@

.param period=@PERIOD@ trip0=0.6 sign=1

Vdd   vdd   0 {vdd}
Vserv vserv 0 {vdd}

@DRIVE@

XDELAY sq quad trip offset act vdd 0 dbl_delay
Voff   offset bias_dl @OFFSET@
XLINE  0 ref quad qd 0 0 0 0 vdd 0 dbl_line
Cqd    qd 0 5f
XSERVO qd sq trip bias_dl act vserv 0 dbl_servo

@START@
@RUNS@
.endc
.end
}]
}

if {[catch {::bench::run_stepped $corner servo [list servo_deck $corner $sigma $step_at $stop $residual $clamp_start]} output]} {
    puts stderr "servo.tcl: $output"
    exit 1
}
if {$residual} {
    set names qd_zero
} else {
    set names {qd_plus qd_minus}
}
if {!$residual && [catch {::bench::echoed $output {servo_current}} values]} {
    puts stderr "servo.tcl: $values"
    exit 1
}

# ------------------------------------------------------------------------------
# Residual and settling of each run
# ------------------------------------------------------------------------------
# The residual is the mean level of qd over the last whole cycles, as the servo
# itself senses it, so a qd stuck at a rail reads 0 or 100 %. Settling ends
# with the last cycle, rising edge to rising edge, outside the band.
set settle 0.0
foreach name $names {
    set wave [::measure::read_wave [file join [dict get $corner dir] $name.txt]]
    set t [dict get $wave t]
    set v [dict get $wave v]
    set to [expr {$stop - 1e-12}]
    set from [expr {$to - $cycles*$period}]
    if {[lindex $t 0] > $from || [lindex $t end] < $to} {
        puts stderr "servo.tcl: $name.txt does not cover the last $cycles cycles"
        exit 1
    }
    set count [expr {$cycles*256}]
    set samples [::measure::resample $t $v $from [expr {$cycles*$period/$count}] $count]
    ::bench::report qd_duty_pct [expr {100.0*[::measure::mean $samples]/$vdd}]
    if {$residual} continue

    set edges [::measure::edges $t $v [expr {$vdd/2}]]
    set rises [dict get $edges rise]
    set falls [dict get $edges fall]

    # Recovery ends with the last qd cycle off its period by 10 % or with no
    # falling edge; a qd still static at the end is unrecovered to the end.
    if {$recovery} {
        set end [::measure::last_bad_cycle $rises $falls 0.0 $stop [expr {2*$period}] 0.0 100.0]
        set settle [expr {max($settle, $end)}]
        continue
    }
    set last_bad $step_at
    set index 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$rise < $step_at} continue
        while {$index < [llength $falls] && [lindex $falls $index] <= $rise} { incr index }
        set fall [lindex $falls $index]
        set duty [expr {$fall eq "" || $fall >= $next ? 100.0 : 100.0*($fall - $rise)/($next - $rise)}]
        if {abs($duty - 50.0) > $band_pct} {
            set last_bad $next
        }
    }
    # A qd that stops toggling is unsettled to the window's end.
    if {[llength $rises] < 2 || [lindex $rises end] < $stop - 2*$period} {
        set last_bad $stop
    }
    set settle [expr {max($settle, $last_bad - $step_at)}]
}

if {$residual} {
    exit 0
}
if {$recovery} {
    ::bench::report recover_us [expr {$settle*1e6}]
    exit 0
}
::bench::report settle_us [expr {$settle*1e6}]
::bench::report power_uw  [expr {[dict get $values servo_current]*$vdd*1e6}]
