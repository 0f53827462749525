# ==============================================================================
# trim.tcl    code search at 27 C and 1.2 V for one corner
# ==============================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require settled
package require blocks

set root   $::bench::root
set script [file normalize [info script]]

# Whole-circuit runs at once, each with one ngspice thread. A mismatch
# sample (-sample) searches as the corner does, shares the machine with the
# other samples and records nothing but its own figures.
set jobs 5
set sample 0
if {[lindex $argv 0] eq "-sample"} {
    set jobs 2
    set sample 1
}

# ------------------------------------------------------------------------------
# One code, run as a worker in its own folder
# ------------------------------------------------------------------------------
if {[lindex $argv 0] eq "-evaluate"} {
    lassign [lrange $argv 1 end] thr_hi thr_lo dly
    set corner [::bench::corner]
    set folder [file join [dict get $corner dir] code_${thr_hi}_${thr_lo}_${dly}]
    file mkdir $folder
    dict set corner dir $folder
    set code [dict create thr_hi $thr_hi thr_lo $thr_lo dly $dly]
    if {[catch {::settled::run $corner $code 0.8 16 trim} figures]} {
        puts stderr "trim: code $thr_hi/$thr_lo/$dly: $figures"
        exit 1
    }
    puts "duty = [::measure::mean [dict get $figures duties]]"
    puts "period_alternation = [dict get $figures period_alternation_pts]"
    exit 0
}

set corner [::bench::corner]
set measured [dict create]

# Runs every code not yet measured, a few at a time. A code whose wave is
# refused (not doubled or not settled) is kept as unusable.
proc evaluate {codes} {
    global jobs script measured
    set waiting {}
    foreach code $codes {
        if {![dict exists $measured $code] && $code ni $waiting} {
            lappend waiting $code
        }
    }
    while {[llength $waiting] > 0} {
        set batch [lrange $waiting 0 [expr {$jobs - 1}]]
        set waiting [lrange $waiting $jobs end]
        set channels {}
        foreach code $batch {
            lappend channels [open |[list [info nameofexecutable] $script -evaluate {*}$code 2>@1] r]
        }
        foreach code $batch channel $channels {
            set output [read $channel]
            set result [dict create usable 0]
            if {[catch {close $channel} message]} {
                puts stderr "trim: code [join $code /] unusable: [string trim $output]"
            } elseif {[regexp -line {^duty = (\S+)$} $output -> duty]
                      && [regexp -line {^period_alternation = (\S+)$} $output -> alternation]} {
                set result [dict create usable 1 duty $duty alternation $alternation]
                puts stderr [format "trim: thr_hi %d thr_lo %d dly %2d  duty %.3f %%  period alternation %.3f" \
                    {*}$code $duty $alternation]
            } else {
                puts stderr "trim: code [join $code /] printed no figures"
            }
            dict set measured $code $result
        }
    }
}

proc figure {code name} {
    global measured
    set result [dict get $measured $code]
    if {![dict get $result usable]} {
        return ""
    }
    return [dict get $result $name]
}

# ------------------------------------------------------------------------------
# Squarer bench, starting thresholds
# ------------------------------------------------------------------------------
# The squarer bench sweeps each threshold with the other at code 4. Each code
# moves one threshold only, so the two offsets from the middle add, and the
# pair predicted nearest 50 % is the start of the search.
proc squarer_figures {corner} {
    set names duty_mid_pct
    for {set code 0} {$code < 8} {incr code} {
        lappend names duty_hi${code}_pct duty_lo${code}_pct
    }
    return [::blocks::figures $corner squarer $names]
}

set squarer [squarer_figures $corner]
set middle  [dict get $squarer duty_mid_pct]
set best ""
for {set hi 0} {$hi < 8} {incr hi} {
    for {set lo 0} {$lo < 8} {incr lo} {
        set predicted [expr {[dict get $squarer duty_hi${hi}_pct] + [dict get $squarer duty_lo${lo}_pct] - $middle}]
        set error [expr {abs($predicted - 50.0)}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $hi $lo $predicted]
        }
    }
}
lassign $best -> thr_hi thr_lo sq_duty

# ------------------------------------------------------------------------------
# Squarer code on the whole circuit
# ------------------------------------------------------------------------------
# Everything in the reference path makes alternate output periods long and
# short, which only the squarer's codes remove, so the pair with the least
# difference between odd and even output periods is kept. The search moves to
# the best neighbour until the centre is best.
set dly 7
for {set round 0} {$round < 8} {incr round} {
    set centre [list $thr_hi $thr_lo $dly]
    set candidates [list $centre]
    foreach {step_hi step_lo} {1 0 -1 0 0 1 0 -1} {
        set hi [expr {$thr_hi + $step_hi}]
        set lo [expr {$thr_lo + $step_lo}]
        if {$hi >= 0 && $hi <= 7 && $lo >= 0 && $lo <= 7} {
            lappend candidates [list $hi $lo $dly]
        }
    }
    evaluate $candidates
    if {[figure $centre alternation] eq ""} {
        puts stderr "trim: the whole circuit does not double at [join $centre /]"
        exit 1
    }
    set chosen $centre
    foreach candidate $candidates {
        set alternation [figure $candidate alternation]
        if {$alternation ne "" && $alternation < [figure $chosen alternation]} {
            set chosen $candidate
        }
    }
    if {$chosen eq $centre} break
    lassign $chosen thr_hi thr_lo
}

# ------------------------------------------------------------------------------
# Delay-line code
# ------------------------------------------------------------------------------
# Duty falls with the code. Codes 3, 7 and 11 bracket the crossing of 50 %,
# every code inside the bracket is then run, and the code nearest 50 % is
# kept.

set coarse {}
foreach dly {3 7 11} {
    lappend coarse [list $thr_hi $thr_lo $dly]
}
evaluate $coarse
set low 0
set high 15
foreach code $coarse {
    set duty [figure $code duty]
    if {$duty eq ""} continue
    if {$duty > 50.0} {
        set low [expr {max($low, [lindex $code 2])}]
    } else {
        set high [expr {min($high, [lindex $code 2])}]
    }
}
set codes {}
for {set dly $low} {$dly <= $high} {incr dly} {
    lappend codes [list $thr_hi $thr_lo $dly]
}
evaluate $codes

# Every code run at the chosen squarer code, the search's own included
set chosen {}
foreach code [dict keys $measured] {
    if {[lrange $code 0 1] eq [list $thr_hi $thr_lo]} {
        lappend chosen $code
    }
}
set chosen [lsort -integer -index 2 $chosen]

set dly ""
foreach code $chosen {
    set duty [figure $code duty]
    if {$duty eq ""} continue
    if {$dly eq "" || abs($duty - 50.0) < abs([figure [list $thr_hi $thr_lo $dly] duty] - 50.0)} {
        set dly [lindex $code 2]
    }
}
if {$dly eq ""} {
    puts stderr "trim: no delay-line code gives a doubled, settled output"
    exit 1
}
set duty [figure [list $thr_hi $thr_lo $dly] duty]
set alternation [figure [list $thr_hi $thr_lo $dly] alternation]

# ------------------------------------------------------------------------------
# Mismatch sample at its own code
# ------------------------------------------------------------------------------
if {$sample} {
    set code [dict create thr_hi $thr_hi thr_lo $thr_lo dly $dly]
    if {[catch {::settled::run $corner $code 0.8 32 trimmed} figures]} {
        puts stderr "trim: the sample at its own code: $figures"
        exit 1
    }
    ::bench::report thr_hi          $thr_hi %d
    ::bench::report thr_lo          $thr_lo %d
    ::bench::report dly             $dly %d
    ::bench::report cycles_out      [dict get $figures cycles_out] %d
    ::bench::report duty_pct        [dict get $figures duty_min]
    ::bench::report duty_pct        [dict get $figures duty_max]
    ::bench::report spur_f0_dbc     [dict get $figures spur_f0_dbc]
    ::bench::report alternation_pts [dict get $figures alternation_pts]
    exit 0
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
set key [list [dict get $corner process] [dict get $corner res] [dict get $corner cap]]

proc same_key {row key} {
    return [expr {[list [dict get $row process] [dict get $row res] [dict get $row cap]] eq $key}]
}

set columns {process res cap thr_hi thr_lo dly sq_duty_pct duty_pct period_alternation_pts netlist_hash}
set path [file join $root trim codes.csv]
set rows {}
if {[file exists $path]} {
    foreach row [::bench::read_codes] {
        if {![same_key $row $key]} {
            lappend rows $row
        }
    }
}
lappend rows [dict create process [lindex $key 0] res [lindex $key 1] cap [lindex $key 2] \
    thr_hi $thr_hi thr_lo $thr_lo dly $dly sq_duty_pct [format %.3f $sq_duty] \
    duty_pct [format %.3f $duty] period_alternation_pts [format %.3f $alternation] \
    netlist_hash [::bench::netlist_hash]]

proc write_rows {path title columns rows} {
    set handle [open $path w]
    puts $handle "# generated by trim/trim.tcl (make trim); $title"
    puts $handle [join $columns ,]
    if {"dly" in $columns} {
        set rows [lsort -integer -command {apply {{a b} {expr {[dict get $a dly] - [dict get $b dly]}}}} $rows]
    }
    set rows [lsort -command {apply {{a b} {
        string compare [dict get $a process]/[dict get $a res]/[dict get $a cap] \
                       [dict get $b process]/[dict get $b res]/[dict get $b cap]
    }}} $rows]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            if {[dict exists $row $column]} {
                lappend fields [dict get $row $column]
            } else {
                lappend fields ""
            }
        }
        puts $handle [join $fields ,]
    }
    close $handle
}
write_rows $path "one row per process and passive corner" $columns $rows

# Duty against delay-line code at the chosen squarer code
set curve_columns {process res cap thr_hi thr_lo dly duty_pct}
set curve_path [file join $root trim duty_by_code.csv]
set curve {}
if {[file exists $curve_path]} {
    set handle [open $curve_path r]
    set header ""
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} { set header $fields; continue }
        set row [dict create]
        foreach column $header value $fields { dict set row $column $value }
        if {![same_key $row $key]} { lappend curve $row }
    }
    close $handle
}
foreach code $chosen {
    set value [figure $code duty]
    if {$value eq ""} { set value unusable } else { set value [format %.3f $value] }
    lappend curve [dict create process [lindex $key 0] res [lindex $key 1] cap [lindex $key 2] \
        thr_hi $thr_hi thr_lo $thr_lo dly [lindex $code 2] duty_pct $value]
}
write_rows $curve_path "mean output duty against dly at the chosen squarer code, 16-cycle window" $curve_columns $curve

::bench::report thr_hi                 $thr_hi %d
::bench::report thr_lo                 $thr_lo %d
::bench::report dly                    $dly %d
::bench::report sq_duty_pct            $sq_duty
::bench::report duty_pct               $duty
::bench::report period_alternation_pts $alternation
