# MIM sites of an array of units with a dummy ring, close to square
proc lavs::mim_sites {units} {
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    return [expr {($columns + 2) * ($rows + 2)}]
}

proc lavs::area_results {ramp pulldown ldo} {
    variable array_area_um2
    variable cramp_units
    variable mim_side_um
    variable pulldown_sections
    variable resistor_width_um
    variable well_filter
    set unit [dict get $ramp unit]
    set site [expr {($mim_side_um + 1.0) ** 2}]
    set cramp_sites [expr {($cramp_units / 2 + 2) * (2 + 2)}]
    set filter_units [expr {int(ceil([dict get $well_filter farad] / $unit))}]
    set stage_f 0
    dict for {array design} [dict get $ldo designs] {
        set stage_f [expr {$stage_f + [lindex [stage_values $design] 1]}]
    }
    set stage_units [expr {int(ceil($stage_f / $unit))}]
    set pd [expr {$pulldown_sections * ($resistor_width_um + 1.5) * ([dict get $pulldown length] + 2.0)}]
    set edge 155.0

    # drawn or counted items, then allowances for the blocks not drawn yet
    set items [dict create \
        arrays [expr {[dict get $array_area_um2 vl] + [dict get $array_area_um2 vm] + [dict get $array_area_um2 vh]}] \
        spacing [expr {20 * $edge}] \
        cramp [expr {$cramp_sites * $site}] \
        filter [expr {[mim_sites $filter_units] * $site}] \
        stage [expr {[mim_sites $stage_units] * $site}] \
        resistor $pd]
    set allowances {comparator 1200 ldo 1500 bias 1700 dac 600 drivers 600 sequencer 950}
    set total 0
    set blocks 0
    dict for {item area} [dict merge $items $allowances] {
        set total [expr {$total + $area}]
        if {[dict exists $allowances $item]} {
            set blocks [expr {$blocks + $area}]
        }
    }

    return [dict create items $items allowances $allowances total $total blocks $blocks \
        routed [expr {$total * 1.2}] without_blocks [expr {($total - $blocks) * 1.2}] \
        edge $edge site $site filter_units $filter_units stage_f $stage_f stage_units $stage_units]
}
