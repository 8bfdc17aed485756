# T_pause against VS: the threshold less the overrun at the slope and the
# late offset; positive means T stops below VS.
proc lavs::pause_margin {vth_v delay_s slope_v_per_s offset_v overshoot_v} {
    return [expr {$vth_v - $delay_s * $slope_v_per_s - $offset_v - $overshoot_v}]
}

proc lavs::reverse_current {margin_v resistance_ohm} {
    if {$resistance_ohm <= 0} {
        error "the resistance of S must be positive"
    }
    return [expr {$margin_v >= 0 ? 0.0 : -$margin_v / $resistance_ohm}]
}

# the tail of the input pair, its two folding branches and the second stage
# with the Schmitt trigger
proc lavs::comparator_current {} {
    variable pair
    variable comparator_stage_a
    return [expr {4 * [dict get $pair current] + $comparator_stage_a}]
}

# The thresholds are a bias current of (VT ln 8 + beta VBE) / R in a
# res_high_po section, so the resistors' corner cancels; beta puts the
# voltage equal at the two ends of the temperature range.
proc lavs::threshold_beta {cold hot cold_c hot_c} {
    set rise [expr {([thermal_volts $hot_c] - [thermal_volts $cold_c]) * log(8)}]
    set fall [expr {[dict get $cold v_be1] - [dict get $hot v_be1]}]
    if {$fall <= 0} {
        error "VBE does not fall with temperature, so no share of it flattens the thresholds"
    }
    return [expr {$rise / $fall}]
}

proc lavs::threshold_scale {device celsius typical beta} {
    set here [expr {[thermal_volts $celsius] * log(8) + $beta * [dict get $device v_be1]}]
    set there [expr {[thermal_volts 27] * log(8) + $beta * [dict get $typical v_be1]}]
    return [expr {$here / $there}]
}

# three-sigma threshold difference of two devices of area um2 each, from the
# kit's one-sigma coefficient A in V um: 3 sqrt(2) A / sqrt(area)
proc lavs::pair_spread {coefficient area} {
    if {$area <= 0} {
        error "a device of $area um2 has no spread"
    }
    return [expr {3 * sqrt(2) * $coefficient / sqrt($area)}]
}

# the drawn input pair with its current; its fingers must come in threes
proc lavs::read_pair {path} {
    variable pair_current_a
    set pair [dict merge [list current $pair_current_a] \
        [pswitch::read_instance $path fr_diffpair {fingers finger_um length_um rows}]]
    if {[dict get $pair fingers] % 3} {
        error "the input pair has [dict get $pair fingers] fingers, which the planted fault can't widen by a third"
    }
    return $pair
}

proc lavs::comparator_results {corners devices products widths contact ramp rows} {
    variable thresholds_v
    variable threshold_bias_a
    variable comparator_delay_s
    variable sequencer_delay_s
    variable offset_3sigma_v
    variable overshoot_v
    variable pair
    variable pair_mismatch_share
    set delay [expr {$comparator_delay_s + $sequencer_delay_s}]
    set vth [dict get $thresholds_v vth]
    set typical [dict get $devices tt_trim]
    set beta [threshold_beta [dict get $devices tt_cold] [dict get $devices tt_hot] -40 125]

    # each threshold at the main corners
    set thresholds {}
    dict for {name volts} $thresholds_v {
        set at {}
        foreach corner $corners {
            set corner_name [dict get $corner name]
            if {[is_main $corner_name]} {
                set scale [threshold_scale [dict get $devices $corner_name] [dict get $corner temp] $typical $beta]
                dict set at $corner_name [expr {$volts * $scale}]
            }
        }
        dict set thresholds $name [dict create volts $volts ohm [expr {$volts / $threshold_bias_a}] corners $at]
    }

    # input pair
    set coefficient [dict get $typical v_slope]
    set limit [expr {min(-[dict get $rows diffpair_mismatch min], [dict get $rows diffpair_mismatch max]) * 1e-3}]
    set area [expr {[dict get $pair fingers] * [dict get $pair finger_um] * [dict get $pair length_um]}]
    set needed [expr {(3 * sqrt(2) * $coefficient / ($pair_mismatch_share * $limit)) ** 2}]
    set spread [pair_spread $coefficient $area]

    # pause margin and reverse current, with a late offset and with the fault
    set pauses {}
    set caught {}
    set margins {}
    foreach record [dict get $ramp records] {
        set name [dict get $record corner]
        if {![is_main $name]} {
            continue
        }
        set corner [find_corner $corners $name]
        set device [dict get $devices $name]
        set threshold [expr {$vth * [threshold_scale $device [dict get $corner temp] $typical $beta]}]
        set slope [expr {1e9 / [dict get $record slope]}]
        set fault [expr {[dict get $device v_pair] - [dict get $device v_pair_wide]}]
        set margin [pause_margin $threshold $delay $slope $offset_3sigma_v $overshoot_v]
        lappend margins [dict create corner $name value $margin]
        set fault_margin [pause_margin $threshold $delay $slope $fault $overshoot_v]
        foreach rail {vl vm} {
            set ohm [pswitch::pin_resistance [dict get $products $name [pswitch::product_name $rail nominal]] \
                $contact [dict get $widths $rail]]
            set reverse [reverse_current $margin $ohm]
            set fault_reverse [reverse_current $fault_margin $ohm]
            if {$fault_reverse * 1e3 > [dict get $rows reverse max]} {
                lappend caught [list $name $rail]
            }
            lappend pauses [dict create corner $name rail $rail ohm $ohm threshold $threshold \
                overrun [expr {$delay * $slope}] margin $margin reverse $reverse \
                fault $fault fault_margin $fault_margin fault_reverse $fault_reverse]
        }
    }

    # the planted wide input device against its hand bounds at tt
    set tt [dict get $devices tt]
    set efficiency [expr {0.01 / ([dict get $tt v_pair_step] - [dict get $tt v_pair])}]
    set square [expr {2 * (1 - sqrt(3.0 / 4)) / $efficiency}]
    set weak [expr {log(4.0 / 3) / $efficiency}]
    set simulated [expr {[dict get $tt v_pair] - [dict get $tt v_pair_wide]}]

    set bounds [dict create name bounds \
        min [expr {min($square, $weak) * 0.9e3}] max [expr {max($square, $weak) * 1.1e3}]]

    return [dict create current_a [comparator_current] delay $delay beta $beta thresholds $thresholds \
        coefficient $coefficient limit $limit allowed [expr {$pair_mismatch_share * $limit}] area $area needed $needed \
        spread $spread pauses $pauses caught $caught least [worst $margins value min] \
        efficiency $efficiency overdrive [expr {2 / $efficiency}] square $square weak $weak simulated $simulated \
        bounds $bounds]
}
