# ==============================================================================
# line.tcl    flipped row blocks and channel tracks for the delay line
# ==============================================================================

namespace eval line {
    variable clearance 0.65
}

# Via centres go on the 10 nm grid, so that both edges of a 0.2 um cut tile
# land on the 5 nm grid. A tile one rounding step wider gets no cut from Magic.
proc line::grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# ------------------------------------------------------------------------------
# Row blocks
# ------------------------------------------------------------------------------

# Turns a row block from mos::block upside down about its own extent, from its
# bottom to the ends of its lanes, and returns the block with its rails and
# lane ends moved to match (y' = bottom + top - y).
proc line::flip {block} {
    set bottom [dict get $block bottom]
    set top [expr {[tcl::mathfunc::max {*}[lmap end [dict values [dict get $block ends]] {
        lindex $end 1}]] + 0.1}]
    set mirror [expr {$bottom + $top}]
    draw::box_at [expr {[dict get $block left] - 1.0}] $bottom \
        [expr {[dict get $block right] + 1.0}] $top
    select area
    upsidedown
    select clear
    foreach key {vss_rail vdd_rail} {
        dict set block $key [expr {$mirror - [dict get $block $key]}]
    }
    dict for {net end} [dict get $block ends] {
        dict set block ends $net [list [lindex $end 0] [expr {$mirror - [lindex $end 1]}]]
    }
    dict set block top $top
    return $block
}

# Centre of the track that mos::block labelled with a net, which for a net
# with one stub is the stub's via2
proc line::track_point {net} {
    box 0um 0um 0um 0um
    findlabel $net
    lassign [box values] left bottom right upper
    if {$left == 0 && $upper == 0} {
        error "no track labelled $net"
    }
    return [list [expr {($left + $right) / 2.0}] [expr {($bottom + $upper) / 2.0}]]
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# points is a dict net -> {{kind x target} ...}. Each point is a Metal4 line at
# x of one of three kinds:
#   up     from the net's track upwards
#   down   from below up to the net's track
#   point  at the net's track alone
# Two nets whose points lie closer than the clearance must keep their Metal4
# apart in y: a down or point ends below an up, and a down below a point.

# True when a net other than except has a point within the clearance of x
proc line::near {points x {except ""}} {
    variable clearance
    dict for {net items} $points {
        if {$net eq $except} continue
        foreach item $items {
            if {abs([lindex $item 1] - $x) < $clearance} {
                return 1
            }
        }
    }
    return 0
}

# Tracks from the bottom by left-edge packing, each taking the nets whose lower
# neighbours are placed. Returns {track count span}, with track and span dicts
# from each net to its index and to its {left right}.
proc line::tracks {points {gap 0.8}} {
    variable clearance
    set nets [dict keys $points]

    # Order in y
    set below [dict create]
    foreach net $nets {
        dict set below $net {}
    }
    foreach first $nets {
        foreach second $nets {
            if {$first eq $second} continue
            foreach a [dict get $points $first] {
                foreach b [dict get $points $second] {
                    lassign $a kind_a x_a
                    lassign $b kind_b x_b
                    if {abs($x_a - $x_b) >= $clearance} continue
                    switch $kind_a,$kind_b {
                        down,up - point,up - down,point {
                            dict lappend below $second $first
                        }
                        point,point {
                            if {$first < $second} {
                                dict lappend below $second $first
                            }
                        }
                        down,down - up,up {
                            error "$first and $second meet on Metal4 at $x_a um"
                        }
                    }
                }
            }
        }
    }

    # Spans
    set span [dict create]
    foreach net $nets {
        set xs [lmap item [dict get $points $net] {lindex $item 1}]
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # Packing
    set track [dict create]
    set level 0
    while {[dict size $track] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[dict exists $track $net]} continue
            set free 1
            foreach lower [dict get $below $net] {
                if {![dict exists $track $lower] || [dict get $track $lower] >= $level} {
                    set free 0
                }
            }
            if {$free} {
                lappend ready [list $net {*}[dict get $span $net]]
            }
        }
        if {$ready eq ""} {
            set waiting {}
            foreach net $nets {
                if {![dict exists $track $net]} {
                    lappend waiting "$net (below [dict get $below $net])"
                }
            }
            error "the channel constraints form a cycle among $waiting"
        }
        set edge -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net left right
            if {$left > $edge + $gap} {
                dict set track $net $level
                set edge $right
            }
        }
        incr level
    }
    return [list $track $level $span]
}
