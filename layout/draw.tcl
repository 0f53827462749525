# ==============================================================================
# draw.tcl    drawing, via and routing procedures for the core
# ==============================================================================
# Every coordinate is in um, on the 5 nm grid.

namespace eval draw {}

proc draw::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw::box_at {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::clear {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    erase $layer
}

proc draw::label {name layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    magic::label $name c $layer
}

# Metal path of the given width through Manhattan points {x y x y ...}
proc draw::wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Places a generated device with its lower left corner at x y and returns its
# bounding box.
proc draw::device {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# Turns a placed device by 90 degrees and moves its lower left corner to x y.
proc draw::turn {name x y} {
    select cell $name
    rotate 90
    move to [um $x] [um $y]
    set bounds [box values]
    select clear
    return $bounds
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
# Layer below and above each via, its cut tile and the metal pad around it
array set draw::via_layers {
    via1 {metal1 metal2 0.20 0.40}
    via2 {metal2 metal3 0.20 0.40}
    via3 {metal3 metal4 0.20 0.40}
    via4 {metal4 metal5 0.20 0.40}
    via5 {metal5 metal6 0.62 1.64}
    via6 {metal6 metal7 1.90 2.00}
}

proc draw::via {kind x y} {
    variable via_layers
    lassign $via_layers($kind) below above tile pad
    set half [expr {$pad / 2.0}]
    # A TopVia1 tile already holds its Metal5 enclosure
    set lower_half [expr {$kind eq "via5" ? $tile / 2.0 : $half}]
    rect $below [expr {$x - $lower_half}] [expr {$y - $lower_half}] \
        [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$tile / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal number low up to metal number high at one point
proc draw::stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y
    }
}
