# Loop gain of the type-two loop at one frequency: proportional gain kp with
# its integrating zero, the gate pole of the buffer, the pass device's gm and
# VCORE's capacitance and conductance. Returns magnitude and phase in degrees.
proc lavs::loop_gain {frequency loop} {
    set omega [expr {2 * acos(-1) * $frequency}]
    dict with loop {
        set zero [expr {2 * acos(-1) * $zero_hz}]
        set pole [expr {2 * acos(-1) * $pole_hz}]
        set magnitude [expr {$kp * $gm * sqrt(1 + pow($zero / $omega, 2))
            / sqrt(1 + pow($omega / $pole, 2)) / hypot($conductance, $omega * $capacitance)}]
        set phase [expr {(atan(-$zero / $omega) - atan($omega / $pole)
            - atan2($omega * $capacitance, $conductance)) * 180 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

proc lavs::crossover {loop} {
    set low 1e3
    set high 1e11
    if {[lindex [loop_gain $low $loop] 0] < 1 || [lindex [loop_gain $high $loop] 0] > 1} {
        error "the loop gain does not cross unity between 1 kHz and 100 GHz"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_gain $middle $loop] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {sqrt($low * $high)}]
    return [list $frequency [expr {180 + [lindex [loop_gain $frequency $loop] 1]}]]
}

# proportional gain that puts the crossover at the given frequency
proc lavs::proportional_gain {frequency loop} {
    dict set loop kp 1.0
    return [expr {1.0 / [lindex [loop_gain $frequency $loop] 0]}]
}

# The operating points of the loop: the hand-over of each up move (VCORE at
# S's rail, D's array as the pass device), the end of each up ramp (VCORE
# delta below D's rail) and the start of each down move (S's array carrying
# the island 100 mV below its rail). The off arrays sit on their own rails.
proc lavs::ldo_cases {} {
    return {
        vl_vm {array vm off {vl vh} point handover from vl}
        vm_vh {array vh off {vm vl} point handover from vm}
        vl_vh {array vh off {vl vm} point handover from vl}
        vm_end {array vm off {vl vh} point end from vm}
        vh_end {array vh off {vm vl} point end from vh}
        vm_down {array vm off {vl vh} point down from vm}
        vh_down {array vh off {vm vl} point down from vh}
    }
}

proc lavs::finger_count {widths rail} {
    return [expr {round([dict get $widths $rail] * 1000 / $::lavs::array_finger_um)}]
}

proc lavs::case_vcore {corner case} {
    variable thresholds_v
    variable down_headroom_v
    set rail [rail_volts $corner [dict get $case array]]
    switch -- [dict get $case point] {
        handover { return [rail_volts $corner [dict get $case from]] }
        end { return [expr {$rail - [dict get $thresholds_v delta]}] }
        down { return [expr {$rail - $down_headroom_v}] }
    }
    error "unknown operating point [dict get $case point]"
}

# an operating point must sit on its VCORE within 5 mV, with the gate
# between VSS and VDDC; anything else is a false solution of the deck
proc lavs::settled {what vcore target gate vdd} {
    if {abs($vcore - $target) > 0.005 || $gate < 0 || $gate > $vdd} {
        error [format "%s: the operating point sits at VCORE %.4f V with the gate at %.4f V, not at VCORE %s V" \
            $what $vcore $gate $target]
    }
}

proc lavs::ldo_runs {corners widths pulldown} {
    variable load_a
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict for {label case} [ldo_cases] {
            set vcore [case_vcore $corner $case]
            foreach {load tag} [list 0 none $load_a full] {
                set parameters [list vrail [rail_volts $corner [dict get $case array]] vcore $vcore \
                    vwell [dict get $corner vdd] ipass [expr {$load + $vcore / [path_ohm $pulldown $name]}] \
                    finger $::lavs::array_finger_um fingers [finger_count $widths [dict get $case array]]]
                lappend runs [list pass_${label}_${name}_$tag $corner pass.sp $parameters]
            }
        }
    }
    return $runs
}

proc lavs::ldo_design {corners widths devices pulldown operating} {
    variable island_f
    variable crossover_min_hz
    variable crossover_margin
    variable zero_ratio
    variable gate_pole_ratio
    variable device_width_um

    # the small-signal loop at every case, corner and load
    set conditions {}
    foreach corner $corners {
        set name [dict get $corner name]
        set per_um [expr {[dict get $devices $name c_core] / $device_width_um}]
        dict for {label case} [ldo_cases] {
            lassign [dict get $case off] first second
            set off_um [expr {([dict get $widths $first] + [dict get $widths $second]) * 1000}]
            foreach load {none full} {
                set point [dict get $operating pass_${label}_${name}_$load]
                set vcore [case_vcore $corner $case]
                settled "pass device for $label at $name, $load" [dict get $point v_core] $vcore \
                    [dict get $point v_gate] [dict get $corner vdd]
                dict set conditions $label $name $load [dict create \
                    gm [dict get $point gm] gds [dict get $point gds] gate [dict get $point c_gate] \
                    v_gate [dict get $point v_gate] \
                    capacitance [expr {$island_f + [dict get $point c_drain] + $per_um * $off_um}] \
                    conductance [expr {1.0 / [path_ohm $pulldown $name] + [dict get $point gds]}]]
            }
        }
    }

    # each array's gain is set at its hand-overs, and its buffer for its
    # fastest crossover anywhere
    set zero [expr {$crossover_min_hz / $zero_ratio}]
    set designs {}
    foreach array {vm vh} {
        set labels [dict keys [dict filter [ldo_cases] script {label case} {expr {[dict get $case array] eq $array}}]]
        set resistance 0.0
        for {set pass 0} {$pass < 8} {incr pass} {
            set gains {}
            foreach label $labels {
                if {[dict get [ldo_cases] $label point] ne "handover"} {
                    continue
                }
                dict for {name loads} [dict get $conditions $label] {
                    set point [dict get $loads full]
                    set pole [expr {$resistance > 0 ? 1 / (2 * acos(-1) * $resistance * [dict get $point gate]) : 1e15}]
                    lappend gains [dict create case $label corner $name kp [proportional_gain \
                        [expr {$crossover_min_hz * (1 + $crossover_margin)}] \
                        [dict merge $point [dict create zero_hz $zero pole_hz $pole]]]]
                }
            }
            set slowest [worst $gains kp max]
            set kp [dict get $slowest kp]
            set fastest 0
            set largest 0
            foreach label $labels {
                dict for {name loads} [dict get $conditions $label] {
                    dict for {load point} $loads {
                        set trial [dict merge $point [dict create kp $kp zero_hz $zero pole_hz 1e15]]
                        set fastest [expr {max($fastest, [lindex [crossover $trial] 0])}]
                        set largest [expr {max($largest, [dict get $point gate])}]
                    }
                }
            }
            set resistance [expr {1 / (2 * acos(-1) * $gate_pole_ratio * $fastest * $largest)}]
        }
        dict set designs $array [dict create kp $kp zero $zero buffer $resistance \
            design "[dict get $slowest case] at [dict get $slowest corner]" fastest $fastest]
    }

    set results {}
    dict for {label corners_of} $conditions {
        set design [dict get $designs [dict get [ldo_cases] $label array]]
        dict for {name loads} $corners_of {
            dict for {load point} $loads {
                set loop [dict merge $point [dict create kp [dict get $design kp] zero_hz $zero \
                    pole_hz [expr {1 / (2 * acos(-1) * [dict get $design buffer] * [dict get $point gate])}]]]
                lassign [crossover $loop] frequency margin
                dict set results $label $name $load [dict merge $loop [dict create crossover $frequency margin $margin]]
            }
        }
    }
    return [dict create designs $designs results $results]
}

proc lavs::stage_values {design} {
    variable pi_gm_s
    set r_stage [expr {[dict get $design kp] / $pi_gm_s}]
    return [list $r_stage [expr {1 / (2 * acos(-1) * [dict get $design zero] * $r_stage)}]]
}

proc lavs::loop_runs {corners widths pulldown ldo} {
    variable load_a
    variable pi_gm_s
    set runs {}
    dict for {label case} [ldo_cases] {
        set design [dict get $ldo designs [dict get $case array]]
        lassign [stage_values $design] r_stage c_stage
        lassign [dict get $case off] first second
        foreach corner $corners {
            set name [dict get $corner name]
            foreach load {none full} {
                set point [dict get $ldo results $label $name $load]
                set parameters [list vrail [rail_volts $corner [dict get $case array]] \
                    vcore [case_vcore $corner $case] \
                    vsource_left [rail_volts $corner $first] vsource_third [rail_volts $corner $second] \
                    iload [expr {$load eq "full" ? $load_a : 0}] finger $::lavs::array_finger_um \
                    fingers [finger_count $widths [dict get $case array]] fingers_left [finger_count $widths $first] \
                    fingers_third [finger_count $widths $second] \
                    pd_length [dict get $pulldown length] pd_width [dict get $pulldown width] \
                    gm_stage $pi_gm_s r_stage $r_stage c_stage $c_stage r_buffer [dict get $design buffer] \
                    vgate [dict get $point v_gate]]
                lappend runs [list loop_${label}_${name}_$load $corner loop.sp $parameters]
            }
        }
    }
    return $runs
}

proc lavs::loop_results {corners devices ldo simulated} {
    variable pi_gm_s
    variable buffer_gm_per_a

    # the gain stage's pair runs at the input device's gm/I at its worst corner
    set efficiency [worst [lmap corner $corners {
        set device [dict get $devices [dict get $corner name]]
        dict create corner [dict get $corner name] \
            value [expr {0.01 / ([dict get $device v_pair_step] - [dict get $device v_pair])}]
    }] value min]
    set stage_a [expr {2 * $pi_gm_s / [dict get $efficiency value]}]

    # stage and buffer of each array
    set designs {}
    dict for {array design} [dict get $ldo designs] {
        lassign [stage_values $design] r_stage c_stage
        dict set designs $array [dict merge $design [dict create r_stage $r_stage c_stage $c_stage \
            buffer_a [expr {1 / ([dict get $design buffer] * $buffer_gm_per_a)}]]]
    }

    # hand against simulated loop at every point, corner and load
    set groups {}
    set records {}
    dict for {label corners_of} [dict get $ldo results] {
        set case [dict get [ldo_cases] $label]
        foreach load {none full} {
            set group {}
            dict for {name loads} $corners_of {
                set loop [dict get $loads $load]
                set sim [dict get $simulated loop_${label}_${name}_$load]
                set vcore [case_vcore [find_corner $corners $name] $case]
                settled "loop $label at $name, $load" [dict get $sim v_core] $vcore \
                    [dict get $sim v_gate] [dict get [find_corner $corners $name] vdd]
                set record [dict create label $label corner $name load [expr {$load eq "full" ? "10 mA" : "0"}] \
                    point [dict get $case point] hand_crossover [dict get $loop crossover] \
                    hand_margin [dict get $loop margin] \
                    crossover [dict get $sim crossover_hz] margin [dict get $sim phase_margin_deg] \
                    gm [dict get $loop gm] gds [dict get $loop gds]]
                lappend group $record
                lappend records $record
            }
            lappend groups [dict create label $label slow [worst $group crossover min] \
                fast [worst $group crossover max] tight [worst $group margin min]]
        }
    }
    set apart 0
    set ratio 0
    set handover_ratio 0
    foreach record $records {
        set apart [expr {max($apart, abs([dict get $record hand_margin] - [dict get $record margin]))}]
        set error [expr {abs([dict get $record hand_crossover] / [dict get $record crossover] - 1)}]
        set ratio [expr {max($ratio, $error)}]
        if {[dict get $record point] eq "handover"} {
            set handover_ratio [expr {max($handover_ratio, $error)}]
        }
    }
    set full [lmap record $records {
        if {[dict get $record load] ne "10 mA" || [dict get $record point] ne "handover"} continue
        set record
    }]
    set end [worst [lmap record $records {
        if {[dict get $record point] ne "end"} continue
        set record
    }] crossover min]
    set down [worst [lmap record $records {
        if {[dict get $record point] ne "down"} continue
        set record
    }] crossover min]

    return [dict create efficiency $efficiency stage_a $stage_a designs $designs groups $groups \
        apart $apart ratio $ratio handover_ratio $handover_ratio \
        tight [worst $records margin min] tight_hand [worst $records hand_margin min] \
        least [worst $full crossover min] end $end down $down]
}
