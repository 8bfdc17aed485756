# fr_mirror: cascoded 1 to N current mirror of the low-voltage kind
#
# The mirror devices lie in one row, the input unit in the middle with N/2
# output units on each side and a shorted dummy at each end. Each unit is
# two fingers around its own drain, so that units share their sources. The
# cascodes lie in a second row in three islands (outputs, input, outputs).
# The input is the gate of the mirror devices and the drain of the input
# cascode, and CAS biases both cascodes.

source [file join [file dirname [info script]] fingers.tcl]

namespace eval mirror {}

proc mirror::draw {name type ratio finger_um length_um cascode_finger_um cascode_length_um} {
    if {$ratio < 2 || $ratio % 2} {
        error "$name needs an even ratio, not $ratio"
    }
    set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    fingers::layers $type

    set half [expr {$ratio / 2}]
    set mirror [list $rail $rail $rail]
    for {set unit 0} {$unit <= $ratio} {incr unit} {
        set drain [expr {$unit == $half ? "M1" : "M2"}]
        lappend mirror IN $drain IN $rail
    }
    lappend mirror $rail $rail

    set outputs [list M2]
    for {set unit 0} {$unit < $half} {incr unit} {
        lappend outputs CAS OUT CAS M2
    }
    set input {M1 CAS IN CAS M1}

    set rows [list \
        [dict create islands [list $mirror] finger_um $finger_um length_um $length_um \
            facing up gate_buses [list IN $rail] region_buses [list $rail M2 M1]] \
        [dict create islands [list $outputs $input $outputs] finger_um $cascode_finger_um \
            length_um $cascode_length_um facing down gate_buses {CAS} region_buses {M2 M1 OUT IN}]]
    return [fingers::cell $name $rows $type $rail [list IN OUT CAS $rail]]
}
