# ==============================================================================
# run.tcl    runs every test file against the listed misses
# ==============================================================================

# Usage: tclsh tests/run.tcl ?tcltest options?

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -verbose {body error} {*}$argv

# Statistics for all files together, not per file
set tcltest::testSingleFile false

# ------------------------------------------------------------------------------
# Failed test names
# ------------------------------------------------------------------------------

# tcltest counts failures but keeps no names, so every test is wrapped. The
# original runs one level up, in the test file's own frame.
set failed {}
rename ::tcltest::test ::tcltest::UnwrappedTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::UnwrappedTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    puts "[file tail $path]"
    if {[catch {uplevel #0 [list source $path]} message]} {
        # A file that stops part way fails as a whole
        puts "==== [file tail $path] stopped: $message"
        lappend failed [file tail $path]
    }
}

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

set listed {}
set misses_path [file join $here known_misses]
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    foreach line [split [read $channel] \n] {
        set name [string trim $line]
        if {$name ne "" && [string index $name 0] ne "#"} {
            lappend listed $name
        }
    }
    close $channel
}

set unlisted {}
foreach name $failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $listed {
    if {$name ni $failed} {
        puts "listed miss passed or did not run: $name"
    }
}
foreach name $unlisted {
    puts "failed: $name"
}

set summary "$tcltest::numTests(Passed) passed, [llength $unlisted] failed"
if {$tcltest::numTests(Skipped) > 0} {
    append summary ", $tcltest::numTests(Skipped) skipped"
}
puts $summary
exit [expr {[llength $unlisted] > 0}]
