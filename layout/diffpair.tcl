# fr_diffpair: nfet_01v8 input pair in common centroid
#
# Each row holds half of both devices in the order A B B A A B between two
# dummies, and every second row is the first reversed, so that both devices
# share one centroid in x and in y. Neighbouring A and B fingers share the
# tail, and pairs of fingers of one device share a drain. The dummies take
# the end drains and tie their gates and outer diffusion to VSS.

source [file join [file dirname [info script]] fingers.tcl]

namespace eval diffpair {}

# the nets of one row, from left to right
proc diffpair::row_nets {} {
    return {VSS VSS OUTP INP TAIL INN OUTN INN TAIL INP OUTP INP TAIL INN OUTN VSS VSS}
}

proc diffpair::draw {name fingers finger_um length_um rows} {
    if {$fingers < 3 || $fingers % 3} {
        error "$name needs a multiple of three fingers a device, not $fingers"
    }
    if {$rows < 2 || $rows % 2} {
        error "$name needs an even number of rows, not $rows"
    }
    set per_row [expr {2 * $fingers / $rows}]
    if {$per_row % 6 || 2 * $fingers % $rows} {
        error "$name can't share $fingers fingers a device over $rows rows in groups of three"
    }

    # a row repeats the A B B A A B group, every second one reversed so that
    # neighbouring groups share a drain, with a dummy at each end
    set group [lrange [row_nets] 2 end-2]
    set island [list VSS VSS]
    for {set repeat 0} {$repeat < $per_row / 6} {incr repeat} {
        if {$repeat > 0} {
            set island [lrange $island 0 end-1]
        }
        lappend island {*}[expr {$repeat % 2 ? [lreverse $group] : $group}]
    }
    lappend island VSS VSS

    set spec {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            lappend spec [dict create islands [list $island] finger_um $finger_um length_um $length_um \
                facing up gate_buses {INP INN VSS} region_buses {TAIL OUTP OUTN VSS}]
        } else {
            lappend spec [dict create islands [list [lreverse $island]] finger_um $finger_um length_um $length_um \
                facing down gate_buses {INN INP VSS} region_buses {TAIL OUTN OUTP VSS}]
        }
    }
    return [fingers::cell $name $spec nfet VSS {INP INN OUTP OUTN TAIL VSS}]
}
