# ==============================================================================
# bench.test    ngspice log check of the bench library
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    bench-test-[pid]]
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::here cases decks $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Error lines
# ------------------------------------------------------------------------------
# Lines as batch ngspice 45 writes them.
test bench-1.1 {a missing vector in wrdata is an error line} -body {
    ::bench::log_errors "No. of Data Rows : 59\nError: no such vector nosuch\n  in term: v(nosuch)\n"
} -result {{Error: no such vector nosuch}}

test bench-1.2 {upper case, leading blanks, an aborted run and a small time step} -body {
    ::bench::log_errors [join {
        "ERROR: circuit not parsed."
        "   Error on line 12"
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1e-21: trouble with node xtop.sq"
        "simulation aborted"
    } \n]
} -result {{ERROR: circuit not parsed.} {Error on line 12} {doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1e-21: trouble with node xtop.sq} {simulation aborted}}

test bench-1.3 {a clean log has no error line} -body {
    ::bench::log_errors [join {
        ""
        "Note: No compatibility mode selected!"
        "Circuit: * divider"
        "Initial Transient Solution"
        "No. of Data Rows : 59"
        "vb                  =  5.000000e-01 from=  0.000000e+00 to=  1.000000e-08"
        "Errors in the input are reported above"
        "Note: Simulation executed from .control section"
    } \n]
} -result {}

# ------------------------------------------------------------------------------
# Runs through ngspice
# ------------------------------------------------------------------------------
# Batch ngspice exits 0 on both decks, so only the log tells them apart.
test bench-2.1 {a deck whose wrdata names a missing vector fails the run} -body {
    set corner [dict create dir $scratch]
    list [catch {::bench::run_deck $corner missing [read_case missing_vector.sp]} message] \
        [string match "*no such vector nosuch*" $message]
} -result {1 1}

test bench-2.2 {a clean deck passes and its figure is read} -body {
    set corner [dict create dir $scratch]
    set output [::bench::run_deck $corner divider [read_case divider.sp]]
    format %.3f [dict get [::bench::echoed $output vb_level] vb_level]
} -result 0.500

file delete -force $scratch
cleanupTests
