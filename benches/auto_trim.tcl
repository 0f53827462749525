# ==============================================================================
# auto_trim.tcl    whole doubler with the detector choosing dly
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled

set cycles 32

# Search length in input periods, as rtl/dly_trim.sv counts it
set settle 8
set search [expr {5*($settle + 2)}]

lassign [::bench::start auto_trim.tcl] corner code
set dir    [dict get $corner dir]
set supply [dict get $corner vdd]
set period $::bench::period

proc stop {message} {
    puts stderr "auto_trim.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
set binary [file join $dir dly_trim_cosim.vvp]
set sources [list [file join $::bench::root benches dly_trim_cosim.sv] \
                  [file join $::bench::root rtl dly_trim.sv]]
if {[catch {exec iverilog -g2012 -s dly_trim_cosim -o $binary {*}$sources} message]} {
    stop "iverilog: $message"
}

# ------------------------------------------------------------------------------
# Start at the search's first code
# ------------------------------------------------------------------------------
# The controller leaves reset at code 8, so the slow nodes settle there.
dict set code dly 8
if {[catch {::settled::prepare $corner $code 0.8 auto_trim} state]} {
    stop $state
}

# ------------------------------------------------------------------------------
# Main run
# ------------------------------------------------------------------------------
# Reset is released before the second rising edge of sq, and the search ends
# within two periods of its length. d_cosim only sees a level that changes, so
# auto and reset_n each make one edge after time zero.
set stop_time [expr {($search + $cycles + 6)*$period}]
set thresholds [join [lrange [split [::bench::code_sources $code] \n] 0 5] \n]
set body [string map [list @VVP@ $binary @THRESHOLDS@ $thresholds] {@THRESHOLDS@

.model trim_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_pins    dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

Vauto  auto_pin  0 pwl(0 0 1n 0 1.1n {vdd})
Vreset reset_pin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})

Alogic [xtop.sq reset_pin auto_pin higher] [d_clock d_reset d_auto d_higher] to_logic
Atrim  [d_clock d_reset d_auto d_higher] [d_dly0 d_dly1 d_dly2 d_dly3 d_strobe d_clear d_done]
+      trim_logic
Apins  [d_dly0 d_dly1 d_dly2 d_dly3 d_strobe d_clear d_done] [dly0 dly1 dly2 dly3 strobe clear done]
+      to_pins

XDETECT clk_out clear strobe higher vdd 0 dbl_detect}]

set measure "wrdata clk_out.txt v(clk_out)\nwrdata pins.txt v(done) v(dly0) v(dly1) v(dly2) v(dly3)"
set make_main [list apply {{corner body state stop measure step} {
    append body \n [::settled::next_segment $state $stop $step "v(clk_out) v(done) v(dly0) v(dly1) v(dly2) v(dly3)" $measure]
    return [::bench::top_deck $corner "doubler with the duty detector and trim logic" 0.8 $body]
}} $corner $body $state $stop_time $measure]
if {[catch {::bench::run_stepped $corner auto_trim $make_main} output]} {
    stop $output
}

# ------------------------------------------------------------------------------
# Code and duty after done
# ------------------------------------------------------------------------------
# wrdata writes a time column before each vector.
set handle [open [file join $dir pins.txt] r]
set done_at ""
set number 0
foreach line [split [read $handle] \n] {
    incr number
    if {[string trim $line] eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 10 || [lsearch -not -regexp $fields {^[-+0-9.eE]+$}] >= 0} {
        close $handle
        stop "pins.txt line $number: expected ten numbers, got \"[string trim $line]\""
    }
    lassign $fields time done - d0 - d1 - d2 - d3
    if {$done_at eq "" && $done > $supply/2} {
        set done_at $time
    }
}
close $handle
if {$done_at eq ""} {
    stop "done did not rise in [format %.3g $stop_time] s"
}

# The code holds from done to the end, so it is read at the last point.
set chosen 0
foreach bit {0 1 2 3} level [list $d0 $d1 $d2 $d3] {
    if {$level > $supply/2} { incr chosen [expr {1 << $bit}] }
}
if {[catch {::settled::window [file join $dir clk_out.txt] $supply [expr {$done_at + $period}] $cycles} figures]} {
    stop $figures
}

::bench::report done_us  [expr {$done_at*1e6}]
::bench::report dly_code $chosen %d
::bench::report duty_pct [dict get $figures duty_min]
::bench::report duty_pct [dict get $figures duty_max]
::bench::report alternation_pts [dict get $figures alternation_pts]
