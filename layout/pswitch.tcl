# fr_pswitch: segmented pfet_01v8 switch from a rail (VRAIL) to the island (VCORE)

source [file join [file dirname [info script]] ring.tcl]

namespace eval pswitch {
    # contact column: licon plus its spacing to the gate on both sides
    variable column_um 0.28
    variable tap_row_um 0.41
    variable tap_to_diff_um 0.27
    variable diff_to_bar_um 0.20
    variable bar_um 0.37
    variable row_gap_um 0.30
    variable stripe_um 1.6
    variable stripe_gap_um 0.4
    variable bus_um 4.0
    variable bus_gap_um 0.5
    variable side_bus_um 0.8
    variable side_gap_um 1.0
    variable ring_gap_um 0.6
}

proc pswitch::pitch {length_um} {
    variable column_um
    return [expr {$length_um + $column_um}]
}

proc pswitch::row_pitch {finger_um} {
    variable tap_row_um
    variable tap_to_diff_um
    variable diff_to_bar_um
    variable bar_um
    variable row_gap_um
    return [expr {$tap_row_um + $tap_to_diff_um + $finger_um + $diff_to_bar_um + $bar_um + $row_gap_um}]
}

# one segment, origin at the centre of its first contact column and the
# bottom of its n-tap strip
proc pswitch::segment {cell fingers finger_um length_um} {
    variable tap_row_um
    variable tap_to_diff_um
    variable diff_to_bar_um
    variable bar_um

    if {$fingers < 2 || $fingers % 2} {
        error "a segment needs an even number of fingers, not $fingers"
    }
    set pitch [pitch $length_um]
    set last [expr {$fingers * $pitch}]
    set diff_y1 [expr {$tap_row_um + $tap_to_diff_um}]
    set diff_y2 [expr {$diff_y1 + $finger_um}]
    set middle [expr {($diff_y1 + $diff_y2) / 2.0}]
    set bar_y1 [expr {$diff_y2 + $diff_to_bar_um}]
    set bar_y2 [expr {$bar_y1 + $bar_um}]

    draw::start $cell
    draw::rect nwell -0.325 -0.18 [expr {$last + 0.325}] [expr {$diff_y2 + 0.18}]

    # n-tap strip
    draw::rect nsubdiff -0.145 0 [expr {$last + 0.145}] $tap_row_um
    draw::rect locali -0.145 0.12 [expr {$last + 0.145}] 0.29
    draw::rect metal1 -0.145 0.06 [expr {$last + 0.145}] 0.35
    draw::rect nsubdiffcont -0.025 0.12 [expr {$last + 0.025}] 0.29
    draw::rect viali 0 0.12 $last 0.29

    # diffusion, gates and the gate bar
    draw::rect pdiff -0.145 $diff_y1 [expr {$last + 0.145}] $diff_y2
    set gate_x1 [expr {0.14}]
    set gate_x2 [expr {($fingers - 1) * $pitch + 0.14 + $length_um}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$finger * $pitch + 0.14}]
        draw::rect poly $x [expr {$diff_y1 - 0.13}] [expr {$x + $length_um}] $bar_y2
    }
    draw::rect poly $gate_x1 $bar_y1 $gate_x2 $bar_y2
    draw::rect locali [expr {$gate_x1}] [expr {$bar_y1 + 0.10}] [expr {$gate_x2}] [expr {$bar_y1 + 0.27}]
    draw::rect polycont [expr {$gate_x1 + 0.08}] [expr {$bar_y1 + 0.10}] [expr {$gate_x2 - 0.08}] [expr {$bar_y1 + 0.27}]
    draw::rect metal1 [expr {$gate_x1 - 0.06}] [expr {$bar_y1 + 0.04}] [expr {$gate_x2 + 0.06}] [expr {$bar_y1 + 0.33}]
    draw::rect viali [expr {$gate_x1 + 0.08}] [expr {$bar_y1 + 0.10}] [expr {$gate_x2 - 0.08}] [expr {$bar_y1 + 0.27}]

    # contact columns, metal2 stripes and the vias between them
    draw::rect metal2 -0.2 $diff_y1 [expr {$last + 0.2}] [expr {$middle - 0.15}]
    draw::rect metal2 -0.2 [expr {$middle + 0.15}] [expr {$last + 0.2}] $diff_y2
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$column * $pitch}]
        draw::rect locali [expr {$x - 0.085}] [expr {$diff_y1 - 0.02}] [expr {$x + 0.085}] [expr {$diff_y2 + 0.02}]
        draw::rect metal1 [expr {$x - 0.13}] $diff_y1 [expr {$x + 0.13}] $diff_y2
        draw::rect pdiffc [expr {$x - 0.085}] [expr {$diff_y1 + 0.06}] [expr {$x + 0.085}] [expr {$diff_y2 - 0.06}]
        draw::rect viali [expr {$x - 0.085}] [expr {$diff_y1 + 0.06}] [expr {$x + 0.085}] [expr {$diff_y2 - 0.06}]
        if {$column % 2} {
            draw::rect via1 [expr {$x - 0.13}] [expr {$diff_y1 + 0.05}] [expr {$x + 0.13}] [expr {$middle - 0.2}]
        } else {
            draw::rect via1 [expr {$x - 0.13}] [expr {$middle + 0.2}] [expr {$x + 0.13}] [expr {$diff_y2 - 0.05}]
        }
    }
    return [list $last $diff_y1 $diff_y2 $bar_y1]
}

proc pswitch::draw {name segments fingers finger_um length_um} {
    variable stripe_um
    variable stripe_gap_um
    variable bus_um
    variable bus_gap_um
    variable side_bus_um
    variable side_gap_um
    variable ring_gap_um

    if {$segments < 1} {
        error "$name needs at least one segment"
    }
    lassign [segment ${name}_seg $fingers $finger_um $length_um] last diff_y1 diff_y2 bar_y1
    set row [row_pitch $finger_um]
    set top [expr {($segments - 1) * $row + $bar_y1 + 0.37}]
    set middle [expr {($diff_y1 + $diff_y2) / 2.0}]

    # stripes: even ones are sources (VRAIL), odd ones drains (VCORE)
    set stripe_pitch [expr {$stripe_um + $stripe_gap_um}]
    set stripes [expr {int(floor(($last + 0.4 + $stripe_gap_um) / $stripe_pitch))}]
    if {$stripes < 2} {
        error "$name is too narrow for a source and a drain stripe"
    }
    set stripe_x0 [expr {-0.2 + (($last + 0.4) - ($stripes * $stripe_pitch - $stripe_gap_um)) / 2.0}]
    set stripe_x9 [expr {$stripe_x0 + $stripes * $stripe_pitch - $stripe_gap_um}]
    set low_bus_y2 [expr {-$bus_gap_um}]
    set low_bus_y1 [expr {$low_bus_y2 - $bus_um}]
    set high_bus_y1 [expr {$top + $bus_gap_um}]
    set high_bus_y2 [expr {$high_bus_y1 + $bus_um}]

    # the guard ring comes first so that the top cell is loaded last
    set gate_bus_x2 [expr {-0.2 - $side_gap_um}]
    set gate_bus_x1 [expr {$gate_bus_x2 - $side_bus_um}]
    set well_bus_x1 [expr {$last + 0.2 + $side_gap_um}]
    set well_bus_x2 [expr {$well_bus_x1 + $side_bus_um}]
    set inner_x1 [expr {min($gate_bus_x1, -0.145 - 0.18) - $ring_gap_um}]
    set inner_x2 [expr {max($well_bus_x2, $last + 0.145 + 0.18) + $ring_gap_um}]
    set inner_y1 [expr {-0.18 - $ring_gap_um}]
    set inner_y2 [expr {$top + 0.18 + $ring_gap_um}]
    lassign [ring::draw ${name}_ring ptap $inner_x1 $inner_y1 $inner_x2 $inner_y2] ring_x1 ring_y1 ring_x2 ring_y2

    draw::start $name
    for {set segment 0} {$segment < $segments} {incr segment} {
        draw::place ${name}_seg 0 [expr {$segment * $row}]
    }
    draw::place ${name}_ring 0 0

    draw::rect nwell [expr {-0.145 - 0.18}] -0.18 [expr {$last + 0.145 + 0.18}] [expr {($segments - 1) * $row + $diff_y2 + 0.18}]

    # gate bus on the left, n-well bus on the right
    set bus_y1 [expr {$low_bus_y1}]
    set bus_y2 [expr {$high_bus_y2}]
    draw::rect metal2 $gate_bus_x1 $bus_y1 $gate_bus_x2 $bus_y2
    draw::rect metal2 $well_bus_x1 $bus_y1 $well_bus_x2 $bus_y2
    for {set segment 0} {$segment < $segments} {incr segment} {
        set y [expr {$segment * $row}]
        set strap_y1 [expr {$y + $bar_y1 + 0.04}]
        set strap_y2 [expr {$y + $bar_y1 + 0.33}]
        draw::rect metal1 $gate_bus_x1 $strap_y1 0.2 $strap_y2
        draw::rect via1 [expr {$gate_bus_x1 + 0.05}] $strap_y1 [expr {$gate_bus_x2 - 0.05}] $strap_y2
        draw::rect metal1 [expr {$last - 0.2}] [expr {$y + 0.06}] $well_bus_x2 [expr {$y + 0.35}]
        draw::rect via1 [expr {$well_bus_x1 + 0.05}] [expr {$y + 0.06}] [expr {$well_bus_x2 - 0.05}] [expr {$y + 0.35}]
    }

    # source and drain stripes on metal3 and metal4.  via3 is kept 0.2 um
    # clear of every via2 and of the bus vias, because magic cuts a contact
    # area that another contact splits into slivers that are not square
    for {set stripe 0} {$stripe < $stripes} {incr stripe} {
        set x1 [expr {$stripe_x0 + $stripe * $stripe_pitch}]
        set x2 [expr {$x1 + $stripe_um}]
        if {$stripe % 2} {
            set y1 [expr {$diff_y1}]
            set y2 $high_bus_y2
            set via_y1 [expr {$y1 + 0.1}]
            set via_y2 [expr {$high_bus_y1 - 0.2}]
        } else {
            set y1 $low_bus_y1
            set y2 [expr {($segments - 1) * $row + $diff_y2}]
            set via_y1 [expr {$low_bus_y2 + 0.2}]
            set via_y2 [expr {$y2 - 0.1}]
        }
        draw::rect metal3 $x1 $y1 $x2 $y2
        draw::rect metal4 $x1 $y1 $x2 $y2
        set free $via_y1
        for {set segment 0} {$segment < $segments} {incr segment} {
            set y [expr {$segment * $row}]
            if {$stripe % 2} {
                set cut_y1 [expr {$y + $diff_y1 + 0.1}]
                set cut_y2 [expr {$y + $middle - 0.25}]
            } else {
                set cut_y1 [expr {$y + $middle + 0.25}]
                set cut_y2 [expr {$y + $diff_y2 - 0.1}]
            }
            draw::rect via2 [expr {$x1 + 0.1}] $cut_y1 [expr {$x2 - 0.1}] $cut_y2
            if {$cut_y1 - 0.2 - $free >= 0.32} {
                draw::rect via3 [expr {$x1 + 0.1}] $free [expr {$x2 - 0.1}] [expr {$cut_y1 - 0.2}]
            }
            set free [expr {$cut_y2 + 0.2}]
        }
        if {$via_y2 - $free >= 0.32} {
            draw::rect via3 [expr {$x1 + 0.1}] $free [expr {$x2 - 0.1}] $via_y2
        }
    }

    # the buses leave a gap in their vias under the port labels, which must
    # lie on metal
    set centre [expr {($stripe_x0 + $stripe_x9) / 2.0}]
    set half 0.5
    foreach {y1 y2} [list $low_bus_y1 $low_bus_y2 $high_bus_y1 $high_bus_y2] {
        draw::rect metal3 $stripe_x0 $y1 $stripe_x9 $y2
        draw::rect metal4 $stripe_x0 $y1 $stripe_x9 $y2
        draw::rect via3 [expr {$stripe_x0 + 0.1}] [expr {$y1 + 0.1}] [expr {$centre - $half - 0.2}] [expr {$y2 - 0.1}]
        draw::rect via3 [expr {$centre + $half + 0.2}] [expr {$y1 + 0.1}] [expr {$stripe_x9 - 0.1}] [expr {$y2 - 0.1}]
    }

    # ports, each on its bus at the middle
    draw::pin VRAIL metal3 [expr {$centre - $half}] [expr {$low_bus_y1 + 0.5}] [expr {$centre + $half}] [expr {$low_bus_y2 - 0.5}] 1
    draw::pin VCORE metal4 [expr {$centre - $half}] [expr {$high_bus_y1 + 0.5}] [expr {$centre + $half}] [expr {$high_bus_y2 - 0.5}] 2
    set bus_middle [expr {($bus_y1 + $bus_y2) / 2.0}]
    draw::pin G metal2 $gate_bus_x1 [expr {$bus_middle - $half}] $gate_bus_x2 [expr {$bus_middle + $half}] 3
    draw::pin VWELL metal2 $well_bus_x1 [expr {$bus_middle - $half}] $well_bus_x2 [expr {$bus_middle + $half}] 4
    set ring_middle [expr {($ring_x1 + $ring_x2) / 2.0}]
    draw::pin VSS metal1 [expr {$ring_middle - $half}] [expr {$ring_y1 + 0.06}] [expr {$ring_middle + $half}] [expr {$ring_y1 + 0.35}] 5
}
