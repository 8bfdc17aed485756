# The kit pairs its passive corners with typical transistors only, so the
# process section is read and its passive files are swapped, as signoff does.
proc lavs::models {process res cap} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [pswitch::read_text $library]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib\\s+(\\S+)\\s*$" $line -> name] && $name eq $process} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .endl* $line]} {
            break
        }
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend lines ".include [file join [file dirname $library] $path]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$inside || ![llength $lines]} {
        error "$library: no section $process"
    }
    set text [join $lines \n]
    if {$res ne "typical"} {
        if {[string first res_nom $text] < 0} {
            error "$library: section $process names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    return $text
}

proc lavs::header {corner parameters} {
    set lines [list [models [dict get $corner process] [dict get $corner res] [dict get $corner cap]]]
    lappend lines ".temp [dict get $corner temp]"
    set values [list vdd [dict get $corner vdd] vl [dict get $corner vl] vm [dict get $corner vm]]
    foreach {name value} [concat $values $parameters] {
        lappend lines ".param $name=$value"
    }
    return "[join $lines \n]\n"
}

# Each run is {name corner deck parameters}; the result holds the printed
# figures of each run by name.
proc lavs::simulate {folder runs names jobs} {
    variable decks
    set directories {}
    foreach run $runs {
        lassign $run name corner deck parameters
        set directory [file normalize [file join $folder $name]]
        file delete -force $directory
        file mkdir $directory
        pswitch::write_file [file join $directory header.spice] [header $corner $parameters]
        file copy [file join $decks $deck] [file join $directory deck.spice]
        dict set directories $name $directory
    }
    set logs [pswitch::run_decks $directories $jobs]
    set results {}
    dict for {name log} $logs {
        dict set results $name [pswitch::read_log $log $names]
    }
    return $results
}

# device runs

proc lavs::device_names {} {
    return {i_a15 i_a15s i_b18 i_b18s i_c15 i_c15s i_off15 i_off18 i_noff15 i_noff50
        i_poff15 i_poff25 i_poff50 i_non i_res i_res_short i_well_off i_well_on v_be1 v_be8
        v_pair v_pair_wide v_pair_step v_slope c_mim c_core q_gate15 q_gate18}
}

proc lavs::device_parameters {} {
    variable device_width_um
    variable resistor_length_um
    variable mim_side_um
    variable pair
    set corner {name nominal process tt vdd 1.8 vl 1.2 vm 1.5}
    lassign [pswitch::bias $corner vl split] vl_split vh_split
    return [list drop [pswitch::format_volts [pswitch::drop vl]] vl_split $vl_split vh_split $vh_split \
        width $device_width_um res_length $resistor_length_um mim_side $mim_side_um \
        pair_current [dict get $pair current] pair_finger [dict get $pair finger_um] \
        pair_length [dict get $pair length_um] pair_fingers [dict get $pair fingers]]
}

# the same process and passives at 27 C with nominal rails, where the trim is chosen
proc lavs::trim_corner {corner} {
    variable nominal
    return [dict merge $corner [list name [dict get $corner name]_trim temp 27 \
        vdd [dict get $nominal vh] vl [dict get $nominal vl] vm [dict get $nominal vm]]]
}

# each corner, the same at 27 C with nominal rails, and tt at the ends of the range
proc lavs::device_runs {corners} {
    set runs {}
    set parameters [device_parameters]
    foreach corner $corners {
        lappend runs [list [dict get $corner name] $corner devices.sp $parameters]
        lappend runs [list [dict get $corner name]_trim [trim_corner $corner] devices.sp $parameters]
    }
    set tt [find_corner $corners tt]
    lappend runs [list tt_cold [dict merge $tt {name tt_cold temp -40}] devices.sp $parameters]
    lappend runs [list tt_hot [dict merge $tt {name tt_hot temp 125}] devices.sp $parameters]
    return $runs
}
