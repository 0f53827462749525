# ==============================================================================
# bench.tcl    whole-circuit testbench support for the doubler
# ==============================================================================
package provide bench 1.0

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 62.5e-9

    # The cells that the static codes depend on. The duty detector is not
    # among them: it only reads clk_out.
    variable coded_cells {dbl_delay dbl_line dbl_schmitt dbl_servo dbl_squarer dbl_top dbl_xor}
}

# ------------------------------------------------------------------------------
# Corner and environment
# ------------------------------------------------------------------------------
proc ::bench::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Corners without passive keys simulate the typical resistors and capacitors.
proc ::bench::corner {} {
    set corner [dict create]
    foreach {key name} {process SIGNOFF_PROCESS vdd SIGNOFF_VDD temp SIGNOFF_TEMP
                         dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        dict set corner $key [env_value $name]
    }
    foreach {key name} {res SIGNOFF_RES cap SIGNOFF_CAP} {
        set value typ
        if {[info exists ::env($name)] && $::env($name) ni {"" none}} {
            set value $::env($name)
        }
        dict set corner $key $value
    }
    return $corner
}

# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
proc ::bench::read_codes {} {
    variable root
    set path [file join $root trim codes.csv]
    if {![file readable $path]} {
        error "bench: no trim record at $path; run make trim"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set header {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "bench: garbled row in $path: $line"
        }
        set row [dict create]
        foreach key $header value $fields {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

proc ::bench::code_for {corner} {
    foreach row [read_codes] {
        if {[dict get $row process] eq [dict get $corner process]
            && [dict get $row res] eq [dict get $corner res]
            && [dict get $row cap] eq [dict get $corner cap]} {
            return $row
        }
    }
    error "bench: trim/codes.csv has no code for process [dict get $corner process],\
           res [dict get $corner res], cap [dict get $corner cap]"
}

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
# Code pins become DC sources at 0 or vdd.
proc ::bench::code_sources {code} {
    set lines {}
    set thr_hi [dict get $code thr_hi]
    set thr_lo [dict get $code thr_lo]
    set dly    [dict get $code dly]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [format "Vthr_hi%d thr_hi%d 0 %s" $bit $bit [expr {($thr_hi >> $bit) & 1 ? "{vdd}" : 0}]]
        lappend lines [format "Vthr_lo%d thr_lo%d 0 %s" $bit $bit [expr {($thr_lo >> $bit) & 1 ? "{vdd}" : 0}]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [format "Vdly%d dly%d 0 %s" $bit $bit [expr {($dly >> $bit) & 1 ? "{vdd}" : 0}]]
    }
    return [join $lines \n]
}

# The macro, its sine source through 1 kOhm, 50 fF and one sg13g2_buf_4 on
# its own supply.
proc ::bench::top_deck {corner title amplitude body {supply "Vdd  vdd  0 {vdd}"}} {
    variable root
    variable period
    set stdcell [file join [env_value PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [string map [list \
        @TITLE@ $title @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @TOP@ [file join $root cells dbl_top.spice] @STDCELL@ $stdcell \
        @AMPLITUDE@ $amplitude @FREQ@ [format %.10g [expr {1.0/$period}]] \
        @SUPPLY@ $supply @BODY@ $body] {* @TITLE@
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STDCELL@

.param amplitude=@AMPLITUDE@
.param freq=@FREQ@

@SUPPLY@
Vbuf vbuf 0 {vdd}

XTOP clk_in clk_out thr_hi0 thr_hi1 thr_hi2 thr_lo0 thr_lo1 thr_lo2
+ dly0 dly1 dly2 dly3 vdd 0 dbl_top
Cload clk_out 0 50f
XBUF  buf_out clk_out vbuf 0 sg13g2_buf_4

@BODY@
.end
}]
}

# The macro after a supply ramp from zero, with the given sine
# source line on clk_in's 1 kOhm, saving clk_out and any probed nodes,
# which go to probes.txt.
proc ::bench::ramp_deck {corner code title sine ramp stop step {probes {}}} {
    set body [code_sources $code]
    set saved [list v(clk_out)]
    set written ""
    if {[llength $probes]} {
        set vectors {}
        foreach node $probes {
            lappend vectors "v($node)"
        }
        lappend saved {*}$vectors
        set written "wrdata probes.txt [join $vectors]"
    }
    append body [string map [list @SINE@ $sine @STOP@ $stop @STEP@ $step \
        @SAVE@ [join $saved] @PROBES@ $written] {
@SINE@
Rsine sine clk_in 1k

.control
save @SAVE@
tran 0.1n @STOP@ 0 @STEP@
wrdata clk_out.txt v(clk_out)
@PROBES@
.endc
}]
    set supply [format "Vdd  vdd  0 pwl(0 0 %g {vdd})" $ramp]
    return [top_deck $corner $title 0.8 $body $supply]
}

# 16 MHz square on sq through two inverters and 20 fF of route, for the
# blocks tested without the squarer.
proc ::bench::square_drive {} {
    return {* The first rising edge comes a quarter period in, so the triangle starts at
* its mean crossing.
Vsrc  src  0 pulse(0 {vdd} {period/4} 0.2n 0.2n {period/2-0.2n} {period})
Rsrc  src  drv1 1k
XMND1 drv2 drv1 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 drv2 drv1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND2 sq   drv2 0   0   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD2 sq   drv2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Csq   sq   0 20f}
}

# Settled levels of the delay element and servo for a given correction
# (an expression, zero by default): the triangle at the mean of sq, the gate,
# bias and integrator at the replica's trip point plus the correction, the
# sense nodes at a quarter of vdd and the detector near vdd: its release node
# and both beat nodes, which the operating point of a static sq leaves at
# vss, so that the first half period would read as a missing edge, empty the
# release node and hold the servo for its whole release count. The deck
# names its instances XDELAY and XSERVO and its trip node trip.
proc ::bench::servo_start {{correction 0}} {
    return [string map [list @CORR@ $correction] {.ic v(xdelay.tri)={vdd/2} v(xdelay.gate)={trip0+@CORR@} v(bias_dl)={trip0+@CORR@} v(xservo.hold)={trip0+@CORR@}
+ v(xservo.divp)={vdd/4} v(xservo.divn)={vdd/4} v(xservo.sensp)={vdd/4} v(xservo.sensn)={vdd/4}
+ v(xservo.active)={vdd-0.15} v(xservo.beath)={vdd} v(xservo.beatl)={vdd}

.control
op
let trip_level = v(trip)
alterparam trip0 = $&trip_level
reset}]
}

# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------
proc ::bench::spiceinit {dir} {
    set osdi [file join [env_value PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    close $handle
}

# Error lines of an ngspice log. Batch ngspice exits 0 after an error in its
# control block, so the log is the only record. Tcl's \b is a backspace, so
# the word boundary is \y.
proc ::bench::log_errors {text} {
    set faults {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation aborted|timestep too small|doAnalyses:} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Runs one deck in the corner's folder; any error line or a non-zero exit
# fails the bench.
proc ::bench::run_deck {corner name text} {
    set dir [dict get $corner dir]
    spiceinit $dir
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    # ngspice writes its data files into the folder it runs in.
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set faults [log_errors $output]
    if {[llength $faults]} {
        error "bench: ngspice reported '[lindex $faults 0]' on $deck; see $log"
    }
    if {$status} {
        error "bench: ngspice failed on $deck ($message); see $log"
    }
    return $output
}

# Pulls `name = value` lines that a deck echoed.
proc ::bench::echoed {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> key value]
            && $key in $names && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    foreach key $names {
        if {![dict exists $values $key]} {
            error "bench: the deck printed no value for $key"
        }
    }
    return $values
}

proc ::bench::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ------------------------------------------------------------------------------
# Netlist hash for the trim record
# ------------------------------------------------------------------------------
# SHA-256 over the coded cells' netlists in name order, each preceded by its name.
# Comments, blank lines and spacing are left out, so only a change that
# reaches the simulator makes the record stale.
proc ::bench::netlist_hash {{cells ""}} {
    variable root
    variable coded_cells
    if {$cells eq ""} {
        set cells [file join $root cells]
    }
    set text ""
    foreach path [lsort [glob -directory $cells *.spice]] {
        if {[file rootname [file tail $path]] ni $coded_cells} continue
        set handle [open $path r]
        set lines [split [read $handle] \n]
        close $handle
        append text [file tail $path] \n
        foreach line $lines {
            regsub {;.*$} $line "" line
            set line [join [regexp -all -inline {\S+} $line]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            append text $line \n
        }
    }
    set digest [exec sha256sum << $text]
    return [lindex $digest 0]
}

# IHP runs can stop on a too-small time step at one maximum step and pass at
# another, so such a run is tried again with smaller ones. make_deck is a
# command prefix that takes the maximum step and returns the deck.
proc ::bench::run_stepped {corner name make_deck} {
    foreach step {0.3n 0.2n 0.1n} {
        set deck [{*}$make_deck $step]
        if {![catch {run_deck $corner $name $deck} output]} {
            return $output
        }
        if {![string match "*Timestep too small*" $output] || $step eq "0.1n"} {
            error $output
        }
        puts stderr "bench: $name stopped at a $step maximum step, trying a smaller one"
    }
}

# ------------------------------------------------------------------------------
# Bench start
# ------------------------------------------------------------------------------
# The corner and its code, or the typical code where typical is set. A bench
# that cannot have them stops with the reason.
proc ::bench::start {name {typical 0}} {
    if {[catch {
        set corner [corner]
        set key $corner
        if {$typical} {
            set key [dict create process tt res typ cap typ]
        }
        set code [code_for $key]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    return [list $corner $code]
}
