proc lavs::hold_results {corners devices ramp pulldown} {
    variable ptat_a
    variable logic_gates
    variable logic_nfet_um
    variable logic_pfet_um
    variable device_width_um
    variable vl_pulldown_ohm
    variable driver_um
    set hot [dict get $devices ff_hot]
    set typical [dict get $devices tt_trim]
    set corner [find_corner $corners ff_hot]
    set beta [dict get $ramp beta]

    # the PTAT resistor gives 1 uA at tt and 27 C
    set resistance [expr {[thermal_volts 27] * log(8) / $ptat_a}]
    set scale [expr {[dict get $hot i_res] / [dict get $typical i_res]}]
    set ptat [expr {[thermal_volts [dict get $corner temp]] * log(8) / $resistance * $scale}]
    set vbe [expr {$beta * [dict get $hot v_be1] / $resistance * $scale}]
    set per_um [lmap key {i_noff15 i_noff50 i_poff15 i_poff25 i_poff50} {
        expr {[dict get $hot $key] / $device_width_um}
    }]
    lassign $per_um n15 n50 p15 p25 p50

    # the VL pull-down meets its resistance at its slowest corner; each
    # driver chain tapers by four, so its off devices add up to four thirds
    # of its last stage
    set slowest [worst [lmap corner $corners {
        dict create corner [dict get $corner name] value [switch_ohm_um [dict get $devices [dict get $corner name]]]
    }] value max]
    set pulldown_um [expr {ceil([dict get $slowest value] / $vl_pulldown_ohm)}]
    set nfet_um [expr {$pulldown_um + [dict get $driver_um vm_nfet] + [dict get $driver_um vh_nfet]}]
    set pfet_um [expr {[dict get $driver_um vl_pfet] + [dict get $driver_um vm_pfet] + [dict get $driver_um vh_pfet]}]
    set drivers [expr {4.0 / 3 * ($nfet_um * $n15 + $pfet_um * $p50)}]

    # ground current at ff_hot; the first four are the bias
    set items [dict create \
        core [expr {2 * $ptat}] \
        vbe $vbe \
        ready $ptat \
        startup 0.2e-6 \
        reset 1e-6 \
        drivers $drivers \
        sequencer [expr {$logic_gates * ($logic_nfet_um * $n15 + $logic_pfet_um * $p25)}] \
        switch [expr {[dict get $pulldown width] * $n15}] \
        off 0.5e-6]
    set total 0
    set bias 0
    dict for {item current} $items {
        set total [expr {$total + $current}]
        if {$item in {core vbe ready startup}} {
            set bias [expr {$bias + $current}]
        }
    }

    return [dict create items $items total $total bias $bias resistance $resistance slowest $slowest \
        pulldown_um $pulldown_um nfet_counted [expr {4.0 / 3 * $nfet_um}] pfet_counted [expr {4.0 / 3 * $pfet_um}] \
        p15 $p15 p25 $p25 p50 $p50 sequencer_short [expr {$logic_gates * $logic_pfet_um * $p15}] \
        driver_short [expr {100 * $p15}] switch_um [dict get $pulldown width]]
}
