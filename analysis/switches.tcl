proc lavs::switch_results {corners devices products widths contact rows} {
    variable device_width_um
    variable array_area_um2
    variable load_a
    variable nominal
    variable tolerance
    variable well_filter
    set budget_ohm [expr {[dict get $rows pswitch_ron max] - $pswitch::strap_ohm}]
    set drop [pswitch::drop vl]
    set width_mm [expr {$device_width_um / 1000.0}]

    # products of each VL option at every corner and state, kohm um
    set options {
        a {label "L 0.15 um, well on VH" nominal i_a15 split i_a15s leak i_off15 charge q_gate15 length 0.15}
        b {label "L 0.18 um, well on VH" nominal i_b18 split i_b18s leak i_off18 charge q_gate18 length 0.18}
        c {label "L 0.15 um, well switched to its source" nominal i_c15 split i_c15s leak i_off15 charge q_gate15
            length 0.15}
    }
    set hot [dict get $devices ff_hot]
    set drawn_vl [dict get $widths vl]
    set pitch [interp create]
    $pitch eval [list source [file join $::lavs::root layout pswitch.tcl]]
    set results {}
    dict for {option info} $options {
        set records {}
        foreach corner $corners {
            set name [dict get $corner name]
            foreach state {nominal split} {
                set current [dict get $devices $name [dict get $info $state]]
                lappend records [dict create corner $name state $state \
                    product [expr {$drop / $current * $device_width_um / 1000.0}]]
            }
        }
        set row [worst $records product max]
        set required [pswitch::required_width [dict get $row product] $contact $budget_ohm]
        set width [expr {$option eq "a" ? $drawn_vl : $required}]
        set leak [expr {[dict get $hot [dict get $info leak]] / $width_mm * $width}]
        set charge [expr {[dict get $devices tt [dict get $info charge]] / $width_mm * $width}]
        set scale [expr {[$pitch eval pswitch::pitch [dict get $info length]] / [$pitch eval pswitch::pitch 0.15]}]
        set area [expr {[dict get $array_area_um2 vl] / $drawn_vl * $width * $scale}]
        set ohm [pswitch::pin_resistance [dict get $row product] $contact $width]
        dict set results $option [dict merge $info $row [dict create required $required width $width \
            leak $leak charge $charge area $area ohm $ohm]]
    }
    interp delete $pitch
    set a [dict get $results a]
    set b [dict get $results b]

    # each array at its worst corner, and its drop with 1 ohm of top-level straps
    set arrays {}
    set summary [pswitch::summarize $corners $products $widths $contact]
    dict for {rail info} $pswitch::rails {
        foreach row $summary {
            if {[dict get $row rail] ne $rail} {
                continue
            }
            set floor [expr {[dict get $nominal $rail] * (1 - $tolerance)}]
            set percent [expr {$load_a * ([dict get $row ohm] + 1.0) / $floor * 100}]
            lappend arrays [dict merge $row [dict create label [dict get $info label] percent $percent]]
        }
    }

    # n-well filter
    set well_um [expr {([dict get $widths vl] + [dict get $widths vm] + [dict get $widths vh]) * 1000}]
    set well_per_um [expr {max([dict get $hot i_well_off], [dict get $hot i_well_on]) / $device_width_um}]
    set well_a [expr {max([dict get $hot i_well_off], [dict get $hot i_well_on]) / $device_width_um * $well_um}]
    set well_drop [expr {$well_a * [dict get $well_filter ohm]}]
    set well_pole [expr {1 / (2 * acos(-1) * [dict get $well_filter ohm] * [dict get $well_filter farad])}]

    return [dict create options $results arrays $arrays contact $contact drop_v $drop drawn_vl $drawn_vl \
        leak_ratio [expr {[dict get $a leak] / [dict get $b leak]}] \
        charge_extra_pct [expr {([dict get $b charge] / [dict get $a charge] - 1) * 100}] \
        area_extra_pct [expr {([dict get $b area] / [dict get $a area] - 1) * 100}] \
        well_um $well_um well_per_um $well_per_um well_drop_v $well_drop well_pole_hz $well_pole]
}
