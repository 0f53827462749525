# ==============================================================================
# dbl_delay.tcl    layout of the integrator delay element
# ==============================================================================
# Usage, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/dbl_delay.tcl
# Writes build/layout/dbl_delay.gds.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here mos.tcl]

set top     dbl_delay
set netlist [mos::read_netlist cells/dbl_delay.spice $top]

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# Columns from left to right, each nmos sharing its column with the pmos of the
# same gate. The amplifier units and the replica sit side by side in one
# orientation.
set columns {
    XMNA*/XMPA*
    XMNR*/XMPR*
    XMNT*/XMPT*
    XMNS*/XMPS*
    XMNB*/XMPB*
    XMPK*
}
# Nets leaving the rows. The park switch sits last, over the string's right
# end, where its tap leaves downwards.
set park_tap [lindex [dict get $netlist XMPK] 1 0]
set leaving [list trip gate out park $park_tap]

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
set cap_pitch   20.2
set array_x     0.0
set array_y     14.0
set bus_y       12.5
set string_x    104.0
set string_y    16.5
set rows_x      118.0
set rows_y      16.0
set bias_pitch  1.1
set tri_pitch   1.1

proc size {name key} {
    return [mos::microns [dict get [lindex [dict get $::netlist $name] 2] $key]]
}

load $top -force
drc off
box 0um 0um 0um 0um

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Rows 1 and 2 of columns 1 to 3 hold the four integrator units (I) and the two
# coupling units (C) about one centre, and a ring of dummies (D) surrounds them.
set plan {
    {D D D D D}
    {D I C I D}
    {D I C I D}
    {D D D D D}
}
set unit_side [size XCI1 w]
set unit_half [expr {$unit_side / 2.0 + 0.6}]
set contact_half [expr {$unit_side / 2.0 - 0.2}]

proc unit_centre {column row} {
    global array_x array_y cap_pitch unit_half
    return [list [expr {$array_x + $column * $cap_pitch + $unit_half}] \
        [expr {$array_y + $row * $cap_pitch + $unit_half}]]
}

set count 0
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        lassign [unit_centre $column $row] x y
        draw::device cap_cmim xc[incr count] [expr {$x - $unit_half}] [expr {$y - $unit_half}] \
            w $unit_side l $unit_side
    }
}

# Bottom plates: units of one net are strapped across the gap on Metal5
proc role {column row} {
    return [lindex $::plan $row $column]
}
proc bottom_net {column row} {
    return [expr {[role $column $row] eq "C" ? "gate" : "vss"}]
}
proc top_net {column row} {
    return [expr {[role $column $row] eq "D" ? "vss" : "tri"}]
}

set gap_low  [expr {$unit_half}]
set gap_high [expr {$cap_pitch - $unit_half}]
set contact_low  [expr {$contact_half}]
set contact_high [expr {$cap_pitch - $contact_half}]
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        lassign [unit_centre $column $row] x y
        foreach {next_column next_row} [list [expr {$column + 1}] $row $column [expr {$row + 1}]] {
            if {$next_column > 4 || $next_row > 3} continue
            set across_x [expr {$next_column > $column}]
            if {[bottom_net $column $row] eq [bottom_net $next_column $next_row]} {
                if {$across_x} {
                    draw::rect metal5 [expr {$x + $gap_low}] [expr {$y - 2}] \
                        [expr {$x + $gap_high}] [expr {$y + 2}]
                } else {
                    draw::rect metal5 [expr {$x - 2}] [expr {$y + $gap_low}] \
                        [expr {$x + 2}] [expr {$y + $gap_high}]
                }
            }
            if {[top_net $column $row] eq [top_net $next_column $next_row]} {
                if {$across_x} {
                    draw::rect metal6 [expr {$x + $contact_low}] [expr {$y - 2}] \
                        [expr {$x + $contact_high}] [expr {$y + 2}]
                } else {
                    draw::rect metal6 [expr {$x - 2}] [expr {$y + $contact_low}] \
                        [expr {$x + 2}] [expr {$y + $contact_high}]
                }
            }
        }
    }
}

# Dummy top plates to their bottom plates, on tabs outside the ring where the
# TopVia1 clears the MIM contacts by more than 1.17 um
foreach {column row side} {0 1 -1 4 2 1} {
    lassign [unit_centre $column $row] x y
    set edge [expr {$x + $side * $unit_half}]
    set outer [expr {$edge + $side * 2.6}]
    draw::rect metal5 $edge [expr {$y - 1.0}] $outer [expr {$y + 1.0}]
    draw::rect metal6 [expr {$x + $side * ($contact_half - 0.5)}] [expr {$y - 1.0}] \
        $outer [expr {$y + 1.0}]
    draw::via via5 [expr {$edge + $side * 1.6}] $y
}

# Coupling bottom plates leave on Metal4, from the gap between the two units
lassign [unit_centre 2 1] coupling_x coupling_y
set gate_y [expr {$coupling_y + $cap_pitch / 2.0}]
draw::via via4 [expr {$coupling_x - 0.5}] $gate_y
draw::via via4 [expr {$coupling_x + 0.5}] $gate_y

# Top plates leave on TopMetal2 over the ring
lassign [unit_centre 3 1] tri_x tri_y
set tri_exit_x [expr {$array_x + 5 * $cap_pitch + 2.5}]
draw::via via6 $tri_x $tri_y
draw::wire metal7 2.0 [list $tri_x $tri_y $tri_exit_x $tri_y]
draw::via via6 $tri_exit_x $tri_y
draw::stack $tri_exit_x $tri_y 2 6
draw::label tri metal7 $tri_x [expr {$tri_y - 1}] [expr {$tri_x + 2}] [expr {$tri_y + 1}]

# Array vss down to the bus
lassign [unit_centre 2 0] x y
draw::rect metal5 [expr {$x - 2}] [expr {$bus_y - 0.3}] [expr {$x + 2}] [expr {$y - $unit_half}]
draw::stack $x $bus_y 1 5

# ------------------------------------------------------------------------------
# Integrator string
# ------------------------------------------------------------------------------
# Columns 1 to 8 are the segments, in series through alternate ends, with a
# dummy column at each end.
set segment_w [size XRI1 w]
set segment_l [size XRI1 l]
set ends {}
for {set column 0} {$column < 10} {incr column} {
    set x [expr {$string_x + $column * $tri_pitch}]
    set bounds [draw::device rppd xri$column $x $string_y w $segment_w l $segment_l bar 0 guard 0]
    lassign $bounds left bottom right upper
    set centre [expr {($left + $right) / 2.0}]
    lappend ends [list $centre [expr {$bottom + 0.15}] [expr {$upper - 0.15}]]
}
for {set column 1} {$column < 8} {incr column} {
    lassign [lindex $ends $column] x1 low1 high1
    lassign [lindex $ends [expr {$column + 1}]] x2
    set y [expr {$column % 2 ? $high1 : $low1}]
    draw::wire metal2 0.36 [list $x1 $y $x2 $y]
    set middle [expr {($x1 + $x2) / 2.0}]
    draw::label ri$column metal2 [expr {$middle - 0.1}] [expr {$y - 0.1}] [expr {$middle + 0.1}] [expr {$y + 0.1}]
}
foreach column {0 9} {
    lassign [lindex $ends $column] x low high
    draw::wire metal2 0.36 [list $x $high $x $bus_y]
    draw::via via1 $x $bus_y
}

lassign [lindex $ends 1] in_x in_y
draw::wire metal2 0.36 [list $in_x $in_y $in_x [expr {$bus_y + 0.9}]]
draw::label in metal2 [expr {$in_x - 0.18}] [expr {$bus_y + 0.6}] \
    [expr {$in_x + 0.18}] [expr {$bus_y + 0.9}]

lassign [lindex $ends 8] end_x end_y
set tri_route_y [expr {$string_y - 0.6}]
draw::wire metal2 0.2 [list $tri_exit_x $tri_y $tri_exit_x $tri_route_y]
draw::via via2 $tri_exit_x $tri_route_y
draw::wire metal3 0.2 [list $tri_exit_x $tri_route_y $end_x $tri_route_y]
draw::via via2 $end_x $tri_route_y
draw::wire metal2 0.36 [list $end_x $tri_route_y $end_x $end_y]

# ------------------------------------------------------------------------------
# Bias string
# ------------------------------------------------------------------------------
# Rows 1 to 8 are the segments, turned along x below the array, with a dummy
# row at each end.
set segment_w [size XRB1 w]
set segment_l [size XRB1 l]
set ends {}
for {set row 0} {$row < 10} {incr row} {
    set y [expr {0.5 + $row * $bias_pitch}]
    draw::device rppd xrb$row 0 0 w $segment_w l $segment_l bar 0 guard 0
    lassign [draw::turn xrb$row 0 $y] left bottom right upper
    set centre [expr {($bottom + $upper) / 2.0}]
    lappend ends [list $centre [expr {$left + 0.15}] [expr {$right - 0.15}]]
}
for {set row 1} {$row < 8} {incr row} {
    lassign [lindex $ends $row] y1 left1 right1
    lassign [lindex $ends [expr {$row + 1}]] y2
    set x [expr {$row % 2 ? $right1 : $left1}]
    draw::wire metal2 0.36 [list $x $y1 $x $y2]
    set middle [expr {($y1 + $y2) / 2.0}]
    draw::label rb$row metal2 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

# Dummy rows shorted and tied to vss, the lower one round the right end
lassign [lindex $ends 0] y left right
set bias_right [expr {$right + 1.6}]
draw::wire metal2 0.36 [list $left $y $bias_right $y $bias_right $bus_y]
draw::via via1 $bias_right $bus_y
lassign [lindex $ends 9] y left right
draw::wire metal2 0.36 [list $left $y $right $y]
draw::wire metal2 0.36 [list [expr {($left + $right) / 2.0}] $y [expr {($left + $right) / 2.0}] $bus_y]
draw::via via1 [expr {($left + $right) / 2.0}] $bus_y

lassign [lindex $ends 1] bias_y bias_x
draw::wire metal2 0.36 [list $bias_x $bias_y [expr {$bias_x - 1.2}] $bias_y]
draw::label bias metal2 [expr {$bias_x - 1.2}] [expr {$bias_y - 0.18}] \
    [expr {$bias_x - 0.8}] [expr {$bias_y + 0.18}]

# Gate node: string end, coupling plates and amplifier input on one Metal4 line
lassign [lindex $ends 8] string_gate_y string_gate_x
set gate_left [expr {$array_x - 1.5}]
draw::stack $string_gate_x $string_gate_y 2 4
draw::wire metal4 0.4 [list $string_gate_x $string_gate_y $gate_left $string_gate_y \
    $gate_left $gate_y]

# ------------------------------------------------------------------------------
# Transistor rows and their connections
# ------------------------------------------------------------------------------
set rows [mos::block $top $netlist $columns $leaving $rows_x $rows_y]
mos::substrate_tie $rows

# vss rail to the bus
set rail_left [dict get $rows left]
draw::wire metal1 0.4 [list [expr {$rail_left + 0.2}] [dict get $rows vss_rail] \
    [expr {$rail_left + 0.2}] $bus_y]
draw::wire metal1 0.4 [list [expr {$gate_left - 0.5}] $bus_y [expr {$bias_right + 0.5}] $bus_y]
draw::label vss metal1 [expr {$rail_left}] [expr {[dict get $rows vss_rail] - 0.2}] \
    [expr {$rail_left + 0.4}] [expr {[dict get $rows vss_rail] + 0.2}]
draw::label vdd metal1 [expr {$rail_left}] [expr {[dict get $rows vdd_rail] - 0.2}] \
    [expr {$rail_left + 0.4}] [expr {[dict get $rows vdd_rail] + 0.2}]

lassign [dict get $rows ends gate] x y
draw::wire metal2 0.2 [list $x $y $x $gate_y]
draw::stack $x $gate_y 2 4
draw::wire metal4 0.4 [list $gate_left $gate_y $x $gate_y]
draw::label gate metal4 [expr {$gate_left - 0.2}] [expr {$gate_y - 0.2}] \
    [expr {$gate_left + 0.2}] [expr {$gate_y + 0.2}]

lassign [dict get $rows ends out] x y
draw::label out metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y

lassign [dict get $rows ends park] x y
draw::label park metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y

# The park switch's tap. Its lane runs down on Metal2 past the vss rail and
# the bus, turns to Metal3 above the string's shorted dummy row, and lands on
# the Via1 pad of the tap's upper resistor at the string's turn, where the
# Via2 pad adds no Metal2 edge: the turn between the two Via1 pads is too
# short to hold a pad of its own.
lassign [dict get $rows ends $park_tap] tap_lane_x tap_lane_top
set tap_index [string range $park_tap 2 end]
lassign [lindex $ends $tap_index] - tap_left tap_right
lassign [lindex $ends [expr {$tap_index + 1}]] tap_y2
set tap_x [expr {($tap_index % 2 ? $tap_right : $tap_left) - 0.04}]
set tap_y [expr {$tap_y2 + 0.23}]
set tap_drop_y [expr {$bus_y - 0.5}]
draw::wire metal2 0.2 [list $tap_lane_x $tap_lane_top $tap_lane_x $tap_drop_y]
draw::via via2 $tap_lane_x $tap_drop_y
draw::wire metal3 0.2 [list $tap_lane_x $tap_drop_y $tap_lane_x $tap_y $tap_x $tap_y]
draw::via via2 $tap_x $tap_y

# Replica hold capacitor above the rows, top plate to trip
set hold_side [size XCBR w]
set hold_half [expr {$hold_side / 2.0 + 0.6}]
lassign [dict get $rows ends trip] trip_x trip_y
set hold_x [expr {$rows_x + 2.0 + $hold_half}]
set hold_y [expr {$trip_y + 0.2 + $hold_half}]
draw::device cap_cmim xchold [expr {$hold_x - $hold_half}] [expr {$hold_y - $hold_half}] \
    w $hold_side l $hold_side
set hold_tap_x [expr {$hold_x + $hold_half + 1.5}]
draw::rect metal6 [expr {$hold_x + $hold_side / 2.0 - 0.4}] [expr {$hold_y - 1.0}] \
    [expr {$hold_tap_x + 0.82}] [expr {$hold_y + 1.0}]
draw::stack $hold_tap_x $hold_y 3 6
draw::wire metal3 0.2 [list $hold_tap_x $hold_y $trip_x $hold_y]
draw::via via2 $trip_x $hold_y
draw::wire metal2 0.2 [list $trip_x $hold_y $trip_x $trip_y]
draw::label trip metal2 [expr {$trip_x - 0.1}] [expr {$trip_y - 0.2}] [expr {$trip_x + 0.1}] $trip_y

# Hold capacitor bottom plate to the array on Metal5, clear of the tri stack.
# The strap lands on the side of one ring unit of column 4, never across the
# gap between two of them, and on the hold capacitor's own plate.
set strap_low [expr {$hold_y - $hold_half + 0.5}]
set hold_top  [expr {$hold_y + $hold_half - 0.5}]
set strap_unit ""
for {set row 0} {$row < 4} {incr row} {
    lassign [unit_centre 4 $row] x y
    set unit_low  [expr {$y - $unit_half + 0.5}]
    set unit_high [expr {$y + $unit_half - 0.5}]
    if {$strap_low + 1.0 <= $unit_high} {
        set strap_low [expr {max($strap_low, $unit_low)}]
        set strap_unit $row
        break
    }
}
if {$strap_unit eq "" || $strap_low + 1.0 > $hold_top} {
    error "hold capacitor strap at $strap_low um finds no ring unit beside the hold capacitor"
}
if {abs($strap_low + 0.5 - $tri_y) < 2.0} {
    error "hold capacitor strap at $strap_low um meets the tri stack at $tri_y um"
}
draw::rect metal5 [expr {$x + $unit_half}] $strap_low [expr {$hold_x - $hold_half}] \
    [expr {$strap_low + 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/$top.gds
puts "$top: [box values] um"
quit -noprompt
