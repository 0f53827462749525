# ==============================================================================
# trim.test    the trim record against the cell netlists
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib bench.tcl]

# ------------------------------------------------------------------------------
# Staleness
# ------------------------------------------------------------------------------
test trim-1.1 {the trim record has a row for the typical corner} -body {
    set found 0
    foreach row [::bench::read_codes] {
        if {[dict get $row process] eq "tt" && [dict get $row res] eq "typ"
            && [dict get $row cap] eq "typ"} {
            set found 1
        }
    }
    set found
} -result 1

test trim-1.2 {every trim row was made from the cell netlists as they are now} -body {
    set current [::bench::netlist_hash]
    set stale {}
    foreach row [::bench::read_codes] {
        if {[dict get $row netlist_hash] ne $current} {
            lappend stale "[dict get $row process]/[dict get $row res]/[dict get $row cap]"
        }
    }
    set stale
} -result {}

test trim-1.3 {codes lie in the pins' ranges} -body {
    set bad {}
    foreach row [::bench::read_codes] {
        foreach {key top} {thr_hi 7 thr_lo 7 dly 15} {
            set value [dict get $row $key]
            if {![string is integer -strict $value] || $value < 0 || $value > $top} {
                lappend bad "$key=$value"
            }
        }
    }
    set bad
} -result {}

# ------------------------------------------------------------------------------
# Hash
# ------------------------------------------------------------------------------
test trim-2.1 {the hash follows the netlist and not its comments} -setup {
    set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim-test-[pid]]
    file delete -force $copy
    file copy [file join $::bench::root cells] $copy
    set before [::bench::netlist_hash $copy]
} -body {
    set path [file join $copy dbl_xor.spice]
    set handle [open $path a]
    puts $handle "* a comment alone"
    close $handle
    set commented [::bench::netlist_hash $copy]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {"w=4u" "w=4.2u"} $text]
    close $handle
    list [expr {$before eq [::bench::netlist_hash]}] [expr {$commented eq $before}] \
        [expr {[::bench::netlist_hash $copy] ne $before}]
} -cleanup {
    file delete -force $copy
} -result {1 1 1}

cleanupTests
