# ==============================================================================
# blocks.tcl    block benches run from a command bench
# ==============================================================================
package provide blocks 1.0
package require bench

namespace eval ::blocks {}

# A plain deck from benches/, with its cell includes replaced by the corner's
# header and netlist, run in the corner's folder. Each key of `swaps` is a
# whole line of the deck, replaced by its value. Returns the named figures.
proc ::blocks::figures {corner bench names {swaps {}}} {
    set handle [open [file join $::bench::root benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [list [lindex $lines 0] ".include [dict get $corner header]" \
                  ".include [dict get $corner netlist]"]
    set swapped {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+cells/} $line]} continue
        if {[dict exists $swaps $line]} {
            lappend swapped $line
            set line [dict get $swaps $line]
        }
        lappend deck $line
    }
    dict for {line value} $swaps {
        if {$line ni $swapped} {
            error "blocks: $bench.sp has no line '$line' to replace"
        }
    }
    set output [::bench::run_deck $corner $bench [join $deck \n]]
    return [::bench::echoed $output $names]
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# The model's parameters at the corner and code, from the squarer, delay
# element, delay line, XOR and servo benches. Returns a dict of the scalars and the
# line's per-code delays as lists.
proc ::blocks::model_parameters {corner code} {
    set thr_hi [dict get $code thr_hi]
    set thr_lo [dict get $code thr_lo]

    # Each squarer code moves one threshold, so the two offsets from the
    # middle add, as in the trim search.
    set names duty_mid_pct
    for {set index 0} {$index < 8} {incr index} {
        lappend names duty_hi${index}_pct duty_lo${index}_pct
    }
    set line_names {fixed_rise_ns fixed_fall_ns}
    for {set index 0} {$index < 16} {incr index} {
        lappend line_names rise_ns_code$index fall_ns_code$index
    }
    set squarer [figures $corner squarer $names]
    set element [figures $corner delay_element {tcmp_rise_ns tcmp_fall_ns advance_ns}]
    # Both channels drive the XOR, and qd also drives its wires and the
    # servo's input inverter, where the line's own bench has 5 fF. The load
    # slowed the fixed channel by 0.12 ns and the trimmed one by 0.06 ns at
    # slow_hot, 0.2 points of duty.
    set line [figures $corner delay_line $line_names [dict create \
        {Cref  ref_out  0 5f} {XXORLOAD ref_out quad_out xor_out vdd 0 dbl_xor
Cxor_out xor_out  0 50f
Cref     ref_out  0 5f} \
        {Cquad quad_out 0 5f} {Cquad    quad_out 0 10f
XMNSERVO servo_inb quad_out 0   0   sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
XMPSERVO servo_inb quad_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u}]]
    set xor     [figures $corner xor {xor_ref_rise_ns xor_ref_fall_ns xor_qd_rise_ns xor_qd_fall_ns}]

    # The servo's residual is the level of qd with no offset, from the servo
    # bench's short run.
    set script [file join $::bench::root benches servo.tcl]
    if {[catch {exec -ignorestderr [info nameofexecutable] $script -residual} output]} {
        error "servo bench: $output"
    }
    set residuals [regexp -all -inline -line {^qd_duty_pct = (\S+)$} $output]
    if {[llength $residuals] != 2} {
        error "the servo bench printed no residual"
    }

    set rises {}
    set falls {}
    for {set index 0} {$index < 16} {incr index} {
        lappend rises [dict get $line rise_ns_code$index]
        lappend falls [dict get $line fall_ns_code$index]
    }
    return [dict create \
        period_ns       [expr {$::bench::period*1e9}] \
        sq_duty_pct     [expr {[dict get $squarer duty_hi${thr_hi}_pct] + [dict get $squarer duty_lo${thr_lo}_pct]
                               - [dict get $squarer duty_mid_pct]}] \
        advance_ns      [dict get $element advance_ns] \
        compare_rise_ns [dict get $element tcmp_rise_ns] \
        compare_fall_ns [dict get $element tcmp_fall_ns] \
        fixed_rise_ns   [dict get $line fixed_rise_ns] \
        fixed_fall_ns   [dict get $line fixed_fall_ns] \
        servo_duty_pct  [lindex $residuals 1] \
        xor_ref_rise_ns [dict get $xor xor_ref_rise_ns] \
        xor_ref_fall_ns [dict get $xor xor_ref_fall_ns] \
        xor_qd_rise_ns  [dict get $xor xor_qd_rise_ns] \
        xor_qd_fall_ns  [dict get $xor xor_qd_fall_ns] \
        line_rise_ns    $rises \
        line_fall_ns    $falls]
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
namespace eval ::blocks {
    variable model_scalars {period_ns sq_duty_pct advance_ns compare_rise_ns compare_fall_ns
        fixed_rise_ns fixed_fall_ns servo_duty_pct xor_ref_rise_ns xor_ref_fall_ns xor_qd_rise_ns
        xor_qd_fall_ns}
}

# A corner's model parameters, as make model-params writes them: scalars by
# name, and the line's per-code delays as lists in code order.
proc ::blocks::read_corner_parameters {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path (make model-params)"
    }
    set lines [split [read $handle] \n]
    close $handle

    set parameters [dict create line_rise_ns {} line_fall_ns {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        lassign $fields name first second
        if {$name in {line_rise_ns line_fall_ns}} {
            if {[llength $fields] != 3 || $first != [llength [dict get $parameters $name]]} {
                error "$path: line out of order: $line"
            }
            dict lappend parameters $name $second
        } elseif {[llength $fields] == 2 && [string is double -strict $first]} {
            dict set parameters $name $first
        } else {
            error "$path: unreadable line: $line"
        }
    }
    foreach name {period_ns advance_ns code} {
        if {![dict exists $parameters $name]} {
            error "$path gives no $name"
        }
    }
    foreach name {line_rise_ns line_fall_ns} {
        if {[llength [dict get $parameters $name]] != 16} {
            error "$path gives [llength [dict get $parameters $name]] of 16 codes for $name"
        }
    }
    return $parameters
}

# Compiles the model and its testbench into binary.
proc ::blocks::model_build {binary} {
    set sources [list [file join $::bench::root model doubler_model.sv] \
                      [file join $::bench::root model doubler_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources} message]} {
        error "iverilog: $message"
    }
}

# The model's plusargs for its scalar parameters
proc ::blocks::model_plusargs {parameters} {
    variable model_scalars
    set plusargs {}
    foreach name $model_scalars {
        if {![dict exists $parameters $name]} {
            error "the model parameters give no $name"
        }
        lappend plusargs +$name=[dict get $parameters $name]
    }
    return $plusargs
}
