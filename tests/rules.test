# ==============================================================================
# rules.test    tests of the latch-up and wide-metal rule script
# ==============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set script  [file join $root layout rules.py]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    rules-test-[pid]]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# A case script that cannot run leaves no layouts, so every test below fails.
if {[catch {exec $python [file join $here cases rules_cases.py] $scratch 2>@1} message]} {
    puts "rules.test: cases not drawn: $message"
}

# Exit status and printed lines of one check
proc check {name} {
    set path [file join $::scratch $name.gds]
    set status [catch {exec $::python $::script $path 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code "error: $output"
        }
    }
    return [list $code $output]
}

proc verdict {name} {
    return [lindex [check $name] 0]
}

# Rules named in the violations, each once
proc rules {name} {
    set found {}
    foreach line [split [lindex [check $name] 1] \n] {
        if {[regexp {: (\S+) violated at} $line -> rule]} {
            lappend found $rule
        }
    }
    return [lsort -unique $found]
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test lu-near {N+ 19.5 um from a tie passes} -body {
    verdict rules_lu_near
} -result 0

test lu-far {N+ 20.5 um from a tie fails} -body {
    list [verdict rules_lu_far] [rules rules_lu_far]
} -result {1 LU.b}

test lu-far-place {the violation is the strip beyond the reach} -body {
    regexp {LU.b violated at \((\S+), (\S+)\) um: N\+ area (\S+) x (\S+) um} \
        [lindex [check rules_lu_strip] 1] -> x y width height
    list [expr {abs($x - 29.5) < 0.05}] [expr {abs($width - 21.0) < 0.05}] $height
} -result {1 1 1.000}

test lu-well {N+ inside an NWell needs no tie} -body {
    verdict rules_lu_well
} -result 0

test lu-well-tie {a tie inside an NWell does not count} -body {
    list [verdict rules_lu_well_tie] [rules rules_lu_well_tie]
} -result {1 LU.b}

test lu-open-tie {pSD active without a contact is no tie} -body {
    list [verdict rules_lu_open_tie] [rules rules_lu_open_tie]
} -result {1 LU.b}

# ------------------------------------------------------------------------------
# Spacing beside wide metal
# ------------------------------------------------------------------------------

test m1-clear {0.22 um beside a 0.5 um Metal1 line passes} -body {
    verdict rules_m1_clear
} -result 0

test m1-close {0.20 um beside a 0.5 um Metal1 line fails} -body {
    list [verdict rules_m1_close] [rules rules_m1_close]
} -result {1 M1.e}

test m1-short {a run of 0.8 um is not checked} -body {
    verdict rules_m1_short
} -result 0

test m1-narrow {a line of exactly 0.3 um is not wide} -body {
    verdict rules_m1_narrow
} -result 0

test m3-clear {0.24 um beside a 0.5 um Metal3 line passes} -body {
    verdict rules_m3_clear
} -result 0

test m3-close {0.22 um beside a 0.5 um Metal3 line fails} -body {
    list [verdict rules_m3_close] [rules rules_m3_close]
} -result {1 M3.e}

test m1-plate-clear {0.6 um beside a 12 um plate passes} -body {
    verdict rules_m1_plate_clear
} -result 0

test m1-plate-close {0.5 um beside a 12 um plate fails} -body {
    list [verdict rules_m1_plate_close] [rules rules_m1_plate_close]
} -result {1 M1.f}

test tm2-clear {5 um beside a 6 um TopMetal2 line over 60 um passes} -body {
    verdict rules_tm2_clear
} -result 0

test tm2-close {4 um beside a 6 um TopMetal2 line over 60 um fails} -body {
    list [verdict rules_tm2_close] [rules rules_tm2_close]
} -result {1 TM2.bR}

# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

test missing {a missing layout fails} -body {
    verdict rules_absent
} -result 2

test garbled {a file that is no layout fails} -body {
    verdict rules_garbled
} -result 2

file delete -force $scratch
