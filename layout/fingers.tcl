# rows of gate fingers with their buses, straps and guard ring, shared by
# the matched primitives (fr_diffpair, fr_mirror)
#
# A row is a dict: islands (each a list that alternates diffusion nets and
# gate nets, starting and ending with a diffusion net), finger_um, length_um,
# facing (up: gates above the diffusion, down: below), gate_buses and
# region_buses (nets, nearest to the row first). Every finger has its own
# poly head and contact, so neighbouring fingers may belong to different
# nets. Buses are metal2 across the whole cell; a net with more than one bus
# is joined by metal3 straps at both ends, and the rail's buses run out onto
# the ring.

source [file join [file dirname [info script]] ring.tcl]

namespace eval fingers {
    variable column_um 0.28
    variable island_gap_um 0.6
    variable head_um 0.57
    variable bus_um 0.5
    variable bus_pitch_um 1.0
    variable bus_clear_um 0.4
    variable row_gap_um 0.8
    variable strap_um 0.5
    variable strap_pitch_um 1.0
    variable strap_clear_um 1.0
    variable ring_gap_um 0.6

    # placement of the row being drawn: local y 0 is the diffusion edge on
    # the bus side of the regions, and local y grows towards the gates
    variable base 0
    variable sense 1
}

proc fingers::layers {type} {
    switch -- $type {
        nfet {return {ndiff ndiffc}}
        pfet {return {pdiff pdiffc}}
        default {error "device type $type is neither nfet nor pfet"}
    }
}

proc fingers::rect {layer x1 y1 x2 y2} {
    variable base
    variable sense
    if {$sense > 0} {
        draw::rect $layer $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
    } else {
        draw::rect $layer $x1 [expr {$base - $y2}] $x2 [expr {$base - $y1}]
    }
}

# local y of a row's buses: region buses below 0, gate buses above the heads
proc fingers::bus_span {row side index} {
    variable head_um
    variable bus_um
    variable bus_pitch_um
    variable bus_clear_um
    if {$side eq "region"} {
        set y2 [expr {-$bus_clear_um - $index * $bus_pitch_um}]
        return [list [expr {$y2 - $bus_um}] $y2]
    }
    set y1 [expr {[dict get $row finger_um] + $head_um + $bus_clear_um + $index * $bus_pitch_um}]
    return [list $y1 [expr {$y1 + $bus_um}]]
}

# height of a row with its buses, and the offset of its bottom edge from local 0
proc fingers::row_extent {row} {
    set low [lindex [bus_span $row region [expr {max(0, [llength [dict get $row region_buses]] - 1)}]] 0]
    set high [lindex [bus_span $row gate [expr {max(0, [llength [dict get $row gate_buses]] - 1)}]] 1]
    if {![llength [dict get $row region_buses]]} {set low 0}
    if {![llength [dict get $row gate_buses]]} {set high [expr {[dict get $row finger_um] + $::fingers::head_um}]}
    return [list $low $high]
}

proc fingers::pitch {length_um} {
    variable column_um
    return [expr {$length_um + $column_um}]
}

proc fingers::island_width {island length_um} {
    set fingers [expr {([llength $island] - 1) / 2}]
    return [expr {$fingers * [pitch $length_um] + 0.29}]
}

proc fingers::row_width {row} {
    variable island_gap_um
    set width [expr {-$island_gap_um}]
    foreach island [dict get $row islands] {
        set width [expr {$width + [island_width $island [dict get $row length_um]] + $island_gap_um}]
    }
    return $width
}

# one row centred on x = 0; returns the x of every region and finger
proc fingers::draw_row {row type} {
    variable island_gap_um
    lassign [layers $type] diffusion contact
    set width [dict get $row finger_um]
    set length [dict get $row length_um]
    set pitch [pitch $length]
    set regions {}
    set gates {}
    set left [expr {-[row_width $row] / 2.0}]
    foreach island [dict get $row islands] {
        if {[llength $island] < 3 || [llength $island] % 2 == 0} {
            error "an island must alternate diffusion and gate nets: $island"
        }
        set x0 [expr {$left + 0.145}]
        set count [expr {([llength $island] - 1) / 2}]
        rect $diffusion $left 0 [expr {$x0 + $count * $pitch + 0.145}] $width
        for {set index 0} {$index < [llength $island]} {incr index} {
            set net [lindex $island $index]
            set x [expr {$x0 + ($index / 2) * $pitch}]
            if {$index % 2 == 0} {
                rect $contact [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$width - 0.06}]
                rect viali [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$width - 0.06}]
                rect locali [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$width + 0.02}]
                rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $width
                lappend regions [list $x $net]
            } else {
                set x1 [expr {$x + 0.14}]
                set x2 [expr {$x1 + $length}]
                set head1 [expr {$width + 0.30}]
                set head2 [expr {$width + 0.47}]
                rect poly $x1 -0.13 $x2 [expr {$width + $::fingers::head_um}]
                rect polycont [expr {$x1 + 0.08}] $head1 [expr {$x2 - 0.08}] $head2
                rect viali [expr {$x1 + 0.08}] $head1 [expr {$x2 - 0.08}] $head2
                rect locali $x1 $head1 $x2 $head2
                rect metal1 [expr {$x1 + 0.05}] [expr {$head1 - 0.06}] [expr {$x2 - 0.05}] [expr {$head2 + 0.06}]
                lappend gates [list [expr {($x1 + $x2) / 2.0}] $net]
            }
        }
        set left [expr {$x0 + $count * $pitch + 0.145 + $island_gap_um}]
    }
    return [list $regions $gates]
}

# a metal1 drop from a terminal to its bus, with the via at the bus
proc fingers::drop {row side net x from} {
    set buses [dict get $row ${side}_buses]
    set index [lsearch -exact $buses $net]
    if {$index < 0} {
        error "net $net has no $side bus in its row"
    }
    lassign [bus_span $row $side $index] y1 y2
    if {$side eq "region"} {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $from
    } else {
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y2
    }
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# draws the rows from bottom to top into the current cell and returns the
# buses as {net y1 y2} in cell coordinates
proc fingers::draw_rows {rows type} {
    variable base
    variable sense
    variable row_gap_um

    set buses {}
    set top 0.0
    foreach row $rows {
        lassign [row_extent $row] low high
        if {[dict get $row facing] eq "up"} {
            set sense 1
            set base [expr {$top - $low}]
        } else {
            set sense -1
            set base [expr {$top + $high}]
        }
        lassign [draw_row $row $type] regions gates
        set head [expr {[dict get $row finger_um] + $::fingers::head_um - 0.04}]
        foreach region $regions {
            lassign $region x net
            drop $row region $net $x 0
        }
        foreach gate $gates {
            lassign $gate x net
            drop $row gate $net $x $head
        }
        foreach side {region gate} {
            set index 0
            foreach net [dict get $row ${side}_buses] {
                lassign [bus_span $row $side $index] y1 y2
                if {$sense > 0} {
                    lappend buses [list $net [expr {$base + $y1}] [expr {$base + $y2}]]
                } else {
                    lappend buses [list $net [expr {$base - $y2}] [expr {$base - $y1}]]
                }
                incr index
            }
        }
        set top [expr {$top + ($high - $low) + $row_gap_um}]
    }
    return $buses
}

# the whole cell: rows, buses, straps, ring and ports; ports is a list of
# nets in port order, rail the net of the ring
proc fingers::cell {name rows type rail ports} {
    variable strap_um
    variable strap_pitch_um
    variable strap_clear_um
    variable ring_gap_um

    set kind [expr {$type eq "nfet" ? "ptap" : "ntap"}]

    # the ring is drawn first, from the outline that the rows will take
    set height 0.0
    foreach row $rows {
        lassign [row_extent $row] low high
        set height [expr {$height + $high - $low + $::fingers::row_gap_um}]
    }
    set height [expr {$height - $::fingers::row_gap_um}]
    set counts [dict create]
    set widest 0.0
    foreach row $rows {
        set widest [expr {max($widest, [row_width $row] / 2.0)}]
        foreach net [concat [dict get $row region_buses] [dict get $row gate_buses]] {
            dict incr counts $net
        }
    }
    set strapped {}
    dict for {net count} $counts {
        if {$count > 1 && $net ne $rail} {
            lappend strapped $net
        }
    }
    set strap_edge [expr {$widest + $strap_clear_um + [llength $strapped] * $strap_pitch_um}]
    set inner_x [expr {$strap_edge + $ring_gap_um}]
    set inner_y1 [expr {-$ring_gap_um}]
    set inner_y2 [expr {$height + $ring_gap_um}]
    if {$type eq "pfet"} {
        # the rows sit in the ring's well, which the ring draws only under itself
        set inner_x [expr {$inner_x + 0.5}]
        set inner_y1 [expr {$inner_y1 - 0.5}]
        set inner_y2 [expr {$inner_y2 + 0.5}]
    }
    lassign [ring::draw ${name}_ring $kind [expr {-$inner_x}] $inner_y1 $inner_x $inner_y2] ring_x1 ring_y1 ring_x2 ring_y2

    draw::start $name
    draw::place ${name}_ring 0 0
    if {$type eq "pfet"} {
        draw::rect nwell [expr {-$inner_x}] $inner_y1 $inner_x $inner_y2
    }
    set buses [draw_rows $rows $type]

    # buses; the rail's run out onto the ring's sides
    set bus_x $strap_edge
    foreach bus $buses {
        lassign $bus net y1 y2
        if {$net eq $rail} {
            draw::rect metal2 [expr {$ring_x1 + 0.06}] $y1 [expr {$ring_x2 - 0.06}] $y2
            draw::rect via1 [expr {$ring_x1 + 0.06}] $y1 [expr {-$inner_x - 0.06}] $y2
            draw::rect via1 [expr {$inner_x + 0.06}] $y1 [expr {$ring_x2 - 0.06}] $y2
        } else {
            draw::rect metal2 [expr {-$bus_x}] $y1 $bus_x $y2
        }
    }

    # metal3 straps, one track a net on each side, mirrored about x = 0
    set track 0
    foreach net $strapped {
        set x [expr {$widest + $strap_clear_um + $track * $strap_pitch_um + $strap_um / 2.0}]
        set low {}
        set high {}
        foreach bus $buses {
            lassign $bus bus_net y1 y2
            if {$bus_net ne $net} continue
            set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
            foreach centre [list [expr {-$x}] $x] {
                draw::rect via2 [expr {$centre - $strap_um / 2.0 + 0.05}] $y1 [expr {$centre + $strap_um / 2.0 - 0.05}] $y2
            }
        }
        foreach centre [list [expr {-$x}] $x] {
            draw::rect metal3 [expr {$centre - $strap_um / 2.0}] $low [expr {$centre + $strap_um / 2.0}] $high
        }
        incr track
    }

    # ports: signal nets on their first bus at the middle, the rail on the ring
    set index 1
    foreach net $ports {
        if {$net eq $rail} {
            draw::pin $net metal1 -0.5 [expr {$ring_y1 + 0.06}] 0.5 [expr {$ring_y1 + 0.35}] $index
        } else {
            set found 0
            foreach bus $buses {
                lassign $bus bus_net y1 y2
                if {$bus_net eq $net} {
                    draw::pin $net metal2 -0.3 $y1 0.3 $y2 $index
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "port $net has no bus"
            }
        }
        incr index
    }
    return [list [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]]
}
