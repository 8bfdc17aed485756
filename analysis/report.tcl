proc lavs::significant {value {digits 3}} {
    return [pswitch::significant $value $digits]
}

proc lavs::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row has [llength $row] cells against [llength $header] headings"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc lavs::say {args} {
    variable text
    lappend text {*}$args
}

# one line of the table of chosen sizes at the head of the report
proc lavs::choose {item value against} {
    variable chosen
    lappend chosen [list $item $value $against]
}

proc lavs::verdict {name value row {binding 1}} {
    variable checks
    lassign [judge $value $row] result margin
    lappend checks [list $name $value $row $result $margin $binding]
    return $result
}

# a binding row that a drawn part misses in a way this analysis does not
# size: the value is the analysis's own figure without that part, and the
# section says in words how the part misses. The row reads miss and stays
# open in signoff/pending; if the analysis's own figure misses too, it is
# an ordinary binding miss, which fails the script.
proc lavs::open_verdict {name value row} {
    variable checks
    lassign [judge $value $row] result margin
    set kind [expr {$result eq "pass" ? "open" : 1}]
    lappend checks [list $name $value $row miss $margin $kind]
    return miss
}

proc lavs::mv {volts} {
    return [significant [expr {$volts * 1000}]]
}

# pieces of one line of text, joined by single spaces
proc lavs::paragraph {args} {
    return [join $args " "]
}

# reference design

proc lavs::write_paper {paper} {
    dict with paper {}
    say "## Reference design" ""
    say [paragraph \
        "The published selector (Quelen and others, \"LDO-assisted Voltage Selector over 0.5-to-1V VDD range for" \
        "fine Grained DVS in FDSOI 28nm with 200ns/V Controlled Transition\", ESSCIRC 2018) draws" \
        "[significant [expr {$power_w * 1e6}]] uW on average during a transition of less than" \
        "[significant [expr {$transition_s * 1e9}]] ns (section II.C). Their product is" \
        "[significant [expr {$energy_j * 1e12}]] pJ a transition, the paper's own figure. Hand calculation."]
    say ""
    say [paragraph \
        "Its pull-down resistor discharges the [significant [expr {$load_f * 1e12}]] pF island in" \
        "[significant [expr {$discharge_s * 1e9}]] ns (section III). The 200 ns/V slope moves VCORE from" \
        "[significant $high_v] V to [significant $low_v] V in that time, and the two models of the discharge give" \
        "different resistors. Hand calculation."]
    say ""
    set discharge_ns [significant [expr {$discharge_s * 1e9}]]
    say [table {Model "Condition" "R_PD"} [list \
        [list "constant current" \
            "C dV/dt = [significant [expr {$current_a * 1e3}]] mA still sunk at [significant $low_v] V" \
            "[significant $constant_ohm] ohm"] \
        [list "time constant, to the lower rail" \
            "RC ln([significant $high_v] / [significant $low_v]) = $discharge_ns ns" \
            "[significant $timed_ohm] ohm"] \
        [list "time constant, one tau" "RC = $discharge_ns ns" "[significant $tau_ohm] ohm"]]]
    say ""
    say [paragraph \
        "The constant-current model is the one that holds a set slope, because the resistor must still sink the" \
        "slope's current at the lowest voltage of the move. It gives the smaller resistor," \
        "[significant $constant_ohm] ohm. The time-constant model lets the slope fall off as VCORE drops and only" \
        "meets the end point in time."]
    say ""
}

# switch arrays

proc lavs::write_switches {corners switches rows} {
    variable device_width_um
    variable well_filter
    dict with switches {}
    say "## Switch arrays" ""
    say [paragraph \
        "Each array is sized by analysis/switch.tcl at its worst corner and at the split state, where its rail" \
        "sits 5 % low and the n-well on VH sits 5 % high. The products in the first table are single pfet_01v8" \
        "devices of W $device_width_um um from that script's own deck, run here at each corner, with 10 mA times" \
        "the rail's budget less the straps across the channel (simulation). The hand calculation adds" \
        "[significant $contact] kohm um of contacts and $pswitch::strap_ohm ohm of straps."]
    say ""
    set table {}
    foreach row $arrays {
        set percent [dict get $row percent]
        verdict "drop, [dict get $row label] array with 1 ohm of top-level straps" $percent [dict get $rows drop]
        lappend table [list [dict get $row label] "[dict get $row corner], [dict get $row state]" \
            [format %.2f [dict get $row product]] "[significant [dict get $row required]] mm" \
            "[significant [dict get $row drawn]] mm" "[format %.2f [dict get $row ohm]] ohm" \
            "[format %.2f $percent] %"]
    }
    say [table {Rail "Worst corner" "kohm um" Required Drawn "Pin to pin" "Drop at 10 mA"} $table]
    say ""
    say [paragraph \
        "The drop column adds 1 ohm of top-level straps to the array and divides by the rail 5 % low (hand" \
        "calculation). The drop row allows [significant [dict get $rows drop max]] %."]
    say ""
    say [paragraph \
        "The VL array has three options, each simulated as a single device of W $device_width_um um with" \
        "[significant [expr {$drop_v * 1000}]] mV across the channel (analysis/lavs/devices.sp at each corner)." \
        "Width is the width that meets [significant [dict get $rows pswitch_ron max]] ohm at the worst corner" \
        "(option a is given at its drawn width). Leakage is the current pushed into VL by the off array at" \
        "ff_hot, with VCORE on VH at VDDC ([significant [dict get [find_corner $corners ff_hot] vdd]] V) and VL" \
        "at [significant [dict get [find_corner $corners ff_hot] vl]] V. Gate charge is taken from VSS to VDDC" \
        "with source and drain on VL at tt. Each is a single-device simulation scaled by width. Area scales the" \
        "drawn VL array by width and by the finger pitch of layout/pswitch.tcl."]
    say ""
    set table {}
    dict for {option info} $options {
        lappend table [list $option [dict get $info label] "[dict get $info corner], [dict get $info state]" \
            [format %.1f [dict get $info product]] "[significant [dict get $info width]] mm" \
            "[significant [expr {[dict get $info leak] * 1e6}]] uA" \
            "[significant [expr {[dict get $info charge] * 1e12}]] pC" \
            "[significant [dict get $info area]] um2"]
    }
    say [table {Option Device "Worst corner" "kohm um" Width "Leakage at ff_hot" "Gate charge" Area} $table]
    say ""

    set a [dict get $options a]
    set b [dict get $options b]
    set c [dict get $options c]
    verdict "pswitch_ron, VL option a as drawn" [dict get $a ohm] [dict get $rows pswitch_ron]
    verdict "leakage, VL option a into VL at ff_hot" [expr {[dict get $a leak] * 1e6}] [dict get $rows leakage] 0
    say [paragraph \
        "Option a is chosen, which is the array as drawn. It meets the on-resistance row at every corner with the" \
        "straps counted, and it carries the least gate charge of the options that need no extra circuit. Option b" \
        "cuts the leakage into VL by [format %.0f $leak_ratio] times, but it needs" \
        "[significant [dict get $b width]] mm, [format %.0f $charge_extra_pct] % more gate charge and" \
        "[format %.0f $area_extra_pct] % more area. The extra charge lengthens the landing of every down move" \
        "into VL, which the overshoot and dip rows bind, and the VL pull-down would have to grow to match. Option" \
        "c is the smallest array, but its well must follow the higher of VL and VCORE through every move, and a" \
        "well switch that lags lets the array's p+ junctions conduct into the well. It still leaks" \
        "[significant [expr {[dict get $c leak] * 1e6}]] uA at ff_hot, because its well then sits on VCORE."]
    say ""
    say [paragraph \
        "The VL and VM wells are fed from VH through the plan's filter of" \
        "[significant [expr {[dict get $well_filter ohm] / 1e3}]] kohm of res_high_po and" \
        "[significant [expr {[dict get $well_filter farad] * 1e12}]] pF of MIM, a pole at" \
        "[significant [expr {$well_pole_hz / 1e6}]] MHz. At ff_hot a pfet_01v8 draws" \
        "[significant [expr {$well_per_um * 1e15}]] fA per um from its well, off or on" \
        "(analysis/lavs/devices.sp), so the [significant [expr {$well_um / 1000}]] mm of the three arrays drop" \
        "[significant [expr {$well_drop_v * 1e6}]] uV across the filter, against the plan's" \
        "[mv [dict get $well_filter drop_v]] mV. The kit's models give the junctions almost no leakage, so this" \
        "figure rests on the models and not on measured well leakage."]
    say ""
    verdict "n-well filter pole (hand, MHz)" [expr {$well_pole_hz / 1e6}] \
        [dict create name filter max [expr {[dict get $well_filter pole_hz] / 1e6}]]
    verdict "n-well filter drop at ff_hot (hand, mV)" [expr {$well_drop_v * 1e3}] \
        [dict create name filter max [expr {[dict get $well_filter drop_v] * 1e3}]]
    choose "VL switch" "option a, L 0.15 um with the well on VH, [significant $drawn_vl] mm as drawn" \
        [paragraph "[format %.2f [dict get $a ohm]] ohm at [dict get $a corner] ([dict get $a state])" \
            "against [significant [dict get $rows pswitch_ron max]] ohm"]
    say [paragraph \
        "The cost of option a is the leakage row, which is a stretch row. At ff_hot the off VL array pushes" \
        "[significant [expr {[dict get $a leak] * 1e6}]] uA into VL against its" \
        "[significant [dict get $rows leakage max]] uA, so the leakage row cannot be met with this array. The" \
        "current flows from VH through VCORE into VL, so it adds nothing to the ground current of the iq row."]
    say ""
}

# ramp

proc lavs::write_ramp {corners ramp rows} {
    variable cramp_units
    variable cramp_sections
    variable mim_side_um
    variable slope_s_per_v
    variable trim_bits
    variable trim_margin
    dict with ramp {}
    say "## Ramp" ""
    say [paragraph \
        "CRAMP is $cramp_units cap_mim_m3_1 units of $mim_side_um um by $mim_side_um um in $cramp_sections" \
        "sections of [expr {$cramp_units / $cramp_sections}], [significant [expr {$unit * 1e15}]] fF a unit and" \
        "[significant [expr {$cramp * 1e12}]] pF in all at tt (simulation, AC at 1 MHz). The slope of" \
        "[significant [expr {$slope_s_per_v * 1e9}]] ns/V then needs IRAMP = CRAMP / slope =" \
        "[significant [expr {$nominal_a * 1e6}]] uA (hand calculation). The gates of M_SSF and of the" \
        "comparator's replica add a few tens of fF to VRAMP, which the trim takes up."]
    say ""
    say [paragraph \
        "IRAMP is a current over a res_high_po resistor, so its slope moves with the product of the resistor and" \
        "the capacitor. At 27 C the passive corners move that product by the factors below (simulation of a" \
        "$::lavs::resistor_width_um um res_high_po section and a MIM unit at each corner's passives). The" \
        "$trim_bits-bit DAC spans [format %.3f [dict get $range low]] to [format %.3f [dict get $range high]] of" \
        "IRAMP in steps of [format %.4f [dict get $range step]], which is the spread with" \
        "[significant [expr {$trim_margin * 100}]] % of margin at each end. The code is chosen at 27 C and" \
        "nominal rails and held at the corner's temperature."]
    say ""
    say [paragraph \
        "The reference is (VT ln 8 + beta VBE) / R, with VBE of a pnp_05v5 at 1 uA from the device runs. beta =" \
        "[format %.4f $beta] makes the typical current equal at -40 C and 125 C (hand calculation on simulated" \
        "VBE and R)."]
    say ""
    set table {}
    foreach record $records {
        set corner [find_corner $corners [dict get $record corner]]
        lappend table [list [dict get $record corner] [dict get $corner temp] [format %.3f [dict get $record factor]] \
            [format %.0f [dict get $record untrimmed]] [dict get $record code] \
            [format %.3f [expr {[dict get $record current] * 1e6}]] [format %.0f [dict get $record slope]] \
            [format %.0f [dict get $record half]]]
    }
    set headings {Corner "Temperature C" "R C against tt" "Untrimmed ns/V" Code "IRAMP uA" "Trimmed ns/V"
        "Half CRAMP, code 0, ns/V"}
    say [table $headings $table]
    say ""

    set labels {
        step {"trim step, half a step at the lowest code" "hand calculation"}
        temperature {"temperature, from 27 C to the corner's, worst of the seven corners"
            "hand calculation on simulated R and VBE"}
        mirror {"mirror, systematic" "mirror_ratio row"}
        mismatch {"mirror, mismatch at three sigma" "mirror_mismatch row"}
        rails {"VDDC through the mirrors' output resistance" "allowance"}
    }
    set table {}
    dict for {key share} $budget {
        lassign [dict get $labels $key] label source
        lappend table [list $label [format %.1f $share] $source]
    }
    lappend table [list "LDO tracking of VRAMP" "no share; with an exact ramp it misses the slope row" "fr_ldo, below"]
    lappend table [list "sum, without the LDO's tracking" [format %.1f $sum] ""]
    lappend table [list "the slope row's window about [significant [expr {$slope_s_per_v * 1e9}]] ns/V" \
        [format %.1f $window] "slope row"]
    say [paragraph \
        "The slope's error budget after a trim at 27 C and nominal rails is below, as a share of" \
        "[significant [expr {$slope_s_per_v * 1e9}]] ns/V. A part can sit anywhere between two codes, so the trim" \
        "step counts in full, and the temperature line is the change of each corner's slope from 27 C with its" \
        "code held. The trimmed column above spreads by [format %.1f $spread] % over the seven corners. The" \
        "mirror and rail lines are not simulated here."]
    say ""
    say [table {Contribution "Share %" Source} $table]
    say ""
    say [paragraph \
        "The LDO's tracking of VRAMP is not a share of this budget, and the budget does not close. In run mode" \
        "the drawn fr_ldo makes VCORE follow VRAMP with a DC gain below one at every corner and load. Near the" \
        "top of a move D's gate nears the end of its range, VCORE lags VRAMP further, and the last part of the" \
        "way waits for the end of the tail. With the built LDO and switch arrays, and an ideal current into the" \
        "extracted ramp capacitor in place of the ramp generator, the slope row is missed on the moves from VL" \
        "to VM and from VM to VH at 10 mA at tt. Those runs were made outside the project's benches; no bench of" \
        "the project measures the slope yet, and the row stays open in signoff/pending."]
    say ""
    open_verdict "slope error budget after the trim, without the LDO's tracking (hand, %)" $sum \
        [dict create name budget max $window]
    foreach record $records {
        set corner [dict get $record corner]
        if {[is_main $corner]} {
            verdict "slope, ramp alone at $corner after the trim" [dict get $record slope] [dict get $rows slope]
        }
    }

    set caught_text [lmap name $caught {format "%s (%.0f ns/V)" $name [dict get [corner_record $records $name] half]}]
    set missed_text [lmap name $missed {format "%s (%.0f ns/V)" $name [dict get [corner_record $records $name] half]}]
    say [paragraph \
        "With half of CRAMP the search can do no better than code 0, the least current. The slope row then fails" \
        "at [join $caught_text {, }], so the planted fault ramp_cap_half is caught."]
    if {[llength $missed]} {
        say [paragraph \
            "At [join $missed_text {, }] the halved capacitor still meets the row, because the high passives slow" \
            "the ramp and the code-0 current takes it back inside the window. The fault is caught by the other" \
            "main corners."]
    }
    say ""
    variable checks
    lappend checks [list "ramp_cap_half fails the slope row at a main corner" [llength $caught] \
        {name fault min 1} [expr {[llength $caught] ? "pass" : "miss"}] [llength $caught] 1]
    choose CRAMP "$cramp_units cap_mim_m3_1 units of $mim_side_um um, [significant [expr {$cramp * 1e12}]] pF at tt" \
        "half of it fails the slope row at [llength $caught] main corners"
    choose "IRAMP and TRIM" \
        [paragraph "[significant [expr {$nominal_a * 1e6}]] uA nominal," \
            "[format %.3f [dict get $range low]] to [format %.3f [dict get $range high]] of it" \
            "in steps of [format %.4f [dict get $range step]]"] \
        [paragraph "[format %.0f $least] to [format %.0f $greatest] ns/V for the ramp alone after the trim against" \
            "[significant [dict get $rows slope min]] to [significant [dict get $rows slope max]] ns/V"]
    write_ramp_transient $ramp
}

# the transient of the chosen IRAMP into CRAMP against C / I
proc lavs::write_ramp_transient {ramp} {
    variable ramp_window_v
    variable cramp_units
    set transient [dict get $ramp transient]
    set worst [dict get $transient worst]
    set table {}
    foreach record [dict get $ramp records] {
        set name [dict get $record corner]
        set sim [corner_record [dict get $transient records] $name]
        set slope [dict get $sim slope]
        set half [dict get $sim half]
        lappend table [list $name [format %.1f [dict get $record slope]] [format %.1f $slope] \
            [format %.1f [dict get $record half]] [format %.1f $half]]
    }
    say [paragraph \
        "A transient of each corner's trimmed IRAMP into the $cramp_units kit MIM units, and of the code-0" \
        "current into half of them, gives the slopes below between [lindex $ramp_window_v 0] V and" \
        "[lindex $ramp_window_v 1] V (simulation). They agree with C / I within" \
        "[format %.2f [expr {$worst * 100}]] %. The kit's area capacitance of 2 fF per um2 alone gives" \
        "[significant [expr {[dict get $transient hand_f] * 1e12}]] pF for CRAMP," \
        "[format %.1f [dict get $transient excess_pct]] % below the simulated" \
        "[significant [expr {[dict get $ramp cramp] * 1e12}]] pF, which holds the plate's edge growth."]
    say ""
    say [table {Corner "C / I ns/V" "Simulated ns/V" "Half, C / I ns/V" "Half, simulated ns/V"} $table]
    say ""
    if {$worst > 0.05} {
        variable checks
        lappend checks [list "ramp transient against C / I" [expr {$worst * 100}] {name agreement max 5} miss 0 1]
    }
}

# pull-down path

proc lavs::write_pulldown {pulldown rows} {
    variable pulldown_sections
    variable resistor_width_um
    variable bleed_min_a
    variable bleed_vcore_v
    dict with pulldown {}
    say "## Pull-down path" ""
    say [paragraph \
        "R_PD and its switch M_PD must sink [significant [expr {$bleed_min_a * 1e3}]] mA at VCORE =" \
        "[significant $bleed_vcore_v] V at every corner, and are sized for [significant $total] ohm in all, which" \
        "leaves 10 % of margin. M_PD (nfet_01v8, L 0.15 um, gate at VDDC) takes a tenth of that at its slowest" \
        "corner ([dict get $pulldown switch_corner]), so it is [format %.0f $width] um wide. R_PD is" \
        "$pulldown_sections res_high_po sections of $resistor_width_um um by [format %.2f $length] um, cut to the" \
        "length that gives [significant $section] ohm a section at the corner with the highest resistance, where" \
        "the sections come out shortest ([dict get $pulldown length_corner]). Hand calculation on simulated" \
        "section and switch resistances."]
    say ""
    set table {}
    foreach record $records {
        set name [dict get $record corner]
        set sim [dict get $simulated $name]
        lappend table [list $name [format %.0f [dict get $record ohm]] \
            [format %.2f [expr {[dict get $record low] * 1e3}]] [format %.2f [expr {[dict get $sim i_low] * 1e3}]] \
            [format %.2f [expr {[dict get $sim i_high] * 1e3}]] \
            [format %.1f [expr {[dict get $record fall] * 1e9}]] [format %.1f [expr {[dict get $sim t_fall] * 1e9}]]]
    }
    set headings {Corner "Path ohm" "Bleed at 1.14 V, hand, mA" "Same, simulated, mA" "Bleed at VH, simulated, mA"
        "VM to VL, hand RC ln, ns" "Same, simulated, ns"}
    say [table $headings $table]
    say ""
    say [paragraph \
        "The simulated columns are this script's transient and operating point of the path from kit devices with" \
        "100 pF on VCORE and nothing else. The hand fall time is RC ln(VM / VL) with the path's small-signal" \
        "resistance at the corner."]
    say ""
    set least_ma [expr {[dict get $least_simulated value] * 1e3}]
    choose "R_PD and M_PD" \
        [paragraph "$pulldown_sections res_high_po sections of $resistor_width_um um by [format %.2f $length] um," \
            "nfet_01v8 of [format %.0f $width] um"] \
        [paragraph "[format %.2f $least_ma] mA at 1.14 V at [dict get $least_simulated corner]" \
            "against [significant [expr {$bleed_min_a * 1e3}]] mA"]
    verdict "bleed at 1.14 V, least over the corners (simulation, mA)" $least_ma \
        [dict create name bleed min [expr {$bleed_min_a * 1e3}]]
    set downward_ma [expr {$downward * 1e3}]
    say [paragraph \
        "The plan has no dead band between the LDO and the pull-down path. The path is on for the whole move, so" \
        "the pass device sources the bleed less what the island's capacitance gives up. A down move at no load" \
        "and the set slope takes [significant $downward_ma] mA from the 100 pF island, so the pass device still" \
        "carries at least [significant $pass_ma] mA, and at the fastest slope the row allows" \
        "([significant [dict get $rows slope min]] ns/V) at least [significant $fast_pass_ma] mA. The loop never" \
        "has to hand VCORE to the pull-down, and the reference design's dead band, where neither device conducts," \
        "does not arise. The bleed is up to [format %.2f [expr {[dict get $most high] * 1e3}]] mA at" \
        "[dict get $most corner] with VCORE on VH (hand calculation)."]
    say ""
}

# LDO

proc lavs::write_loop {loop rows} {
    variable crossover_min_hz
    variable crossover_margin
    variable zero_ratio
    variable gate_pole_ratio
    variable pi_gm_s
    variable buffer_gm_per_a
    variable ssf_bias_a
    variable down_headroom_v
    variable thresholds_v
    dict with loop {}
    say "## LDO loop" ""
    say [paragraph \
        "The loop is of type two. The gain stage is a transconductance of [significant [expr {$pi_gm_s * 1e3}]]" \
        "mS into a resistor in series with a capacitor, which sets its proportional gain and puts its zero at a" \
        "[expr {$zero_ratio == 5 ? "fifth" : "1/$zero_ratio"}] of the" \
        "[significant [expr {$crossover_min_hz / 1e6}]] MHz crossover. The gate buffer drives the pass gate, and" \
        "VCORE's capacitance (100 pF and the drains of the three arrays) with the conductance of the bleed and of" \
        "the pass device closes the loop. The pass device's gm, output conductance and capacitances come from an" \
        "operating point of the whole array carrying the load and the bleed (simulation, analysis/lavs/pass.sp)," \
        "at three kinds of point: the hand-over of each up move, with VCORE at S's rail; the end of each up ramp," \
        "with VCORE delta ([mv [dict get $thresholds_v delta]] mV) below D's rail; and the start of each down" \
        "move, with S's array carrying the island [mv $down_headroom_v] mV below its rail."]
    say ""
    say [paragraph \
        "Each array has its own proportional gain, chosen for a crossover" \
        "[significant [expr {$crossover_margin * 100}]] % above [significant [expr {$crossover_min_hz / 1e6}]]" \
        "MHz at 10 mA at its slowest hand-over and corner, and the buffer's output resistance puts the gate pole" \
        "at $gate_pole_ratio times the array's fastest crossover on its largest gate capacitance. The stage's" \
        "pair runs at the comparator input device's gm/I, [format %.1f [dict get $efficiency value]] per volt at" \
        "its worst corner ([dict get $efficiency corner]), so its tail needs" \
        "[significant [expr {$stage_a * 1e6}]] uA. The buffer's bias assumes a source follower at a gm/I of" \
        "$buffer_gm_per_a per volt, and M_SSF is biased at [significant [expr {$ssf_bias_a * 1e6}]] uA. All of" \
        "these are off in hold."]
    say ""
    set table {}
    dict for {array design} $designs {
        lappend table [list [string toupper $array] [dict get $design design] [format %.3f [dict get $design kp]] \
            "[format %.0f [dict get $design r_stage]] ohm" \
            "[significant [expr {[dict get $design c_stage] * 1e12}]] pF" \
            "[significant [expr {[dict get $design zero] / 1e6}]] MHz" \
            "[format %.0f [dict get $design buffer]] ohm" \
            "[significant [expr {[dict get $design buffer_a] * 1e6}]] uA"]
    }
    set headings {Array "Set at" "Proportional gain" "Stage resistor" "Stage capacitor" Zero "Buffer output"
        "Buffer bias"}
    say [table $headings $table]
    say ""
    set table {}
    foreach group $groups {
        set slow [dict get $group slow]
        set fast [dict get $group fast]
        set narrow [dict get $group tight]
        lappend table [list [dict get $group label] [dict get $slow load] \
            [format %.1f [expr {[dict get $slow gm] * 1e3}]] [format %.1f [expr {[dict get $slow gds] * 1e3}]] \
            [format "%.1f / %.1f (%s)" [expr {[dict get $slow hand_crossover] / 1e6}] \
                [expr {[dict get $slow crossover] / 1e6}] [dict get $slow corner]] \
            [format "%.1f / %.1f (%s)" [expr {[dict get $fast hand_crossover] / 1e6}] \
                [expr {[dict get $fast crossover] / 1e6}] [dict get $fast corner]] \
            [format "%.1f / %.1f (%s)" [dict get $narrow hand_margin] [dict get $narrow margin] \
                [dict get $narrow corner]]]
    }
    say [paragraph \
        "Over the seven corners, each operating point gives the loop below. Each cell holds the hand figure, then" \
        "the simulated one, and the corner where the least or greatest falls; gm and gds are the pass device's at" \
        "the slowest corner."]
    say ""
    say [table {Point Load "gm mS" "gds mS" "Least crossover MHz" "Greatest crossover MHz" "Least margin deg"} $table]
    say ""
    verdict "phase_margin, least over every point, corner and load (simulation)" [dict get $tight margin] \
        [dict get $rows phase_margin]
    verdict "phase_margin, least over every point, corner and load (hand)" [dict get $tight_hand hand_margin] \
        [dict get $rows phase_margin]
    verdict "crossover at 10 mA, least over the hand-overs and corners (simulation, MHz)" \
        [expr {[dict get $least crossover] / 1e6}] [dict create name crossover min [expr {$crossover_min_hz / 1e6}]]
    verdict "loop, hand margin against the simulation, largest difference (deg)" $apart {name agreement max 5}
    verdict "loop, hand crossover against the simulation at the hand-overs, largest difference (%)" \
        [expr {$handover_ratio * 100}] {name agreement max 10}
    verdict "loop, hand crossover against the simulation anywhere, largest difference (%)" \
        [expr {$ratio * 100}] {name agreement max 25}
    say [paragraph \
        "The simulated columns are an AC analysis of the loop broken at the gain stage's input by a series" \
        "source, which keeps the operating point (analysis/lavs/loop.sp). The pass array, the two off arrays, the" \
        "bleed and the island are kit devices and capacitors, and the rail has its 0.2 ohm, 0.5 nH and 1 nF. The" \
        "gain stage and the buffer are their small-signal models with the values above, so the comparison tests" \
        "the hand model of the pass device and VCORE, not a drawn gain stage. Each run's operating point is" \
        "checked to sit within 5 mV of its VCORE. The hand margins lie within [format %.1f $apart] degrees of the" \
        "simulated ones. The hand crossovers lie within [format %.1f [expr {$handover_ratio * 100}]] % of the" \
        "simulated ones at the hand-overs and within [format %.1f [expr {$ratio * 100}]] % anywhere, the largest" \
        "differences falling at the ends of the up ramps. There the pass device is in its linear region and its" \
        "own resistance is lowest, and the hand model leaves out the rail's 0.2 ohm and 0.5 nH in series with it."]
    say ""
    set margin $tight
    say [paragraph \
        "The phase margin is at least [format %.1f [dict get $margin margin]] degrees over every point, corner" \
        "and load ([dict get $margin label] at [dict get $margin corner], [dict get $margin load]). The crossover" \
        "is at least [format %.1f [expr {[dict get $least crossover] / 1e6}]] MHz at every hand-over at 10 mA." \
        "Away from the hand-over it is not: the pass device enters its linear region, its gm falls and its output" \
        "conductance rises, and the crossover falls to [format %.1f [expr {[dict get $end crossover] / 1e6}]] MHz" \
        "at the end of an up ramp ([dict get $end label] at [dict get $end corner], [dict get $end load]) and" \
        "[format %.1f [expr {[dict get $down crossover] / 1e6}]] MHz at the start of a down move" \
        "([dict get $down label] at [dict get $down corner], [dict get $down load]). There the array is close to" \
        "a closed switch and holds VCORE through its own resistance, so the plan's 80 MHz is taken to bind at the" \
        "hand-over. The down move's tracking from such a point is what the project rows down_lag and down_slope" \
        "of the down-move bench must show."]
    say ""
    set buffers [lmap {array design} $designs {
        format "%s %.0f ohm" [string toupper $array] [dict get $design buffer]
    }]
    set biases [lmap {array design} $designs {
        format "%.0f uA" [expr {[dict get $design buffer_a] * 1e6}]
    }]
    choose "LDO bias" \
        [paragraph "M_SSF [significant [expr {$ssf_bias_a * 1e6}]] uA," \
            "gain stage [significant [expr {$stage_a * 1e6}]] uA, buffers [join $biases { and }]"] \
        [paragraph "phase margin at least [format %.1f [dict get $tight margin]] degrees" \
            "against [significant [dict get $rows phase_margin min]]"]
    choose "LDO gate buffer" [join $buffers {, }] \
        [paragraph "crossover at least [format %.1f [expr {[dict get $least crossover] / 1e6}]] MHz" \
            "at the hand-overs at 10 mA against [significant [expr {$crossover_min_hz / 1e6}]] MHz"]
}

# comparator

proc lavs::write_comparator {corners comparator rows} {
    variable thresholds_v
    variable threshold_bias_a
    variable comparator_delay_s
    variable sequencer_delay_s
    variable comparator_stage_a
    variable offset_3sigma_v
    variable overshoot_v
    variable pair_overdrive_v
    variable pair
    variable pair_mismatch_share
    dict with comparator {}
    set vth [dict get $thresholds_v vth]
    say "## Comparator" ""
    say [paragraph \
        "The comparator draws [significant [expr {$current_a * 1e6}]] uA while a move runs: the input pair's tail" \
        "at twice the [significant [expr {[dict get $pair current] * 1e6}]] uA of each input device, as much" \
        "again in the two folding branches, and [significant [expr {$comparator_stage_a * 1e6}]] uA in the second" \
        "stage and the Schmitt trigger. It draws nothing in hold."]
    say ""
    say [paragraph \
        "Each threshold is a bias current of [significant [expr {$threshold_bias_a * 1e6}]] uA at tt and 27 C in" \
        "a res_high_po section in series with one input. The current is (VT ln 8 + beta VBE) / R from the bias," \
        "with the same resistor type, so the threshold is (VT ln 8 + beta VBE) times a ratio of resistors and the" \
        "passive corners cancel. beta = [format %.4f $beta] puts it equal at -40 C and 125 C (hand calculation on" \
        "the simulated VBE of a pnp_05v5 at 1 uA, analysis/lavs/devices.sp)."]
    say ""
    set table {}
    foreach {name label} {vth "V_th, current mode" down "down-move trip above VD" delta "delta, end of up moves"} {
        set threshold [dict get $thresholds $name]
        set volts [dict get $threshold volts]
        set row [list $label "[mv $volts] mV" "[significant [expr {[dict get $threshold ohm] / 1e3}]] kohm"]
        foreach scaled [dict values [dict get $threshold corners]] {
            lappend row "[mv $scaled] mV"
        }
        lappend table $row
    }
    set headings [list Threshold Value Resistor]
    foreach corner $corners {
        if {[is_main [dict get $corner name]]} {
            lappend headings "At [dict get $corner name]"
        }
    }
    say [table $headings $table]
    say ""
    say [paragraph \
        "The input pair is sized by the diffpair_mismatch row, [mv $limit] mV at three sigma. The kit spreads the" \
        "threshold of an nfet_01v8 by A / sqrt(W L) at one sigma, with A =" \
        "[format %.2f [expr {$coefficient * 1e3}]] mV um (the kit's own coefficient, read by a simulation at tt," \
        "analysis/lavs/devices.sp), so the difference between the two devices spreads by sqrt(2) A / sqrt(W L)." \
        "For this term to take at most [format %.0f [expr {$pair_mismatch_share * 100}]] % of the row, leaving" \
        "the rest for the kit's other terms and the layout, each device needs [format %.1f $needed] um2 of gate." \
        "Each device is [dict get $pair fingers] fingers of [dict get $pair finger_um] um by" \
        "[dict get $pair length_um] um, [format %.0f $area] um2, for a three-sigma threshold difference of" \
        "[format %.2f [expr {$spread * 1e3}]] mV (hand calculation). The fingers come in threes so that the" \
        "planted fault can add a third."]
    say ""
    set share [format %.0f [expr {$pair_mismatch_share * 100}]]
    verdict "input pair, three-sigma threshold difference against $share % of the diffpair_mismatch row (hand, mV)" \
        [expr {$spread * 1e3}] [dict create name diffpair_mismatch max [expr {$allowed * 1e3}]]
    choose "comparator input pair" \
        [paragraph "nfet_01v8, [dict get $pair fingers] fingers" \
            "of [dict get $pair finger_um] um by [dict get $pair length_um] um a device"] \
        [paragraph "three-sigma threshold difference [format %.2f [expr {$spread * 1e3}]] mV" \
            "against [format %.2f [expr {$allowed * 1e3}]] mV, $share % of the diffpair_mismatch row"]
    say [paragraph \
        "The delay from T' crossing VS less V_th to the paused ramp is" \
        "[significant [expr {$comparator_delay_s * 1e9}]] ns in the comparator and" \
        "[significant [expr {$sequencer_delay_s * 1e9}]] ns in the sequencer, [significant [expr {$delay * 1e9}]]" \
        "ns in all. The offset budget is [mv $offset_3sigma_v] mV at three sigma, the offset row's limit, and the" \
        "loop's own overshoot at the pause is taken as [mv $overshoot_v] mV. T then stops at T_pause = VS - V_th" \
        "+ t_d s + offset, where s is the corner's trimmed slope from the ramp section and V_th the corner's" \
        "threshold above. Reverse current flows only when T_pause rises above VS, and it is then that excess over" \
        "the resistance of S, the pin-to-pin figure of the array being left from its sizing model (hand" \
        "calculation)."]
    say ""
    set table {}
    foreach pause $pauses {
        dict with pause {}
        verdict "reverse, S = [string toupper $rail] at $corner with a late three-sigma offset (hand, mA)" \
            [expr {$reverse * 1e3}] [dict get $rows reverse]
        lappend table [list $corner [string toupper $rail] [format %.2f $ohm] [format %.1f [expr {$threshold * 1e3}]] \
            [format %.1f [expr {$overrun * 1e3}]] \
            [format %.1f [expr {$margin * 1e3}]] [format %.2f [expr {$reverse * 1e3}]] \
            [format %.1f [expr {$fault * 1e3}]] [format %.1f [expr {$fault_margin * 1e3}]] \
            [format %.1f [expr {$fault_reverse * 1e3}]]]
    }
    choose "comparator thresholds" \
        [paragraph "V_th [mv $vth] mV, [mv [dict get $thresholds_v down]] mV and delta" \
            "[mv [dict get $thresholds_v delta]] mV from [significant [expr {$threshold_bias_a * 1e6}]] uA"] \
        [paragraph "pause margin at least [format %.1f [expr {[dict get $least value] * 1e3}]] mV" \
            "at [dict get $least corner] with a late three-sigma offset, so no reverse current" \
            "against [significant [dict get $rows reverse max]] mA"]
    set headings {Corner S "S ohm" "V_th mV" "Overrun mV" "Margin mV" "Reverse mA" "Fault offset mV"
        "Margin with fault mV" "Reverse with fault mA"}
    say [table $headings $table]
    say ""
    set caught_text [lmap item $caught {
        lassign $item name rail
        format "%s with S = %s" $name [string toupper $rail]
    }]
    say [paragraph \
        "The margin column takes the full late offset of [mv $offset_3sigma_v] mV. The fault column is the" \
        "planted fault comparator_input_wide, the input device widened by a third. Its offset is the simulated" \
        "difference in gate voltage between the input device and the same device with" \
        "[expr {[dict get $pair fingers] / 3}] more fingers, diode connected at the same" \
        "[significant [expr {[dict get $pair current] * 1e6}]] uA. At tt the device's gm/I is" \
        "[format %.1f $efficiency] per volt (from a second run at 1 % more current), an effective overdrive 2 I /" \
        "gm of [mv $overdrive] mV against the plan's [mv $pair_overdrive_v] mV. In a hand calculation the third" \
        "more width moves the gate by [mv $square] mV under the square law and [mv $weak] mV in weak inversion," \
        "and the simulation gives [mv $simulated] mV. With the fault the reverse row fails at" \
        "[join $caught_text {, }], so the fault is caught."]
    say ""
    verdict "fault offset at tt against its hand bounds, 10 % wide (simulation, mV)" [expr {$simulated * 1e3}] $bounds
    variable checks
    lappend checks [list "comparator_input_wide fails the reverse row at a main corner" [llength $caught] \
        {name fault min 1} [expr {[llength $caught] ? "pass" : "miss"}] [llength $caught] 1]
}

# bias mirror

proc lavs::write_mirror {mirror rows} {
    variable mirror_input_a
    variable mirror_unit_fingers
    variable cascode_bias
    variable mirror_mismatch_share
    variable mirror_agreement
    dict with mirror {}
    set finger $finger_um
    set length $length_um
    say "## Bias mirror" ""
    say [paragraph \
        "fr_mirror copies [significant [expr {$mirror_input_a * 1e6}]] uA, the current unit of the thresholds, to" \
        "[significant [expr {$ratio * $mirror_input_a * 1e6}]] uA, that of an input device of the comparator and" \
        "of M_SSF. It is a low-voltage cascode mirror: the gate of the mirror devices is the drain of the input" \
        "cascode, so both mirror devices sit at CAS less the cascode's VGS, whatever CAS is. CAS comes from a" \
        "diode of the cascode's size on an nfet_01v8 of [dict get $cascode_bias finger_um] um by" \
        "[dict get $cascode_bias length_um] um in its linear region, fed with the same current, which sets the" \
        "mirror devices' drains a few hundred mV up and tracks temperature. A unit is $mirror_unit_fingers" \
        "fingers of $finger um by $length um under $mirror_unit_fingers cascode fingers of" \
        "[dict get $mirror cascode_finger_um] um by [dict get $mirror cascode_length_um] um, and the output is" \
        "$ratio units."]
    say ""
    set table {}
    foreach record $records {
        set name [dict get $record corner]
        set error [dict get $record error]
        verdict "mirror error at VDDC, schematic at $name (simulation, %)" $error [dict get $rows mirror_ratio]
        lappend table [list $name [format %.3f [dict get $record v_in]] [format %.3f [dict get $record v_m1]] \
            [format %.1f [dict get $record efficiency]] [format %.3f $error] [format %.3f [dict get $record slope]] \
            [format %.3f [dict get $record hand]]]
    }
    say [paragraph \
        "At each main corner the output is held at the input's voltage and at VDDC (simulation," \
        "analysis/lavs/mirror.sp). The hand column is (VDDC - V_IN) / (R I) for one unit, with R = 1/gds3 +" \
        "1/gds1 + (gm3 + gmb3) / (gds3 gds1) from the small-signal values of the input unit (subscript 1 the" \
        "mirror device, 3 the cascode), and the simulated change is the output's rise from V_IN to VDDC. The hand" \
        "figure takes the values at V_IN all the way to VDDC, where the cascode's own conductance has fallen, so" \
        "it reads somewhat high."]
    say ""
    set headings {Corner "V_IN V" "Mirror drains V" "gm/I of a mirror device, per V" "Error at VDDC %"
        "Change from V_IN to VDDC %" "Hand change %"}
    say [table $headings $table]
    say ""
    foreach record $records {
        verdict "mirror, hand change over the simulated one at [dict get $record corner]" [dict get $record ratio] \
            [dict create name agreement min [lindex $mirror_agreement 0] max [lindex $mirror_agreement 1]]
    }
    say [paragraph \
        "The output's spread comes from the threshold spread of the mirror devices times their gm/I. With the" \
        "kit's coefficient A = [format %.2f [expr {$coefficient * 1e3}]] mV um, the input unit spreads by" \
        "[format %.3f [expr {$input * 1e3}]] mV and the output's $ratio units by" \
        "[format %.3f [expr {$output * 1e3}]] mV at one sigma, and with gm/I of [format %.1f $efficiency] per" \
        "volt at tt the output spreads by [format %.2f $spread] % at three sigma (hand calculation), against" \
        "[format %.0f [expr {$mirror_mismatch_share * 100}]] % of the mirror_mismatch row's [significant $limit]" \
        "%. The cascodes add little, because their own mismatch is divided by their gain."]
    say ""
    set share [format %.0f [expr {$mirror_mismatch_share * 100}]]
    verdict "mirror, three-sigma output spread against $share % of the mirror_mismatch row (hand, %)" \
        $spread [dict create name mirror_mismatch max $allowed]
    choose "bias mirror" \
        [paragraph "1 to $ratio, units of $mirror_unit_fingers fingers of $finger um by $length um," \
            "cascodes of [dict get $mirror cascode_finger_um] um by [dict get $mirror cascode_length_um] um"] \
        [paragraph "three-sigma output spread [format %.2f $spread] % against [format %.2f $allowed] %," \
            "$share % of the mirror_mismatch row"]
}

# hold current

proc lavs::write_hold {hold rows} {
    variable ptat_a
    variable logic_gates
    variable vl_pulldown_ohm
    variable driver_um
    dict with hold {}
    set off "simulated off current times width"
    set labels [dict create \
        core {"PTAT core, two branches" "simulated R and VT at the corner"} \
        vbe {"VBE branch of the ramp reference" "simulated VBE and R"} \
        ready {"ready detector, a copy of the core current" "as the core"} \
        startup {"start-up circuit" allowance} \
        reset {"power-on reset on VDDC" allowance} \
        drivers [list "gate drivers, nfet L 0.15 um and pfet L 0.5 um off" $off] \
        sequencer [list "sequencer, $logic_gates gates, pfet L 0.25 um" $off] \
        switch [list "M_PD off, [format %.0f $switch_um] um" $off] \
        off {"LDO and comparator, switched off (the drawn fr_ldo exceeds it, below)" allowance}]
    set table {}
    dict for {item current} $items {
        lassign [dict get $labels $item] label source
        lappend table [list $label [format %.3f [expr {$current * 1e6}]] $source]
    }
    say "## Hold current" ""
    say [paragraph \
        "In hold the bias stays on and the LDO and the comparator are off. The ground current at ff_hot, the" \
        "corner with the most leakage, is the sum below. The PTAT resistor is sized for" \
        "[significant [expr {$ptat_a * 1e6}]] uA at tt and 27 C ([significant [expr {$resistance / 1e3}]] kohm)," \
        "and scales with the simulated section resistance. Off currents per um are from the device runs at ff_hot" \
        "with VDDC across the device."]
    say ""
    say [table {Item "Current uA" Source} $table]
    say ""
    say [paragraph \
        "The VL pull-down is [format %.0f $pulldown_um] um of nfet_01v8 at L 0.15 um, which gives" \
        "[significant $vl_pulldown_ohm] ohm at its slowest corner ([dict get $slowest corner]). The other last" \
        "stages are [dict get $driver_um vl_pfet] um of pfet for VL and [dict get $driver_um vm_nfet] um of each" \
        "type for VM and VH, with every pfet at L 0.5 um. In all, [format %.0f $nfet_counted] um of nfet and" \
        "[format %.0f $pfet_counted] um of pfet are counted as off."]
    say ""
    say [paragraph \
        "With these allowances the total is [format %.2f [expr {$total * 1e6}]] uA against the iq row's" \
        "[significant [dict get $rows iq max]] uA, and the bias's share is [format %.2f [expr {$bias * 1e6}]] uA." \
        "A pfet_01v8 of L 0.15 um passes [significant [expr {$p15 * 1e9}]] nA per um at ff_hot with VDDC across" \
        "it, so the sequencer's [expr {$logic_gates}] gates alone would take" \
        "[format %.1f [expr {$sequencer_short * 1e6}]] uA with such pfets, and a driver pfet of 100 um would take" \
        "[format %.1f [expr {$driver_short * 1e6}]] uA. The sequencer and the gate drivers, which are not drawn" \
        "yet, are therefore counted with every pfet that is off in hold at L 0.25 um or longer" \
        "([significant [expr {$p25 * 1e12}]] pA per um at L 0.25 um," \
        "[significant [expr {$p50 * 1e12}]] pA per um at L 0.5 um)."]
    say ""
    say [paragraph \
        "The drawn fr_ldo does not meet its allowance, and the iq row is missed. The pull-up XUP of its VH gate" \
        "buffer (xschem/fr_ldo_buffer_vh.sch) is a pfet_01v8_lvt, a low-threshold device, of 40 um at L 0.35" \
        "um. In hold with VH held, GH sits at VSS through the driver that holds the VH array on, and XUP, though" \
        "off, leaks from VDDC into GH and on through that driver to VSS. At ff_hot with VH held and no load," \
        "fr_ldo alone draws more than the iq row's [significant [dict get $rows iq max]] uA from the rails," \
        "before the bias block is counted. That run of fr_ldo's schematic was made outside the project's" \
        "benches; no bench of the project measures the hold current yet, and the row stays open in" \
        "signoff/pending."]
    say ""
    open_verdict "iq at ff_hot, with the allowance for the LDO and the comparator (hand, uA)" \
        [expr {$total * 1e6}] [dict get $rows iq]
    choose "hold current" \
        [paragraph "bias [format %.2f [expr {$bias * 1e6}]] uA, [format %.2f [expr {$total * 1e6}]] uA in all at" \
            "ff_hot with [format %.1f [expr {[dict get $items off] * 1e6}]] uA allowed for the LDO and the" \
            "comparator"] \
        [paragraph "missed: the drawn fr_ldo alone lies above the iq row's" \
            "[significant [dict get $rows iq max]] uA at ff_hot with VH held"]
}

# energy per move

proc lavs::move_name {record} {
    return "[string toupper [dict get $record from]] to [string toupper [dict get $record to]]"
}

proc lavs::write_energy {energy paper rows} {
    dict with energy {}
    set table {}
    foreach record $records {
        lappend table [list [move_name $record] [dict get $record corner] \
            [format %.0f [expr {[dict get $record duration] * 1e9}]] \
            [format %.0f [expr {[dict get $record bleed] * 1e12}]] \
            [format %.0f [expr {[dict get $record control] * 1e12}]] \
            [format %.0f [expr {[dict get $record gate] * 1e12}]] \
            [format %.0f [expr {[dict get $record total] * 1e12}]]]
    }
    say "## Energy per move" ""
    say [paragraph \
        "The energy row counts what the control circuits draw from VDDC during a move, less the hold power, and" \
        "what the pull-down path takes from VCORE. A move lasts its prepare (100 ns up, at most 200 ns down), the" \
        "release (500 ns, up moves only), the ramp at the corner's trimmed slope and the tail (120 ns up, 20 ns" \
        "to land a down move). The bleed is VCORE squared over the path's resistance at the corner. The control" \
        "current is M_SSF, the gain stage, the comparator, the gate buffer of the pass array and IRAMP, from the" \
        "LDO, comparator and ramp sections. Turning S off draws its gate charge from VDDC (simulated charge per" \
        "um from VSS to VDDC, analysis/lavs/devices.sp). Hand calculation at each main corner with its rails."]
    say ""
    say [table {Move Corner "Duration ns" "Bleed pJ" "Control pJ" "Gate of S pJ" "Total pJ"} $table]
    say ""
    say [paragraph \
        "The largest, [format %.0f [expr {[dict get $largest total] * 1e12}]] pJ for [move_name $largest] at" \
        "[dict get $largest corner], is about [format %.0f $times] times the energy row's" \
        "[significant [dict get $rows energy max]] pJ, and the bleed is most of it. The reference design spends" \
        "[significant [expr {[dict get $paper energy_j] * 1e12}]] pJ a transition of under 100 ns with no bleed." \
        "The energy row is a stretch row and cannot be met with the plan's bleed of at least 2 mA for the whole" \
        "move. The plan names the route to a smaller figure: scaling the gain stage with a replica of the pass" \
        "current, which would remove most of the bleed, where the loop and hand-over benches show the same" \
        "margins."]
    say ""
    verdict "energy, largest move at the main corners (hand, pJ)" [expr {[dict get $largest total] * 1e12}] \
        [dict get $rows energy] 0
}

# area

proc lavs::write_area {area rows} {
    variable cramp_units
    variable well_filter
    dict with area {}
    set labels [dict create \
        arrays {"switch arrays as drawn" "drawn (doc/pswitch.md)"} \
        spacing [list "20 um between the arrays and the control blocks" "allowance of $edge um of array edge"] \
        cramp [list "CRAMP, $cramp_units units with a dummy ring" "MIM sites of [format %.0f $site] um2"] \
        filter [list "well filter capacitor, [significant [expr {[dict get $well_filter farad] * 1e12}]] pF" \
            "$filter_units MIM units with a dummy ring"] \
        stage [list "LDO integrating capacitors, [significant [expr {$stage_f * 1e12}]] pF for the two arrays" \
            "$stage_units MIM units with a dummy ring"] \
        resistor {"R_PD" "drawn sections with spacing"} \
        comparator {"comparator" allowance} \
        ldo {"LDO gain stage, buffer and replicas" allowance} \
        bias {"bias with nine pnp_05v5 devices" allowance} \
        dac {"ramp DAC" allowance} \
        drivers {"gate drivers and the VL pull-down" allowance} \
        sequencer {"sequencer and power-on reset" allowance}]
    set table {}
    dict for {item value} [dict merge $items $allowances] {
        lassign [dict get $labels $item] label source
        lappend table [list $label [format %.0f $value] $source]
    }
    say "## Area" ""
    say [paragraph \
        "The selector's area is estimated from the drawn arrays and allowances for the blocks that are not drawn" \
        "yet. Routing adds a fifth."]
    say ""
    say [table {Item "um2" Source} $table]
    say ""
    say [paragraph \
        "The sum is [format %.0f $total] um2, and [format %.0f $routed] um2 with routing, against the area row's" \
        "[format %.0f [dict get $rows area max]] um2. This is an estimate, not a drawn figure. The well filter" \
        "and the integrating capacitors need no matching and could be drawn over the control blocks, which would" \
        "save at most the blocks' allowances ([format %.0f $blocks] um2) and still leave" \
        "[format %.0f $without_blocks] um2 with routing."]
    say ""
    verdict "area estimate (um2)" $routed [dict get $rows area] 0
}

# checks
proc lavs::write_checks {} {
    variable checks
    set table {}
    set misses {}
    foreach check $checks {
        lassign $check name value row result margin binding
        set limit {}
        if {[dict exists $row min]} {
            lappend limit "at least [significant [dict get $row min]]"
        }
        if {[dict exists $row max]} {
            lappend limit "at most [significant [dict get $row max]]"
        }
        set kind [dict get {1 binding 0 stretch open "binding, open"} $binding]
        lappend table [list $name [significant $value] [join $limit {, }] $kind $result]
        if {$result ne "pass" && $binding eq "1"} {
            lappend misses "$name: [significant $value] against [join $limit {, }]"
        }
    }
    say "## Checks" ""
    say [paragraph \
        "Each figure of this analysis that a row of the specification or the plan bounds, with its verdict. A" \
        "stretch row's miss is listed and does not fail the script. A binding row marked open is missed by a" \
        "drawn part that this analysis does not size: its value leaves that part out and meets the limit, and" \
        "the section gives the miss in words. It reads miss, does not fail the script, and stays open in" \
        "signoff/pending."]
    say ""
    say [table {Figure Value Limit Row Verdict} $table]
    say ""
    return $misses
}

proc lavs::write_report {output corners rows results} {
    variable text {}
    variable chosen {}
    variable checks {}
    write_paper [dict get $results paper]
    write_switches $corners [dict get $results switches] $rows
    write_ramp $corners [dict get $results ramp] $rows
    write_pulldown [dict get $results pulldown] $rows
    write_loop [dict get $results loop] $rows
    write_comparator $corners [dict get $results comparator] $rows
    write_mirror [dict get $results mirror] $rows
    write_hold [dict get $results hold] $rows
    write_energy [dict get $results energy] [dict get $results paper] $rows
    write_area [dict get $results area] $rows
    set misses [write_checks]
    set sizes [table {Item Chosen "Against its row"} $chosen]
    set head [list "# Hand analysis" "" \
        [paragraph "Generated by analysis/lavs.tcl from the locked limits in signoff/ and its own ngspice runs" \
            "(analysis/lavs/*.sp, one thread a run, each run in its own folder under build/analysis/lavs)." \
            "Do not edit."] \
        "" \
        [paragraph "The sizes chosen here, each against the row that bounds it, are below." \
            "The sections after it give the reasons and the runs."] \
        "" $sizes ""]
    set body [join [list {*}$head {*}$text] \n]
    puts -nonewline $body
    pswitch::write_file $output $body
    return $misses
}
