# reference instances of the primitive generators
# widths follow analysis/switch.txt; each array meets its rail at its worst corner and split-rail state

set instance(fr_pswitch_vl) {segments 16 fingers 160 finger_um 5.0 length_um 0.15}
set instance(fr_pswitch_vm) {segments 4 fingers 84 finger_um 5.0 length_um 0.15}
set instance(fr_pswitch_vh) {segments 4 fingers 44 finger_um 5.0 length_um 0.15}

# the comparator's input pair, sized for the diffpair_mismatch row (doc/analysis.md)
set instance(fr_diffpair) {fingers 6 finger_um 5.0 length_um 2.0 rows 2}

# the bias mirror, 5 uA in and 20 uA out
set instance(fr_mirror) {type nfet ratio 4 finger_um 3.0 length_um 8.0 cascode_finger_um 5.0 cascode_length_um 1.0}
