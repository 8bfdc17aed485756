#!/usr/bin/env tclsh

set folder [file dirname [file normalize [info script]]]
source [file join $folder limits.tcl]
source [file join $folder switch.tcl]

namespace eval lavs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decks [file join $root analysis lavs]

    # the island and the move
    variable island_f 100e-12
    variable load_a 0.01
    variable slope_s_per_v 500e-9
    variable nominal {vl 1.2 vm 1.5 vh 1.8}
    variable tolerance 0.05

    # Quelen and others, ESSCIRC 2018, sections II.A, II.C and III
    variable paper {
        power_w 300e-6 transition_s 100e-9
        load_f 400e-12 discharge_s 100e-9 high_v 1.0 low_v 0.5
    }

    # device decks
    variable device_width_um 10
    variable resistor_width_um 5.73
    variable resistor_length_um 20
    variable mim_side_um 10
    variable pair_current_a 20e-6
    variable mirror_input_a 5e-6
    variable mirror_unit_fingers 2
    variable cascode_bias {finger_um 1 length_um 4}
    variable mirror_mismatch_share [expr {2.0 / 3}]
    variable mirror_agreement {0.67 1.5}

    # ramp
    variable cramp_units 8
    variable cramp_sections 2
    variable trim_bits 4
    variable trim_margin 0.02
    variable ramp_window_v {0.4 1.0}
    variable slope_allowances {rails 0.01}

    # pull-down path
    variable bleed_min_a 2e-3
    variable bleed_vcore_v 1.14
    variable pulldown_sections 2
    variable switch_share 0.1
    variable bleed_margin 0.1

    # LDO
    variable crossover_min_hz 80e6
    variable crossover_margin 0.1
    variable down_headroom_v 0.1
    variable zero_ratio 5
    variable gate_pole_ratio 2
    variable pi_gm_s 0.25e-3
    variable buffer_gm_per_a 10
    variable ssf_bias_a 20e-6

    # comparator
    variable threshold_bias_a 5e-6
    variable thresholds_v {vth 0.012 down 0.015 delta 0.130}
    variable comparator_delay_s 1.5e-9
    variable sequencer_delay_s 0.5e-9
    variable offset_3sigma_v 0.005
    variable overshoot_v 0.002
    variable pair_overdrive_v 0.150
    variable pair_mismatch_share [expr {2.0 / 3}]
    variable comparator_stage_a 20e-6

    # hold-mode budget at ff_hot
    variable ptat_a 1e-6
    variable logic_gates 80
    variable logic_nfet_um 0.42
    variable logic_pfet_um 0.84

    # n-well filter of the switch arrays, and the gate drivers' last stages
    # in um (the VL pull-down is sized from its resistance)
    variable well_filter {ohm 20e3 farad 10e-12 drop_v 0.010 pole_hz 1e6}
    variable vl_pulldown_ohm 30
    variable driver_um {vl_pfet 20 vm_nfet 10 vm_pfet 10 vh_nfet 10 vh_pfet 10}

    # drawn areas of the switch arrays in um2, from signoff's figures in
    # doc/pswitch.md, and their finger width from layout/instances.tcl
    variable array_area_um2 {vl 8520 vm 1479 vh 879}
    variable array_finger_um 5.0

}

foreach part {spice common paper switches ramp pulldown loop comparator mirror hold energy area report} {
    source [file join $folder $part.tcl]
}

proc lavs::main {arguments} {
    variable root
    set jobs 4
    set output [file join $root doc analysis.md]
    set usage "usage: lavs.tcl ?-jobs count? ?-output file?"
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {-jobs -output} || ![llength $arguments]} {
            error $usage
        }
        set arguments [lassign $arguments value]
        set [string range $option 1 end] $value
    }

    set selector [file join $root signoff selector.limits.toml]
    set primitives [file join $root signoff primitives.limits.toml]
    set corners [limits::corners $selector]
    set rows {}
    foreach name {drop iq slope reverse phase_margin energy area leakage} {
        dict set rows $name [limits::row $selector $name]
    }
    foreach name {pswitch_ron mirror_ratio mirror_mismatch diffpair_mismatch} {
        dict set rows $name [limits::row $primitives $name]
    }
    variable main_names [dict get $rows slope corners]
    set folder [file join $root build analysis lavs]
    set table [file join $root layout instances.tcl]
    variable pair [read_pair $table]
    set mirror [pswitch::read_instance $table fr_mirror \
        {type ratio finger_um length_um cascode_finger_um cascode_length_um}]

    # device data and switch products
    set devices [simulate $folder [device_runs $corners] [device_names] $jobs]
    set products [pswitch::run_corners $corners [file join $folder switch] $jobs]
    set widths [pswitch::read_instances $table]
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set contact [pswitch::contact_product [pswitch::read_licon $tech]]

    # sizes, then the runs that check them
    set pulldown [pulldown_results $corners $devices]
    set bleeds [simulate $folder [pulldown_runs $corners $pulldown] {i_low i_high t_fall} $jobs]
    set pulldown [dict merge $pulldown [pulldown_bleed $pulldown $bleeds $rows]]
    set operating [simulate $folder [ldo_runs $corners $widths $pulldown] {v_gate v_core gm c_gate gds c_drain} $jobs]
    set ldo [ldo_design $corners $widths $devices $pulldown $operating]
    set loops [simulate $folder [loop_runs $corners $widths $pulldown $ldo] \
        {crossover_hz phase_margin_deg v_core v_gate} $jobs]
    set mirrors [simulate $folder [mirror_runs $corners $mirror] \
        {i_top i_match v_in v_m1 gds1 gm1 gds3 gm3 gmb3} $jobs]
    set ramp [ramp_results $corners $devices $rows]
    set ramps [simulate $folder [ramp_runs $corners $ramp] {ramp_s half_s} $jobs]
    dict set ramp transient [ramp_transients $ramp $ramps]
    set loop [loop_results $corners $devices $ldo $loops]

    set results [dict create \
        paper [paper_results] \
        switches [switch_results $corners $devices $products $widths $contact $rows] \
        ramp $ramp \
        pulldown $pulldown \
        loop $loop \
        comparator [comparator_results $corners $devices $products $widths $contact $ramp $rows] \
        mirror [mirror_results $corners $devices $mirror $mirrors $rows] \
        hold [hold_results $corners $devices $ramp $pulldown] \
        energy [energy_results $corners $devices $widths $pulldown $ldo $ramp [dict get $loop stage_a] $rows] \
        area [area_results $ramp $pulldown $ldo]]
    set misses [write_report $output $corners $rows $results]
    if {[llength $misses]} {
        error "binding rows missed:\n[join $misses \n]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lavs::main $::argv} message]} {
        puts stderr "lavs.tcl: $message"
        exit 1
    }
}
