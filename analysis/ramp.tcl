# The DAC spans the passive spread with margin at each end; the code is the
# nearest step to the factor that the corner's passives need.
proc lavs::trim_range {factors bits margin} {
    set low [expr {[tcl::mathfunc::min {*}$factors] - $margin}]
    set high [expr {[tcl::mathfunc::max {*}$factors] + $margin}]
    set steps [expr {(1 << $bits) - 1}]
    return [dict create low $low high $high step [expr {($high - $low) / $steps}] codes [expr {$steps + 1}]]
}

proc lavs::trim_code {factor range} {
    set code [expr {round(($factor - [dict get $range low]) / [dict get $range step])}]
    if {$code < 0 || $code >= [dict get $range codes]} {
        error "factor [format %.3f $factor] lies outside the trim range"
    }
    return $code
}

proc lavs::trim_factor {code range} {
    return [expr {[dict get $range low] + $code * [dict get $range step]}]
}

# IRAMP's reference is (VT ln 8 + beta VBE) / R; beta puts the typical
# current equal at the two ends of the temperature range
proc lavs::ramp_beta {cold hot cold_c hot_c} {
    set r1 [expr {1.0 / [dict get $cold i_res]}]
    set r2 [expr {1.0 / [dict get $hot i_res]}]
    set p1 [expr {[thermal_volts $cold_c] * log(8)}]
    set p2 [expr {[thermal_volts $hot_c] * log(8)}]
    set v1 [dict get $cold v_be1]
    set v2 [dict get $hot v_be1]
    set beta [expr {($p2 * $r1 - $p1 * $r2) / ($v1 * $r2 - $v2 * $r1)}]
    if {$beta < 0} {
        error "no positive share of VBE makes the ramp current flat over temperature"
    }
    return $beta
}

proc lavs::ramp_reference {device celsius beta} {
    return [expr {([thermal_volts $celsius] * log(8) + $beta * [dict get $device v_be1]) * [dict get $device i_res]}]
}

proc lavs::ramp_results {corners devices rows} {
    variable cramp_units
    variable slope_s_per_v
    variable trim_bits
    variable trim_margin
    variable slope_allowances
    set typical [dict get $devices tt_trim]
    set unit [dict get $typical c_mim]
    set cramp [expr {$unit * $cramp_units}]
    set nominal_a [expr {$cramp / $slope_s_per_v}]

    # passive spread at 27 C
    set factors {}
    foreach corner $corners {
        set trim [dict get $devices [dict get $corner name]_trim]
        set factor [expr {[dict get $trim c_mim] / $unit * [dict get $typical i_res] / [dict get $trim i_res]}]
        dict set factors [dict get $corner name] $factor
    }
    set range [trim_range [dict values $factors] $trim_bits $trim_margin]
    set beta [ramp_beta [dict get $devices tt_cold] [dict get $devices tt_hot] -40 125]
    set reference27 [ramp_reference $typical 27 $beta]

    # code at 27 C, held at the corner's temperature
    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        set device [dict get $devices $name]
        set code [trim_code [dict get $factors $name] $range]
        set scale [expr {[ramp_reference $device [dict get $corner temp] $beta] / $reference27}]
        set current [expr {$nominal_a * [trim_factor $code $range] * $scale}]
        set lowest [expr {$nominal_a * [trim_factor 0 $range] * $scale}]
        set capacitance [expr {[dict get $device c_mim] * $cramp_units}]
        lappend records [dict create corner $name code $code factor [dict get $factors $name] \
            current $current lowest $lowest capacitance $capacitance \
            slope [expr {$capacitance / $current * 1e9}] \
            half [expr {$capacitance / 2 / $lowest * 1e9}] \
            untrimmed [expr {[dict get $factors $name] * $slope_s_per_v * 1e9}]]
    }

    # error budget
    set slopes [lmap record $records {dict get $record slope}]
    set least [tcl::mathfunc::min {*}$slopes]
    set greatest [tcl::mathfunc::max {*}$slopes]
    set target [expr {$slope_s_per_v * 1e9}]
    set spread [expr {max($greatest / $target - 1, 1 - $least / $target) * 100}]
    set step_error [expr {[dict get $range step] / 2 / [dict get $range low] * 100}]
    set residue 0
    foreach record $records {
        set at27 [expr {[dict get $record factor] / [trim_factor [dict get $record code] $range] * $target}]
        set residue [expr {max($residue, abs([dict get $record slope] / $at27 - 1) * 100)}]
    }
    set window [expr {min([dict get $rows slope max] / ($slope_s_per_v * 1e9) - 1,
        1 - [dict get $rows slope min] / ($slope_s_per_v * 1e9)) * 100}]
    # the ramp's own shares; the LDO's tracking is not one of them, since
    # the drawn fr_ldo follows VRAMP with a gain below one (write_ramp)
    set budget [dict create step $step_error temperature $residue \
        mirror [dict get $rows mirror_ratio max] mismatch [dict get $rows mirror_mismatch max] \
        rails [expr {[dict get $slope_allowances rails] * 100}]]
    set sum 0
    foreach share [dict values $budget] {
        set sum [expr {$sum + $share}]
    }

    # ramp_cap_half: half of CRAMP at code 0
    set caught {}
    set missed {}
    foreach record $records {
        set corner [dict get $record corner]
        if {![is_main $corner]} {
            continue
        }
        if {[lindex [judge [dict get $record half] [dict get $rows slope]] 0] eq "miss"} {
            lappend caught $corner
        } else {
            lappend missed $corner
        }
    }

    return [dict create records $records range $range nominal_a $nominal_a cramp $cramp unit $unit beta $beta \
        least $least greatest $greatest spread $spread budget $budget sum $sum window $window \
        caught $caught missed $missed]
}

proc lavs::ramp_runs {corners ramp} {
    variable cramp_units
    variable mim_side_um
    variable ramp_window_v
    set runs {}
    foreach record [dict get $ramp records] {
        set corner [find_corner $corners [dict get $record corner]]
        lappend runs [list ramp_[dict get $corner name] $corner ramp.sp [list iramp [dict get $record current] \
            ihalf [dict get $record lowest] units $cramp_units mim_side $mim_side_um \
            window_low [lindex $ramp_window_v 0] window_high [lindex $ramp_window_v 1]]]
    }
    return $runs
}

# the transient of the chosen IRAMP into CRAMP against C / I
proc lavs::ramp_transients {ramp simulated} {
    variable ramp_window_v
    variable cramp_units
    variable mim_side_um
    set span [expr {[lindex $ramp_window_v 1] - [lindex $ramp_window_v 0]}]
    set records {}
    set worst 0
    foreach record [dict get $ramp records] {
        set name [dict get $record corner]
        set sim [dict get $simulated ramp_$name]
        set slope [expr {[dict get $sim ramp_s] / $span * 1e9}]
        set half [expr {[dict get $sim half_s] / $span * 1e9}]
        set worst [expr {max($worst, abs($slope / [dict get $record slope] - 1),
            abs($half / [dict get $record half] - 1))}]
        lappend records [dict create corner $name slope $slope half $half]
    }
    set hand [expr {2e-15 * $mim_side_um * $mim_side_um * $cramp_units}]
    return [dict create records $records worst $worst hand_f $hand \
        excess_pct [expr {([dict get $ramp cramp] / $hand - 1) * 100}]]
}
