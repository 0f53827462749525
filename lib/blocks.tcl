# ==============================================================================
# blocks.tcl    block benches run from a command bench
# ==============================================================================
package provide blocks 1.0
package require bench

namespace eval ::blocks {}

# A plain deck from benches/, with its cell includes replaced by the corner's
# header and netlist, run in the corner's folder. Returns the named figures.
proc ::blocks::figures {corner bench names} {
    set handle [open [file join $::bench::root benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [list [lindex $lines 0] ".include [dict get $corner header]" \
                  ".include [dict get $corner netlist]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+cells/} $line]} continue
        lappend deck $line
    }
    set output [::bench::run_deck $corner $bench [join $deck \n]]
    return [::bench::echoed $output $names]
}
