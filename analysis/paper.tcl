proc lavs::paper_energy {power_w time_s} {
    return [expr {$power_w * $time_s}]
}

# Constant current: the pull-down must still sink C dV/dt at the lowest
# voltage. Time constant: an RC discharge from high to low in the given time.
proc lavs::pulldown_constant_current {load_f high_v low_v time_s} {
    if {$high_v <= $low_v || $low_v <= 0} {
        error "the discharge must fall to a positive lower voltage"
    }
    set current [expr {$load_f * ($high_v - $low_v) / $time_s}]
    return [expr {$low_v / $current}]
}

proc lavs::pulldown_time_constant {load_f high_v low_v time_s} {
    if {$high_v <= $low_v || $low_v <= 0} {
        error "the discharge must fall to a positive lower voltage"
    }
    return [expr {$time_s / ($load_f * log($high_v / $low_v))}]
}

proc lavs::paper_results {} {
    variable paper
    dict with paper {}
    set energy [paper_energy $power_w $transition_s]
    set constant [pulldown_constant_current $load_f $high_v $low_v $discharge_s]
    set timed [pulldown_time_constant $load_f $high_v $low_v $discharge_s]
    set one_tau [expr {$discharge_s / $load_f}]
    set current [expr {$load_f * ($high_v - $low_v) / $discharge_s}]
    return [dict merge $paper [dict create energy_j $energy constant_ohm $constant timed_ohm $timed \
        tau_ohm $one_tau current_a $current]]
}
