proc lavs::mirror_runs {corners mirror} {
    variable mirror_input_a
    variable mirror_unit_fingers
    variable cascode_bias
    if {[dict get $mirror type] ne "nfet" || [dict get $mirror ratio] != 4} {
        error [join [list "analysis/lavs/mirror.sp holds an nfet mirror of 1 to 4," \
            "not [dict get $mirror type] 1 to [dict get $mirror ratio]"]]
    }
    set parameters [list iin $mirror_input_a \
        m_finger [dict get $mirror finger_um] m_length [dict get $mirror length_um] \
        m_fingers $mirror_unit_fingers c_finger [dict get $mirror cascode_finger_um] \
        c_length [dict get $mirror cascode_length_um] c_fingers $mirror_unit_fingers \
        b_finger [dict get $cascode_bias finger_um] b_length [dict get $cascode_bias length_um]]
    set runs {}
    foreach corner $corners {
        if {[is_main [dict get $corner name]]} {
            lappend runs [list mirror_[dict get $corner name] $corner mirror.sp $parameters]
        }
    }
    return $runs
}

# error of the output at VDDC against its value at the input's voltage, from
# the output resistance of one unit, gds1 (mirror device) in series with the
# cascode's gain: (VDDC - V_IN) / (R I), in per cent
proc lavs::mirror_hand_pct {vdd record current} {
    dict with record {}
    set resistance [expr {1 / $gds3 + 1 / $gds1 + ($gm3 + $gmb3) / ($gds3 * $gds1)}]
    return [expr {($vdd - $v_in) / ($resistance * $current) * 100}]
}

proc lavs::mirror_results {corners devices mirror simulated rows} {
    variable mirror_input_a
    variable mirror_unit_fingers
    variable mirror_mismatch_share
    set ratio [dict get $mirror ratio]
    set finger [dict get $mirror finger_um]
    set length [dict get $mirror length_um]

    # error at VDDC and the hand change at each main corner
    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![is_main $name]} {
            continue
        }
        set record [dict get $simulated mirror_$name]
        set error [expr {([dict get $record i_top] / ($ratio * $mirror_input_a) - 1) * 100}]
        set slope [expr {([dict get $record i_top] / [dict get $record i_match] - 1) * 100}]
        set hand [mirror_hand_pct [dict get $corner vdd] $record $mirror_input_a]
        lappend records [dict create corner $name v_in [dict get $record v_in] v_m1 [dict get $record v_m1] \
            efficiency [expr {[dict get $record gm1] / $mirror_input_a}] error $error slope $slope hand $hand \
            ratio [expr {$hand / $slope}]]
    }

    # the threshold spread of the input unit against that of the output's units
    set coefficient [dict get [dict get $devices tt] v_slope]
    set input [expr {$coefficient / sqrt($mirror_unit_fingers * $finger * $length)}]
    set output [expr {$input / sqrt($ratio)}]
    set efficiency [expr {[dict get $simulated mirror_tt gm1] / $mirror_input_a}]
    set spread [expr {3 * $efficiency * sqrt($input ** 2 + $output ** 2) * 100}]
    set limit [expr {min(-[dict get $rows mirror_mismatch min], [dict get $rows mirror_mismatch max])}]

    return [dict merge $mirror [dict create records $records coefficient $coefficient input $input \
        output $output efficiency $efficiency spread $spread limit $limit \
        allowed [expr {$mirror_mismatch_share * $limit}]]]
}
