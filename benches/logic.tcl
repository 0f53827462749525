# ==============================================================================
# logic.tcl    delay-trim controller benches and its loop at four corners
# ==============================================================================
set root    [file dirname [file dirname [file normalize [info script]]]]
set rtl     [file join $root rtl dly_trim.sv]
set model   [file join $root model doubler_model.sv]
set benches [file join $root tests logic]
set corners {tt slow_hot fast_cold slow_cold}

# ------------------------------------------------------------------------------
# Working folder
# ------------------------------------------------------------------------------
# Run by hand there is no SIGNOFF_DIR, so the images go to a scratch folder
# that is removed on the way out.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work    $env(SIGNOFF_DIR)
    set scratch 0
} else {
    set base /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        set base $env(TMPDIR)
    }
    set work    [file join $base logic-bench-[pid]]
    set scratch 1
}
file mkdir $work

proc finish {status} {
    if {$::scratch} {
        file delete -force $::work
    }
    exit $status
}

proc stop {message} {
    puts stderr "logic.tcl: $message"
    finish 1
}

# ------------------------------------------------------------------------------
# Common procedures
# ------------------------------------------------------------------------------
proc compile {bench args} {
    set image [file join $::work $bench.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$args 2>@1} message]} {
        regsub {\nchild process exited abnormally$} $message {} message
        stop "$bench: compile failed\n$message"
    }
    return $image
}

# One run: other lines passed on, figure returned
proc run {name image figure args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        stop "$name: run failed\n$output"
    }
    set value ""
    foreach line [split [string trimright $output] \n] {
        if {[regexp "^$figure = (\\d+)\$" $line -> value]} continue
        puts $line
    }
    if {$value eq ""} {
        stop "$name: no '$figure' line"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------
set missing {}
foreach corner $corners {
    set path [file join $root model corners $corner.txt]
    if {![file isfile $path]} {
        lappend missing $corner.txt
    }
}
if {[llength $missing] > 0} {
    stop "no [join $missing {, }] under model/corners (make model-params)"
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
set reset_image  [compile reset_tb  $rtl [file join $benches reset_tb.sv]]
set search_image [compile search_tb $rtl [file join $benches search_tb.sv]]
set loop_image   [compile loop_tb   $rtl $model [file join $benches loop_tb.sv]]

set unknowns [run reset_tb $reset_image reset_unknowns]
set failures [run search_tb $search_image failures]
foreach corner $corners {
    set path [file join $root model corners $corner.txt]
    incr failures [run "loop_tb at $corner" $loop_image failures +params=$path]
}

puts "reset_unknowns = $unknowns"
puts "failures = $failures"
finish 0
