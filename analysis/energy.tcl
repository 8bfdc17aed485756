proc lavs::energy_results {corners devices widths pulldown ldo ramp stage_a rows} {
    variable device_width_um
    variable ssf_bias_a
    variable buffer_gm_per_a
    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![is_main $name]} {
            continue
        }
        set vddc [dict get $corner vdd]
        set ohm [path_ohm $pulldown $name]
        set record [corner_record [dict get $ramp records] $name]
        set slope [expr {[dict get $record slope] * 1e-9}]
        set charge_per_um [expr {[dict get $devices $name q_gate15] / $device_width_um}]
        foreach {from to} {vl vm vm vh vl vh vm vl vh vm vh vl} {
            set start [rail_volts $corner $from]
            set end [rail_volts $corner $to]
            set ramp_s [expr {abs($end - $start) * $slope}]
            set up [expr {$end > $start}]
            set held [expr {$up ? 100e-9 + 500e-9 : 200e-9}]
            set after [expr {$up ? 120e-9 : 20e-9}]
            set duration [expr {$held + $ramp_s + $after}]
            set squares [expr {($start * $start + $start * $end + $end * $end) / 3.0}]
            set bleed [expr {($start * $start * $held + $squares * $ramp_s + $end * $end * $after) / $ohm}]
            set pass [expr {$up ? $to : $from}]
            set buffer [expr {1 / ([dict get $ldo designs $pass buffer] * $buffer_gm_per_a)}]
            set control [expr {($ssf_bias_a + $stage_a + [comparator_current] + $buffer + [dict get $record current])
                * $vddc * $duration}]
            set gate [expr {$charge_per_um * [dict get $widths $from] * 1000 * $vddc}]
            set total [expr {$bleed + $control + $gate}]
            lappend records [dict create from $from to $to corner $name duration $duration \
                bleed $bleed control $control gate $gate total $total]
        }
    }
    set largest [worst $records total max]
    return [dict create records $records largest $largest \
        times [expr {[dict get $largest total] / ([dict get $rows energy max] * 1e-12)}]]
}
