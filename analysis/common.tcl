# A row's verdict on a value: pass or miss, and the margin to the nearer
# limit in the row's unit, positive inside.
proc lavs::judge {value row} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "row [dict get $row name] has no limit"
    }
    set margin [tcl::mathfunc::min {*}$margins]
    return [list [expr {$margin >= 0 ? "pass" : "miss"}] $margin]
}

# the record with the largest (max) or smallest (min) value of key
proc lavs::worst {records key sense} {
    if {![llength $records]} {
        error "no records to choose from"
    }
    if {$sense ni {max min}} {
        error "sense must be max or min, not $sense"
    }
    set result [lindex $records 0]
    foreach record [lrange $records 1 end] {
        set value [dict get $record $key]
        set best [dict get $result $key]
        if {($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set result $record
        }
    }
    return $result
}

# corners

proc lavs::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# the main corners are those of the transient rows
proc lavs::is_main {name} {
    variable main_names
    return [expr {$name in $main_names}]
}

proc lavs::rail_volts {corner rail} {
    return [dict get $corner [expr {$rail eq "vh" ? "vdd" : $rail}]]
}

proc lavs::thermal_volts {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

# the record of a corner in a list of records that begin with their corner
proc lavs::corner_record {records name} {
    return [lsearch -inline -index 1 $records $name]
}
