# ==============================================================================
# amplifier_loop.tcl    loop gain of the duty servo, tones injected at its input
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require bench
package require measure

# ------------------------------------------------------------------------------
# Tones and window
# ------------------------------------------------------------------------------
# Four harmonics of 125 kHz around the crossover, 10 mV each. The window is
# one 125 kHz period, a whole number of 16 MHz periods too, so neither the
# carrier nor the other tones leak into a tone's bin.
set base      125e3
set harmonics {1 2 3 4}
set amplitude 10e-3
set lead      1e-6
set window    [expr {1.0/$base}]
set stop      [expr {$lead + $window}]
set cell      0.5e-9

if {[catch {::bench::corner} corner]} {
    puts stderr "amplifier_loop.tcl: $corner"
    exit 1
}
set vdd [dict get $corner vdd]

# ------------------------------------------------------------------------------
# Delay element, fixed channel and servo, closed, from the settled state
# ------------------------------------------------------------------------------
# The tones sit in series between the fixed channel's output inverter and the
# servo's input, where a low source impedance drives the divider.
proc loop_deck {corner base harmonics amplitude stop step} {
    set tones {}
    foreach harmonic $harmonics {
        lappend tones [format "Vtone%d tone%d tone%d sin(0 %g %g)" \
            $harmonic [expr {$harmonic - 1}] $harmonic $amplitude [expr {$harmonic*$base}]]
    }
    set last [lindex $harmonics end]
    return [string map [list @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @DRIVE@ [::bench::square_drive] @START@ [::bench::servo_start] @TONES@ [join $tones \n] @LAST@ $last @STOP@ $stop @STEP@ $step] {* duty servo loop gain
.include @HEADER@
.include @NETLIST@

.param period=62.5n trip0=0.6

Vdd   vdd 0 {vdd}

@DRIVE@

XDELAY sq quad trip bias_dl act vdd 0 dbl_delay
XLINE  0 ref quad qd 0 0 0 0 vdd 0 dbl_line
Cqd    qd 0 5f

* Tone sources in series, from qd (return) to tone@LAST@ (forward)
Vlink  qd tone0 0
@TONES@
XSERVO tone@LAST@ sq trip bias_dl act vdd 0 dbl_servo

@START@
save v(qd) v(tone@LAST@)
tran 0.1n @STOP@ 0 @STEP@
wrdata return.txt v(qd)
wrdata forward.txt v(tone@LAST@)
.endc
.end
}]
}

if {[catch {::bench::run_stepped $corner amplifier_loop [list loop_deck $corner $base $harmonics $amplitude $stop]} message]} {
    puts stderr "amplifier_loop.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Fourier components at each tone
# ------------------------------------------------------------------------------
# Each wave is integrated over equal cells first, so qd's edges land exactly.
proc tone_phasors {path lead window cell harmonics} {
    set wave [::measure::read_wave $path]
    set count [expr {round($window/$cell)}]
    set samples [::measure::resample [dict get $wave t] [dict get $wave v] $lead $cell $count]
    return [::measure::dft_phasors $samples $harmonics]
}

set dir [dict get $corner dir]
set returned [tone_phasors [file join $dir return.txt]  $lead $window $cell $harmonics]
set forward  [tone_phasors [file join $dir forward.txt] $lead $window $cell $harmonics]

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# The tones reach the true divider only, because the complement inverter
# restores the levels, so the measured ratio T = -return/forward is half the
# loop closed through the complement: T = (L/2)/(1 + L/2), L = 2T/(1 - T).
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]]
}

set points {}
foreach harmonic $harmonics back $returned ahead $forward {
    lassign [complex_divide $back $ahead] re im
    set measured [list [expr {-$re}] [expr {-$im}]]
    lassign $measured mr mi
    set loop [complex_divide [list [expr {2*$mr}] [expr {2*$mi}]] [list [expr {1 - $mr}] [expr {-$mi}]]]
    lassign $loop lr li
    set magnitude [expr {hypot($lr, $li)}]
    set phase [expr {atan2($li, $lr)*180.0/acos(-1.0)}]
    if {$phase > 0} { set phase [expr {$phase - 360.0}] }
    lappend points [list [expr {$harmonic*$base}] $magnitude $phase]
    puts [format "tone %.0f kHz: loop gain %.3f at %.1f deg" [expr {$harmonic*$base/1e3}] $magnitude $phase]
}

# Crossover between the two tones that bracket |L| = 1, in log frequency
set crossover ""
foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
    lassign $low  f1 m1 p1
    lassign $high f2 m2 p2
    if {$m1 >= 1.0 && $m2 < 1.0} {
        set x [expr {log($m1)/(log($m1) - log($m2))}]
        set crossover [expr {exp(log($f1) + $x*(log($f2) - log($f1)))}]
        set phase [expr {$p1 + $x*($p2 - $p1)}]
        break
    }
}
if {$crossover eq ""} {
    puts stderr "amplifier_loop.tcl: |L| does not cross 1 between the tones"
    exit 1
}

::bench::report crossover_khz    [expr {$crossover/1e3}]
::bench::report phase_margin_deg [expr {180.0 + $phase}]
