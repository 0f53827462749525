# ==============================================================================
# dbl_line.tcl    layout of the two-channel current-starved delay line
# ==============================================================================
# Usage, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/dbl_line.tcl
# Writes build/layout/dbl_line.gds.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here mos.tcl]
source [file join $here line.tcl]

set top     dbl_line
set netlist [mos::read_netlist cells/dbl_line.spice $top]

# Stage blocks from left to right, the bias between stages 2 and 3
set blocks {R1 Q1 R2 Q2 R3 Q3 R4 Q4}
array set channel_net {R ref Q quad}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# The starved inverters, the bias and the buffers share one row block, each
# stage of the trimmed channel beside the same stage of the fixed one. The load
# switches sit in short rows right under the capacitor array instead, because
# every femtofarad on a bottom plate node is load that an open switch cannot
# release: 8 fF on each cut the schematic's span at ff from 6.6 to 4.2 ns.
set columns {}
foreach name [lrange $blocks 0 3] {
    lappend columns XMNS$name/XMPS$name XMN$name/XMP$name
}
lappend columns XMNRE/XMPRE XMNBA/XMPBL XMNBC*/XMPBD XMNBD/XMPBM
foreach name [lrange $blocks 4 7] {
    lappend columns XMNS$name/XMPS$name XMN$name/XMP$name
}
lappend columns XMNBR*/XMPBR* XMNBQ*/XMPBQ*

set ports {ref_in quad_in ref_out quad_out dly0 dly1 dly2 dly3}
set leaving {ref_in quad_in ref_out quad_out vbn vbp}
set switch_leaving {dly0 dly1 dly2 dly3 vdd}
set stage_nets {}
foreach name $blocks {
    set net $channel_net([string index $name 0])[string index $name 1]
    lappend stage_nets $net
    lappend leaving $net
}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
set unit_pitch_x  3.8
set unit_pitch_y  4.0
set track_pitch   0.65
set vss_spine_x  -2.6
set vdd_stack_x  -1.8
set vbp_spine_x  -1.0
set vbn_spine_x  -4.9
set decap_right  -6.5
set string_top   -1.6
set string_pitch  1.1

# Array columns of each stage block, three units wide; the rest are dummies
array set block_column {R1 1 Q1 4 R2 7 Q2 10 R3 13 Q3 16 R4 19 Q4 22}
set dummy_columns {0 25}
set column_count  26
set dummy_row     3

set switch_devices [dict filter $netlist key XML*]
set row_devices    [dict remove $netlist {*}[dict keys $switch_devices]]

proc size {name} {
    return [mos::microns [dict get [lindex [dict get $::netlist $name] 2] w]]
}

load $top -force
drc off
box 0um 0um 0um 0um

set rows [mos::block $top $row_devices $columns $leaving 0.0 0.0]
mos::substrate_tie $rows
set row_lane_end [lindex [dict get $rows ends ref1] 1]
set gap_track [dict create vbn [expr {$row_lane_end + 0.65}] vbp [expr {$row_lane_end + 1.3}]]

# The array is centred over the inverter rows, and each pair of stages has a
# switch row of its own under its part of the array. A row is drawn upright and
# then turned upside down, so that the drains and their short stubs face the
# array.
set array_x [line::grid [expr {([dict get $rows left] + [dict get $rows right]) / 2.0 \
    - $column_count * $unit_pitch_x / 2.0}]]
set dly_track {}
foreach bit {0 1 2 3} {
    lappend dly_track [expr {$row_lane_end + 1.95 + $bit * 0.65}]
}
set switch_bottom [expr {$row_lane_end + 4.6}]
set pairs {}
foreach stage {1 2 3 4} {
    set centre [expr {$array_x + ($block_column(R$stage) + 2.5) * $unit_pitch_x}]
    set devices [dict filter $switch_devices script {name device} {
        string match XML?${stage}B* $name
    }]
    set pair [mos::block $top $devices [list XMLR${stage}B* XMLQ${stage}B*] \
        $switch_leaving [line::grid [expr {$centre - 6.5}]] $switch_bottom]
    mos::substrate_tie $pair
    set pair [line::flip $pair]

    # The vdd gates of the fixed channel take vdd from the rail that their
    # lane crosses.
    lassign [dict get $pair ends vdd] x
    draw::via via1 [line::grid $x] [line::grid [dict get $pair vdd_rail]]

    # Code lanes down to their tracks in the gap
    foreach bit {0 1 2 3} {
        lassign [dict get $pair ends dly$bit] x end_y
        set y [lindex $dly_track $bit]
        draw::wire metal2 0.2 [list $x $end_y $x $y]
        draw::via via2 $x $y
    }
    lappend pairs $pair
}
set switches [lindex $pairs 0]
set switch_right [dict get [lindex $pairs end] right]
set switch_top [dict get $switches top]

# Rails and code tracks from pair to pair
foreach left [lrange $pairs 0 end-1] right [lrange $pairs 1 end] {
    foreach rail {vss_rail vdd_rail} {
        set y [dict get $left $rail]
        draw::wire metal1 0.4 [list [dict get $left right] $y [dict get $right left] $y]
    }
}
foreach bit {0 1 2 3} {
    set first [lindex [dict get $switches ends dly$bit] 0]
    set last  [lindex [dict get [lindex $pairs end] ends dly$bit] 0]
    set y [lindex $dly_track $bit]
    draw::wire metal3 0.2 [list $first $y $last $y]
}

# ------------------------------------------------------------------------------
# Capacitor plan
# ------------------------------------------------------------------------------
# Units of a stage block by column and row from its lower left:
#   row 2   bit3  bit3  bit2
#   row 1   bit3  bit3  bit2
#   row 0   bit0  bit1  extra
# The extra slot holds the pre-load of the trimmed channel, the extra quarter
# unit of fixed stages 2 and 3, and on fixed stages 1 and 4 a dummy whose two
# plates both go to the stage node, so each pair of stages sees the same array.
proc unit_x {column} {
    return [expr {$::array_x + ($column + 0.5) * $::unit_pitch_x}]
}
proc unit_y {row} {
    return [expr {$::array_bottom + ($row + 0.5) * $::unit_pitch_y}]
}

set units {}
set drawn {}
foreach name $blocks {
    set letter [string index $name 0]
    set stage  [string index $name 1]
    set net $channel_net($letter)$stage
    set first $block_column($name)
    set prefix XC$letter$stage

    set plan [list \
        0 0 ${prefix}B0  ${net}_bit0 \
        1 0 ${prefix}B1A ${net}_bit1 \
        2 1 ${prefix}B2A ${net}_bit2  2 2 ${prefix}B2B ${net}_bit2 \
        0 1 ${prefix}B3A ${net}_bit3  1 1 ${prefix}B3B ${net}_bit3 \
        0 2 ${prefix}B3C ${net}_bit3  1 2 ${prefix}B3D ${net}_bit3]
    if {[dict exists $netlist ${prefix}P1]} {
        lappend plan 2 0 ${prefix}P1 vss
    } elseif {[dict exists $netlist ${prefix}X]} {
        lappend plan 2 0 ${prefix}X vss
    } else {
        lappend plan 2 0 {} $net
    }
    foreach {column row device bottom} $plan {
        set side [expr {$device eq "" ? 2.04 : [size $device]}]
        if {$device ne ""} {
            lassign [dict get $netlist $device] model nets
            if {$nets ne [list $net $bottom]} {
                error "$device has nets $nets, the plan expects $net $bottom"
            }
            lappend drawn $device
        }
        lappend units [list [expr {$first + $column}] $row $side \
            [string tolower [expr {$device eq "" ? "xcd$name" : $device}]] $net $bottom]
    }
}
dict for {name device} $netlist {
    if {[lindex $device 0] eq "cap_cmim" && $name ni $drawn && $name ni {XCDN XCDP}} {
        error "cmim $name has no place in the array"
    }
}

# ------------------------------------------------------------------------------
# Channel between the switch row and the array
# ------------------------------------------------------------------------------
# Each net meets the channel at Metal4 points, up, down or point as line.tcl
# describes. Bottom plates take their via in the Metal5 margin below the unit,
# bit3 and bit2 reached from under row 0, and a top plate from a strip below
# its block.
set points [dict create]
proc reach {net kind x {target {}}} {
    dict lappend ::points $net [list $kind $x $target]
}

foreach name $blocks {
    set first $block_column($name)
    set net $channel_net([string index $name 0])[string index $name 1]
    set x0 [unit_x $first]
    set x1 [unit_x [expr {$first + 1}]]
    set x2 [unit_x [expr {$first + 2}]]
    foreach unit $units {
        lassign $unit column row side device upper bottom
        if {$column < $first || $column > $first + 2 || $row != 0} continue
        set offset [expr {$side / 2.0 + 0.3}]
        set x [lindex [list [expr {$x0 - 0.6}] $x1 [expr {$x2 - 0.6}]] [expr {$column - $first}]]
        reach $bottom up $x [list 0 $offset]
    }
    reach ${net}_bit3 up [expr {$x0 + 0.6}] {1 1.32}
    reach ${net}_bit2 up [expr {$x2 + 0.6}] {1 1.32}
    reach $net up [expr {$x1 + 1.0}] strip
}
foreach column $dummy_columns {
    reach vss up [expr {[unit_x $column] - 0.6}] {0 1.32}
}

# vss joins the channel from the switch row's rail, right of the row where no
# drop is near
set vss_x [line::grid [expr {$switch_right + 0.5}]]
while {[line::near $points $vss_x]} {
    set vss_x [expr {$vss_x + 0.7}]
}
reach vss down $vss_x [dict get $switches vss_rail]

# Switch risers start 0.5 um aside on Metal3, because Magic drops a via3
# stacked on a flipped via2 that sits half a grid step off. They take the side
# where no other net has a Metal4 point.
foreach net $stage_nets {
    foreach bit {0 1 2 3} {
        lassign [line::track_point ${net}_bit$bit] x y
        set y [line::grid $y]
        set chosen [line::grid [expr {$x + 0.5}]]
        set other  [line::grid [expr {$x - 0.5}]]
        if {[line::near $points $chosen ${net}_bit$bit]
                && ![line::near $points $other ${net}_bit$bit]} {
            set chosen $other
        }
        draw::wire metal3 0.4 [list $x $y $chosen $y]
        reach ${net}_bit$bit down $chosen $y
    }
}

# Stage risers on Metal5 step aside at their track to a place where no other
# net has a Metal4 point, short of the next stage's riser
foreach net $stage_nets {
    set lane_x [line::grid [lindex [dict get $rows ends $net] 0]]
    set chosen ""
    for {set step 0} {$step <= 80} {incr step} {
        set x [line::grid [expr {$lane_x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.1}]]
        set clear [expr {![line::near $points $x]}]
        foreach neighbour $stage_nets {
            set other_x [lindex [dict get $rows ends $neighbour] 0]
            if {$neighbour ne $net && $other_x > min($x, $lane_x) - 0.6
                    && $other_x < max($x, $lane_x) + 0.6} {
                set clear 0
            }
        }
        if {$clear} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        error "no place for the $net riser near $lane_x um"
    }
    reach $net point $chosen $lane_x
}

lassign [line::tracks $points] track level interval
set track_base   [line::grid [expr {$switch_top + 0.8}]]
set array_bottom [line::grid [expr {$track_base + ($level - 1) * $track_pitch + 4.2}]]
set strip_y      [expr {[unit_y 0] - 1.02 - 2.1}]

proc track_y {net} {
    return [expr {$::track_base + [dict get $::track $net] * $::track_pitch}]
}

dict for {net items} $points {
    set y [track_y $net]
    lassign [dict get $interval $net] left right
    draw::wire metal3 0.2 [list $left $y $right $y]
    foreach item $items {
        lassign $item kind x target
        draw::via via3 $x $y
        switch $kind {
            up {
                if {$target eq "strip"} {
                    draw::wire metal4 0.2 [list $x $y $x $strip_y]
                    draw::stack $x $strip_y 4 6
                } else {
                    lassign $target row offset
                    set target_y [expr {[unit_y $row] - $offset}]
                    draw::wire metal4 0.2 [list $x $y $x $target_y]
                    draw::via via4 $x $target_y
                }
            }
            down {
                draw::wire metal4 0.3 [list $x $target $x $y]
                if {$net eq "vss"} {
                    draw::wire metal1 0.4 [list $switch_right $target [expr {$x + 0.3}] $target]
                    draw::stack $x $target 1 4
                } else {
                    draw::via via3 $x $target
                }
            }
            point {
                draw::stack $target [line::grid $row_lane_end] 2 5
                draw::wire metal5 0.3 [list $target $row_lane_end $target $y $x $y]
                draw::via via4 $x $y
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# The generator's MIM contact keeps 0.2 um inside the plate, which leaves a
# 1.43 um quarter unit too small for one Vmim cut and its top plate open. The
# contact keeps 0.145 um here instead, still 0.5 um from the cut to the MIM edge.
foreach unit $units {
    lassign $unit column row side device
    set half [expr {$side / 2.0 + 0.6}]
    set surround [expr {$side < 2.0 ? 0.145 : 0.2}]
    draw::device cap_cmim $device [expr {[unit_x $column] - $half}] [expr {[unit_y $row] - $half}] \
        w $side l $side wmin 1.14 lmin 1.14 cap_surround $surround
}

# Bottom plates of the multi-unit bits, and one top plate for every block
# reaching down to its contact strip
foreach name $blocks {
    set first $block_column($name)
    set x0 [unit_x $first]
    set x1 [unit_x [expr {$first + 1}]]
    set x2 [unit_x [expr {$first + 2}]]
    draw::rect metal5 [expr {$x0 - 1.62}] [expr {[unit_y 1] - 1.62}] \
        [expr {$x1 + 1.62}] [expr {[unit_y 2] + 1.62}]
    draw::rect metal5 [expr {$x2 - 1.62}] [expr {[unit_y 1] - 1.62}] \
        [expr {$x2 + 1.62}] [expr {[unit_y 2] + 1.62}]
    draw::rect metal6 [expr {$x0 - 1.02}] [expr {$strip_y - 0.82}] \
        [expr {$x2 + 1.02}] [expr {[unit_y 2] + 1.02}]
}

# Dummies: the top row and both end columns, one connected vss plate pair
set count 0
set dummy_units {}
for {set column 0} {$column < $column_count} {incr column} {
    lappend dummy_units [list $column $dummy_row]
}
foreach column $dummy_columns {
    for {set row 0} {$row < $dummy_row} {incr row} {
        lappend dummy_units [list $column $row]
    }
}
foreach unit $dummy_units {
    lassign $unit column row
    draw::device cap_cmim xcdummy[incr count] [expr {[unit_x $column] - 1.62}] \
        [expr {[unit_y $row] - 1.62}] w 2.04 l 2.04
}
set first_x [unit_x 0]
set last_x  [unit_x [expr {$column_count - 1}]]
set row_y   [unit_y $dummy_row]
draw::rect metal5 [expr {$first_x - 1.62}] [expr {$row_y - 1.62}] \
    [expr {$last_x + 1.62}] [expr {$row_y + 1.62}]
draw::rect metal6 [expr {$first_x - 1.02}] [expr {$row_y - 1.02}] \
    [expr {$last_x + 1.02}] [expr {$row_y + 1.02}]
foreach {left right} {0 0 25 25} {
    set left_x  [unit_x $left]
    set right_x [unit_x $right]
    draw::rect metal5 [expr {$left_x - 1.62}] [expr {[unit_y 0] - 1.62}] \
        [expr {$right_x + 1.62}] [expr {$row_y + 1.62}]
    draw::rect metal6 [expr {$left_x - 1.02}] [expr {[unit_y 0] - 1.02}] \
        [expr {$right_x + 1.02}] [expr {$row_y + 1.02}]
}

# Dummy top plates to their bottom plates on a tab left of the array, where the
# TopVia1 clears the MIM contacts by more than 1.17 um
set tab_y [unit_y 1]
set edge [expr {$first_x - 1.62}]
draw::rect metal5 [expr {$edge - 2.6}] [expr {$tab_y - 1.0}] $edge [expr {$tab_y + 1.0}]
draw::rect metal6 [expr {$edge - 2.6}] [expr {$tab_y - 1.0}] [expr {$first_x - 0.3}] [expr {$tab_y + 1.0}]
draw::via via5 [expr {$edge - 1.6}] $tab_y

# ------------------------------------------------------------------------------
# Supplies beside the rows
# ------------------------------------------------------------------------------
set vss_rail [dict get $rows vss_rail]
set vdd_rail [dict get $rows vdd_rail]
set rail_left [dict get $rows left]
draw::wire metal1 0.4 [list [expr {$vss_spine_x - 0.3}] $vss_rail $rail_left $vss_rail]
draw::stack $vss_spine_x $vss_rail 1 4
draw::wire metal1 0.4 [list [expr {$vdd_stack_x - 0.3}] $vdd_rail $rail_left $vdd_rail]
draw::stack $vdd_stack_x $vdd_rail 1 5

# The switch rows' rails join the inverter rows' rails right of both
set rows_right [dict get $rows right]
set last [lindex $pairs end]
set vdd_x [expr {$vss_x + 0.8}]
draw::wire metal1 0.4 [list $rows_right $vss_rail [expr {$vss_x + 0.3}] $vss_rail]
draw::stack $vss_x $vss_rail 1 4
draw::wire metal4 0.3 [list $vss_x $vss_rail $vss_x [dict get $last vss_rail]]
foreach y [list $vdd_rail [dict get $last vdd_rail]] left [list $rows_right [dict get $last right]] {
    draw::wire metal1 0.4 [list $left $y [expr {$vdd_x + 0.3}] $y]
    draw::stack $vdd_x $y 1 4
}
draw::wire metal4 0.3 [list $vdd_x $vdd_rail $vdd_x [dict get $last vdd_rail]]

draw::label vss metal1 $rail_left [expr {$vss_rail - 0.2}] [expr {$rail_left + 0.4}] [expr {$vss_rail + 0.2}]
draw::label vdd metal1 $rail_left [expr {$vdd_rail - 0.2}] [expr {$rail_left + 0.4}] [expr {$vdd_rail + 0.2}]

# ------------------------------------------------------------------------------
# Bias decoupling
# ------------------------------------------------------------------------------
# XCDN holds vbn to vss and XCDP vbp to vdd. Each top plate leaves on a
# TopMetal1 tab to the right and each bottom plate on Metal3 from its margin.
set decap_side [size XCDN]
set decap_half [expr {$decap_side / 2.0 + 0.6}]
set decap_x    [expr {$decap_right - $decap_half}]
set tab_x      [expr {$decap_right + 1.6}]
if {abs($tab_x - $vbn_spine_x) > 0.001} {
    error "decoupling tab at $tab_x um is off the vbn spine at $vbn_spine_x um"
}
foreach {device centre_y bottom_x} [list XCDN [expr {$vss_rail + 0.7 + $decap_half}] $vss_spine_x \
        XCDP [expr {$vss_rail + 2.7 + 3.0 * $decap_half}] $vbp_spine_x] {
    draw::device cap_cmim [string tolower $device] [expr {$decap_x - $decap_half}] \
        [expr {$centre_y - $decap_half}] w $decap_side l $decap_side
    draw::rect metal6 [expr {$decap_x + $decap_side / 2.0 - 0.7}] [expr {$centre_y - 1.0}] \
        [expr {$tab_x + 0.82}] [expr {$centre_y + 1.0}]
    set margin_x [expr {$decap_right - 0.3}]
    set margin_y [expr {$centre_y - 3.0}]
    draw::stack $margin_x $margin_y 3 5
    draw::wire metal3 0.2 [list $margin_x $margin_y $bottom_x $margin_y]
    draw::via via3 $bottom_x $margin_y
    dict set decap_y $device $centre_y
}
draw::wire metal4 0.3 [list $vss_spine_x $vss_rail $vss_spine_x [expr {[dict get $decap_y XCDN] - 3.0}]]

# vbn and vbp leave their lanes to the left between the row blocks
foreach {net spine_x} [list vbn $vbn_spine_x vbp $vbp_spine_x] {
    lassign [dict get $rows ends $net] lane_x
    set y [dict get $gap_track $net]
    draw::wire metal2 0.2 [list $lane_x $row_lane_end $lane_x $y]
    draw::via via2 $lane_x $y
    draw::wire metal3 0.2 [list $lane_x $y $spine_x $y]
    draw::via via3 $spine_x $y
}

# vbn comes down its spine to the XCDN tab, vdd reaches XCDP on Metal5
set vbn_y [dict get $decap_y XCDN]
draw::wire metal4 0.3 [list $vbn_spine_x [dict get $gap_track vbn] $vbn_spine_x $vbn_y]
draw::stack $vbn_spine_x $vbn_y 4 6
set vdd_tab_y [dict get $decap_y XCDP]
draw::via via5 $tab_x $vdd_tab_y
draw::wire metal5 0.4 [list $tab_x $vdd_tab_y $tab_x $vdd_rail $vdd_stack_x $vdd_rail]

# ------------------------------------------------------------------------------
# Bias string
# ------------------------------------------------------------------------------
# Rows 1 to 8 are the segments, turned along x below the transistor rows, with
# a dummy row at each end. Row 8 leaves for vbp and row 1 for vss.
set segment_w [size XRB1]
set segment_l [mos::microns [dict get [lindex [dict get $netlist XRB1] 2] l]]
set ends {}
for {set row 0} {$row < 10} {incr row} {
    set y [expr {$string_top - (9 - $row) * $string_pitch}]
    draw::device rppd xrb$row 0 0 w $segment_w l $segment_l bar 0 guard 0
    lassign [draw::turn xrb$row [expr {$vbp_spine_x - 0.19}] [expr {$y - $segment_w / 2.0}]] \
        left bottom right upper
    lappend ends [list [expr {($bottom + $upper) / 2.0}] [expr {$left + 0.19}] [expr {$right - 0.19}]]
}
for {set row 1} {$row < 8} {incr row} {
    lassign [lindex $ends $row] y1 left1 right1
    lassign [lindex $ends [expr {$row + 1}]] y2
    set x [expr {$row % 2 ? $right1 : $left1}]
    draw::wire metal2 0.36 [list $x $y1 $x $y2]
}
foreach row {0 9} {
    lassign [lindex $ends $row] y left right
    draw::wire metal2 0.36 [list $right $y $left $y $vss_spine_x $y]
}
lassign [lindex $ends 1] y left
draw::wire metal2 0.36 [list $left $y $vss_spine_x $y]
lassign [lindex $ends 0] bottom_y
draw::wire metal2 0.36 [list $vss_spine_x $bottom_y $vss_spine_x $vss_rail]

lassign [lindex $ends 8] vbp_y vbp_x
if {abs($vbp_x - $vbp_spine_x) > 0.001} {
    error "bias string end at $vbp_x um is off the vbp spine at $vbp_spine_x um"
}
draw::stack $vbp_x $vbp_y 2 4
draw::wire metal4 0.3 [list $vbp_spine_x $vbp_y $vbp_spine_x [dict get $gap_track vbp]]

# ------------------------------------------------------------------------------
# Ports at the lane ends
# ------------------------------------------------------------------------------
foreach port $ports {
    set block [expr {[string match dly* $port] ? $switches : $rows}]
    lassign [dict get $block ends $port] x y
    draw::label $port metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/$top.gds
puts "$top: [box values] um"
quit -noprompt
