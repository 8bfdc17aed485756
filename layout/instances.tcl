# reference instances of the primitive generators
# widths follow analysis/switch.txt; each array meets its rail at its worst corner and split-rail state

set instance(fr_pswitch_vl) {segments 16 fingers 160 finger_um 5.0 length_um 0.15}
set instance(fr_pswitch_vm) {segments 4 fingers 84 finger_um 5.0 length_um 0.15}
set instance(fr_pswitch_vh) {segments 4 fingers 44 finger_um 5.0 length_um 0.15}
