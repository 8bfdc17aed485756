# drawing helpers shared by the primitive generators
# coordinates are in microns and snap to the 5 nm manufacturing grid

namespace eval draw {}

proc draw::grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# a label on metal that is also a port of the cell, numbered in port order
proc draw::pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

proc draw::place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

proc draw::start {cell} {
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}
