# R_PD with its switch must sink the minimum bleed at the lowest VCORE with
# the resistor at its highest; the switch takes its share of that total.
proc lavs::pulldown_total {vcore_v bleed_a margin} {
    return [expr {$vcore_v / ($bleed_a * (1 + $margin))}]
}

# head and per-um body resistance of one 5.73 um wide section, from the two
# lengths simulated
proc lavs::section_line {device} {
    variable resistor_length_um
    set long [expr {1.0 / [dict get $device i_res]}]
    set short [expr {1.0 / [dict get $device i_res_short]}]
    set body [expr {($long - $short) / ($resistor_length_um * 0.75)}]
    set head [expr {$long - $body * $resistor_length_um}]
    return [list $head $body]
}

proc lavs::section_ohm {device length_um} {
    lassign [section_line $device] head body
    return [expr {$head + $body * $length_um}]
}

proc lavs::section_length {device ohm} {
    lassign [section_line $device] head body
    if {$ohm <= $head} {
        error "a section of [format %.1f $ohm] ohm is below the resistor's head resistance"
    }
    return [expr {($ohm - $head) / $body}]
}

proc lavs::switch_ohm_um {device} {
    variable device_width_um
    return [expr {0.05 / [dict get $device i_non] * $device_width_um}]
}

proc lavs::path_ohm {pulldown name} {
    return [dict get [corner_record [dict get $pulldown records] $name] ohm]
}

proc lavs::pulldown_results {corners devices} {
    variable bleed_min_a
    variable bleed_vcore_v
    variable bleed_margin
    variable switch_share
    variable pulldown_sections
    variable island_f
    variable slope_s_per_v

    set total [pulldown_total $bleed_vcore_v $bleed_min_a $bleed_margin]
    set switch_max [expr {$total * $switch_share}]
    set worst_switch [worst [lmap corner $corners {
        dict create corner [dict get $corner name] value [switch_ohm_um [dict get $devices [dict get $corner name]]]
    }] value max]
    set width [expr {ceil([dict get $worst_switch value] / $switch_max)}]
    set section [expr {($total - [dict get $worst_switch value] / $width) / $pulldown_sections}]
    set shortest [worst [lmap corner $corners {
        dict create corner [dict get $corner name] \
            value [section_length [dict get $devices [dict get $corner name]] $section]
    }] value min]
    set length [expr {floor([dict get $shortest value] * 100) / 100.0}]

    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        set device [dict get $devices $name]
        set ohm [expr {$pulldown_sections * [section_ohm $device $length] + [switch_ohm_um $device] / $width}]
        lappend records [dict create corner $name ohm $ohm low [expr {$bleed_vcore_v / $ohm}] \
            high [expr {[dict get $corner vdd] / $ohm}] \
            fall [expr {$ohm * $island_f * log([dict get $corner vm] / [dict get $corner vl])}]]
    }
    set least [worst $records low min]
    set most [worst $records high max]
    set downward [expr {$island_f / $slope_s_per_v}]
    return [dict create total $total width $width length $length section $section records $records \
        least $least most $most downward $downward switch_corner [dict get $worst_switch corner] \
        length_corner [dict get $shortest corner]]
}

proc lavs::pulldown_runs {corners pulldown} {
    variable bleed_vcore_v
    set parameters [list pd_length [dict get $pulldown length] pd_width [dict get $pulldown width] \
        bleed_low $bleed_vcore_v]
    set runs {}
    foreach corner $corners {
        lappend runs [list pulldown_[dict get $corner name] $corner pulldown.sp $parameters]
    }
    return $runs
}

# the simulated bleed, and what the pass device still carries on a down move
proc lavs::pulldown_bleed {pulldown simulated rows} {
    variable slope_s_per_v
    set corners {}
    dict for {name values} $simulated {
        dict set corners [string range $name 9 end] $values
    }
    set least [worst [lmap {name values} $corners {
        dict create corner $name value [dict get $values i_low]
    }] value min]
    set downward_ma [expr {[dict get $pulldown downward] * 1e3}]
    set pass_ma [expr {[dict get $least value] * 1e3 - $downward_ma}]
    set fast_pass_ma [expr {[dict get $least value] * 1e3
        - $downward_ma * $slope_s_per_v * 1e9 / [dict get $rows slope min]}]
    return [dict create simulated $corners least_simulated $least pass_ma $pass_ma fast_pass_ma $fast_pass_ma]
}
