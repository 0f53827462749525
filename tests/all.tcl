# ==============================================================================
# all.tcl    unit tests, sign-off of every configuration, open items
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set started [clock seconds]

# Streams a command's output and returns its exit status.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status [catch {close $channel}]
    return [list $status $lines]
}

# ------------------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------------------
lassign [run tclsh tests/run.tcl] status lines
if {![regexp {^(\d+) passed, (\d+) failed} [lindex $lines end] -> unit_passed unit_failed]} {
    puts "all.tcl: the unit tests printed no closing count"
    set unit_passed 0
    set unit_failed 1
}
incr passed $unit_passed
incr failed $unit_failed
if {$status && $unit_failed == 0} {
    incr failed
}

# ------------------------------------------------------------------------------
# Sign-off, one count for each configuration
# ------------------------------------------------------------------------------
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    lassign [run signoff run $config] status lines
    if {$status == 0} {
        incr passed
    } else {
        incr failed
    }
}

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------
puts "Open items (signoff/pending):"
set handle [open signoff/pending r]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
    puts "  $line"
}
close $handle

puts "Run time: [expr {[clock seconds] - $started}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
