# ==============================================================================
# mos.tcl    netlist reading and channel-routed transistor rows
# ==============================================================================
# A row block holds, from the bottom, the vss rail, the nmos source and drain
# tracks, the nmos row, the gate tracks, the pmos row, the pmos source and drain
# tracks and the vdd rail. Stubs and lanes are Metal2, tracks Metal3.

namespace eval mos {
    variable track_pitch 0.65
    variable feed_pitch  0.7
    variable rail_height 0.62
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Instances of one subcircuit as a dict: name -> {model nets parameters}
proc mos::read_netlist {path subcircuit} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $subcircuit} {
            set inside 1
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} continue

        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set devices [lindex $words 0] [list $model $nets $parameters]
    }
    if {[dict size $devices] == 0} {
        error "no devices of $subcircuit in $path"
    }
    return $devices
}

# Value in um of a SPICE length such as 0.375u
proc mos::microns {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        error "length $value is not in um"
    }
    return [expr {double($number)}]
}

# Transistors that match a pattern and are not yet used, in netlist order
proc mos::match {devices pattern usedName} {
    upvar 1 $usedName used
    set found {}
    dict for {name device} $devices {
        if {[string match $pattern $name] && $name ni $used
                && [string match sg13_lv_* [lindex $device 0]]} {
            lappend found $name
            lappend used $name
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Generates the cell of one transistor and returns {cell pins}, with pins a dict
# of D S G -> {x y}, the Metal2 pads in the cell's own coordinates. The
# generator's pads on narrow and short devices break the Metal2 spacing, so its
# vias are left out and drawn here instead: the nmos gate leaves at the top and
# its source and drain below the diffusion, the pmos the other way round.
proc mos::cell {model width length top} {
    set type [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    set side [expr {$type eq "nmos" ? -1 : 1}]
    set contacts [expr {$type eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    load $cell
    set labels [dict create]
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x y
        dict set labels $pin [list $x $y]
    }

    set pins [dict create]
    foreach pin {D S} {
        lassign [dict get $labels $pin] x y
        set via_y [expr {$y + $side * ($width / 2.0 + 0.35)}]
        draw::rect metal1 [expr {$x - 0.11}] $y [expr {$x + 0.11}] [expr {$via_y + $side * 0.15}]
        pad $x $via_y
        dict set pins $pin [list $x $via_y]
    }
    # The generator puts the gate contact of a 0.15 um wide, 0.5 um long device
    # 0.305 um from the diffusion centre, where its Metal1 is 0.145 um from the
    # source and drain Metal1. It is moved out to 0.37 um as on other sizes.
    lassign [dict get $labels G] x y
    set centre_y [lindex [dict get $labels D] 1]
    set offset [expr {abs($y - $centre_y)}]
    if {$offset < 0.37} {
        set moved [expr {$centre_y - $side * 0.37}]
        set poly_half [expr {max($length / 2.0, 0.15)}]
        draw::clear polycont,metal1 [expr {$x - 0.25}] [expr {$y - 0.12}] \
            [expr {$x + 0.25}] [expr {$y + 0.12}]
        draw::rect poly [expr {$x - $poly_half}] [expr {$y + $side * 0.15}] \
            [expr {$x + $poly_half}] [expr {$moved - $side * 0.15}]
        draw::rect polycont [expr {$x - 0.08}] [expr {$moved - 0.08}] \
            [expr {$x + 0.08}] [expr {$moved + 0.08}]
        set y $moved
    }

    # Gate pad as wide as the generator's own, grown away from the diffusion
    draw::rect metal1 [expr {$x - 0.215}] [expr {$y + $side * 0.105}] \
        [expr {$x + 0.215}] [expr {$y - $side * 0.195}]
    pad $x $y 0
    dict set pins G [list $x $y]
    dict set pins centre [dict get $labels D]

    load $top
    trim_width $cell $type $width $length $labels $top
    return [list $cell $pins]
}

# Via1 with the least pads that the enclosure rules allow
proc mos::pad {x y {lower 1}} {
    if {$lower} {
        draw::rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    }
    draw::rect metal2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A width such as 0.375 um cannot be drawn about a centre line on the 5 nm
# grid, so the generator draws it 5 nm wider. The strip is taken back off the
# diffusion edge away from the gate contact, and the gate poly is kept across it.
proc mos::trim_width {cell type width length labels top} {
    if {round($width * 200.0) % 2 == 0} return
    set diffusion_y [lindex [dict get $labels D] 1]
    set source_x [lindex [dict get $labels S] 0]
    set edge [expr {$diffusion_y + ($type eq "nmos" ? -1 : 1) * ($width + 0.005) / 2.0}]
    set inner [expr {$edge + ($type eq "nmos" ? 0.005 : -0.005)}]
    set outer [expr {abs($source_x) + 0.3}]
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    load $cell
    draw::clear $diffusion,$type -$outer $edge $outer $inner
    draw::rect poly [expr {-$length / 2.0}] $edge [expr {$length / 2.0}] $inner
    load $top
}

# ------------------------------------------------------------------------------
# Row block
# ------------------------------------------------------------------------------

# Assigns nets to tracks. intervals is a dict net -> {left right}; returns a
# dict net -> track index, from first, where nets that do not overlap share a
# track.
proc mos::pack {intervals first} {
    set order [lsort -real -index 1 [lmap {net span} $intervals {list $net [lindex $span 0]}]]
    set ends {}
    set index [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $intervals $net] left right
        set chosen -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {$left > [lindex $ends $track] + 0.8} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set index $net [expr {$first + $chosen}]
    }
    return [list $index [expr {$first + [llength $ends]}]]
}

# Draws the rows at lower left x0 y0. A column entry is a pattern, one column
# for each transistor it matches, or NMOS/PMOS, which pairs the matches in
# shared columns. Each entry is a group, and after it come the feedthrough
# lanes of the nets that first appear in it. external lists the nets that leave
# the block, whose lanes end 1.2 um above the vdd rail. Returns a dict with the
# bounds, rail centres, lane ends and group spans.
proc mos::block {top devices columns external x0 y0} {
    variable track_pitch
    variable feed_pitch
    variable rail_height

    # Groups of columns, each column one or two transistors
    set used {}
    set groups {}
    foreach entry $columns {
        set lists [lmap pattern [split $entry /] {match $devices $pattern used}]
        set group {}
        if {[llength $lists] == 2} {
            lassign $lists lower upper
            set count [expr {max([llength $lower], [llength $upper])}]
            for {set index 0} {$index < $count} {incr index} {
                lappend group [concat [lrange $lower $index $index] [lrange $upper $index $index]]
            }
        } else {
            foreach name [lindex $lists 0] {
                lappend group [list $name]
            }
        }
        lappend groups [list $entry $group]
    }
    dict for {name device} $devices {
        if {[string match sg13_lv_* [lindex $device 0]] && $name ni $used} {
            error "transistor $name has no place in the row table"
        }
    }

    # Cells, and the zones that each net reaches
    set cells [dict create]
    set zones [dict create]
    foreach name $used {
        lassign [dict get $devices $name] model nets parameters
        set type [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        set width  [microns [dict get $parameters w]]
        set length [microns [dict get $parameters l]]
        lassign [cell $model $width $length $top] cell pins
        dict set cells $name [dict create cell $cell pins $pins type $type width $width nets $nets]
        lassign $nets drain gate source
        foreach net [list $drain $source] {
            if {$type eq "nmos"} {
                set zone [expr {$net eq "vss" ? "vss" : "B"}]
            } else {
                set zone [expr {$net eq "vdd" ? "vdd" : "T"}]
            }
            if {![dict exists $zones $net] || $zone ni [dict get $zones $net]} {
                dict lappend zones $net $zone
            }
        }
        if {![dict exists $zones $gate] || "M" ni [dict get $zones $gate]} {
            dict lappend zones $gate M
        }
    }
    foreach net $external {
        if {![dict exists $zones $net]} {
            error "net $net leaves the rows but no transistor has it"
        }
    }
    set laned {}
    dict for {net reached} $zones {
        if {$net in $external || [llength $reached] > 1} {
            lappend laned $net
        }
    }

    # Columns and lanes from left to right
    set x $x0
    set lane_x [dict create]
    set spans {}
    set centres [dict create]
    foreach item $groups {
        lassign $item entry group
        set left $x
        foreach column $group {
            set half 0.0
            foreach name $column {
                lassign [dict get $cells $name pins S] source_x
                set half [expr {max($half, abs($source_x) + 0.5)}]
            }
            foreach name $column {
                dict set centres $name [expr {$x + $half}]
            }
            set x [expr {$x + 2.0 * $half}]
        }
        foreach column $group {
            foreach name $column {
                foreach net [dict get $cells $name nets] {
                    if {$net in $laned && ![dict exists $lane_x $net]} {
                        dict set lane_x $net [expr {$x + 0.35}]
                        set x [expr {$x + $feed_pitch}]
                    }
                }
            }
        }
        lappend spans [list $entry $left $x]
    }
    set right_x [expr {$x + 0.3}]

    # Stubs: {net zone x offset type}, offset from the row centre
    set stubs {}
    foreach name $used {
        set device [dict get $cells $name]
        set type [dict get $device type]
        set centre [dict get $centres $name]
        lassign [dict get $device nets] drain gate source
        lassign [dict get $device pins centre] cx cy
        foreach {net pin} [list $drain D $source S] {
            lassign [dict get $device pins $pin] px py
            if {$type eq "nmos"} {
                set zone [expr {$net eq "vss" ? "vss" : "B"}]
            } else {
                set zone [expr {$net eq "vdd" ? "vdd" : "T"}]
            }
            lappend stubs [list $net $zone [expr {$centre + $px}] [expr {$py - $cy}] $type]
        }
        lassign [dict get $device pins G] gx gy
        lappend stubs [list $gate M [expr {$centre + $gx}] [expr {$gy - $cy}] $type]
    }

    # Tracks. Gate nets of nmos only lie lowest and of pmos only highest, so a
    # shared column's two gate stubs never overlap.
    set intervals [dict create B {} T {} M0 {} M1 {} M2 {}]
    set gate_of [dict create]
    foreach stub $stubs {
        lassign $stub net zone pin_x offset type
        if {$zone eq "M"} {
            dict set gate_of $net $type 1
        }
    }
    foreach stub $stubs {
        lassign $stub net zone pin_x
        if {$zone in {vss vdd}} continue
        if {$zone eq "M"} {
            set kinds [dict keys [dict get $gate_of $net]]
            set zone M[expr {[llength $kinds] == 2 ? 1 : ($kinds eq "nmos" ? 0 : 2)}]
        }
        set span [expr {[dict exists $intervals $zone $net] ? [dict get $intervals $zone $net] : [list $pin_x $pin_x]}]
        lassign $span left right
        dict set intervals $zone $net [list [expr {min($left, $pin_x)}] [expr {max($right, $pin_x)}]]
    }
    dict for {zone nets} $intervals {
        dict for {net span} $nets {
            if {[dict exists $lane_x $net]} {
                lassign $span left right
                set lane [dict get $lane_x $net]
                dict set intervals $zone $net [list [expr {min($left, $lane)}] [expr {max($right, $lane)}]]
            }
        }
    }
    lassign [pack [dict get $intervals B] 0] track_b count_b
    lassign [pack [dict get $intervals M0] 0] track_m0 count_m
    lassign [pack [dict get $intervals M1] $count_m] track_m1 count_m
    lassign [pack [dict get $intervals M2] $count_m] track_m2 count_m
    set track_m [dict merge $track_m0 $track_m1 $track_m2]
    foreach item $groups {
        foreach column [lindex $item 1] {
            if {[llength $column] != 2} continue
            lassign [lmap name $column {lindex [dict get $cells $name nets] 1}] lower upper
            if {$lower ne $upper && [dict get $track_m $lower] >= [dict get $track_m $upper]} {
                error "column [join $column /] has its nmos gate track above the pmos one"
            }
        }
    }
    lassign [pack [dict get $intervals T] 0] track_t count_t

    # Vertical plan
    set nmos_below 0.0
    set nmos_above 0.0
    set pmos_below 0.0
    set pmos_above 0.0
    foreach stub $stubs {
        lassign $stub net zone pin_x offset type
        if {$type eq "nmos"} {
            set nmos_below [expr {max($nmos_below, -$offset)}]
            set nmos_above [expr {max($nmos_above, $offset)}]
        } else {
            set pmos_below [expr {max($pmos_below, -$offset)}]
            set pmos_above [expr {max($pmos_above, $offset)}]
        }
    }
    foreach name $used {
        # Covers the generator's own NWell, which the gate contact shifts
        set half [expr {[dict get $cells $name width] / 2.0 + 0.7}]
        if {[dict get $cells $name type] eq "pmos"} {
            set pmos_below [expr {max($pmos_below, $half)}]
        }
    }
    set vss_rail [expr {$y0 + $rail_height / 2.0}]
    set track_b_y [expr {$y0 + $rail_height + $track_pitch}]
    set nmos_y [expr {$track_b_y + max($count_b - 1, 0) * $track_pitch + 0.6 + $nmos_below}]
    set track_m_y [expr {$nmos_y + $nmos_above + 0.6}]
    set pmos_y [expr {$track_m_y + max($count_m - 1, 0) * $track_pitch + 0.6 + $pmos_below}]
    set track_t_y [expr {$pmos_y + $pmos_above + 0.6}]
    set vdd_bottom [expr {$track_t_y + max($count_t - 1, 0) * $track_pitch + 0.6}]
    set vdd_rail [expr {$vdd_bottom + $rail_height / 2.0}]
    set top_y [expr {$vdd_bottom + $rail_height}]

    set levels [dict create vss $vss_rail vdd $vdd_rail]
    dict for {net index} $track_b {
        dict set levels B,$net [expr {$track_b_y + $index * $track_pitch}]
    }
    dict for {net index} $track_m {
        dict set levels M,$net [expr {$track_m_y + $index * $track_pitch}]
    }
    dict for {net index} $track_t {
        dict set levels T,$net [expr {$track_t_y + $index * $track_pitch}]
    }

    # Devices, each placed by its diffusion centre
    foreach name $used {
        set device [dict get $cells $name]
        set row_y [expr {[dict get $device type] eq "nmos" ? $nmos_y : $pmos_y}]
        lassign [dict get $device pins centre] cx cy
        set origin_x [draw::um [dict get $centres $name]]
        set origin_y [draw::um [expr {$row_y - $cy}]]
        box $origin_x $origin_y $origin_x $origin_y
        getcell [dict get $device cell] child 0 0 parent $origin_x $origin_y
        identify $name
        select clear
    }

    # Stubs from pins to their track or rail
    set track_x [dict create]
    foreach stub $stubs {
        lassign $stub net zone pin_x offset type
        set pin_y [expr {($type eq "nmos" ? $nmos_y : $pmos_y) + $offset}]
        set key [expr {$zone in {vss vdd} ? $zone : "$zone,$net"}]
        set level [dict get $levels $key]
        draw::wire metal2 0.2 [list $pin_x $pin_y $pin_x $level]
        draw::via [expr {$zone in {vss vdd} ? "via1" : "via2"}] $pin_x $level
        if {$zone ni {vss vdd}} {
            dict lappend track_x $key $pin_x
        }
    }

    # Lanes, with their ends above the vdd rail for the nets that leave
    set ends [dict create]
    dict for {net x} $lane_x {
        set ys {}
        foreach zone [dict get $zones $net] {
            set key [expr {$zone in {vss vdd} ? $zone : "$zone,$net"}]
            set level [dict get $levels $key]
            lappend ys $level
            draw::via [expr {$zone in {vss vdd} ? "via1" : "via2"}] $x $level
            if {$zone ni {vss vdd}} {
                dict lappend track_x $key $x
            }
        }
        if {$net in $external} {
            set end_y [expr {$top_y + 1.2}]
            lappend ys $end_y
            dict set ends $net [list $x $end_y]
        }
        draw::wire metal2 0.2 [list $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]]
    }

    # Tracks, labelled with their net
    dict for {key xs} $track_x {
        lassign [split $key ,] zone net
        set level [dict get $levels $key]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        draw::wire metal3 0.2 [list $left $level $right $level]
        draw::label $net metal3 $left [expr {$level - 0.1}] $right [expr {$level + 0.1}]
    }

    # Rails, with the NWell tie under vdd
    set left [expr {$x0 - 0.3}]
    draw::rect metal1 $left [expr {$vss_rail - 0.2}] $right_x [expr {$vss_rail + 0.2}]
    draw::rect nwell [expr {$left - 0.3}] [expr {$pmos_y - $pmos_below + 0.05}] \
        [expr {$right_x + 0.3}] [expr {$top_y + 0.3}]
    draw::rect nsubdiff $left $vdd_bottom $right_x $top_y
    draw::rect nsc [expr {$left + 0.2}] [expr {$vdd_rail - 0.15}] \
        [expr {$right_x - 0.2}] [expr {$vdd_rail + 0.15}]
    draw::rect metal1 $left [expr {$vdd_rail - 0.2}] $right_x [expr {$vdd_rail + 0.2}]

    return [dict create left $left right $right_x bottom $y0 top $top_y \
        vss_rail $vss_rail vdd_rail $vdd_rail ends $ends spans $spans]
}

# Substrate tie under the vss rail of a row block
proc mos::substrate_tie {rows} {
    variable rail_height
    set left   [dict get $rows left]
    set right  [dict get $rows right]
    set bottom [dict get $rows bottom]
    set rail   [dict get $rows vss_rail]
    draw::rect psubdiff $left $bottom $right [expr {$bottom + $rail_height}]
    draw::rect psc [expr {$left + 0.2}] [expr {$rail - 0.15}] [expr {$right - 0.2}] [expr {$rail + 0.15}]
}
