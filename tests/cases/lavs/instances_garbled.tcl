set instance(fr_diffpair) {fingers six finger_um 5.0 length_um 2.0 rows 2}
set instance(fr_mirror) {type nfet ratio 4 finger_um 3.0 length_um 8.0 cascode_finger_um 5.0}
set instance(fr_pswitch_vl) {segments 16 fingers}
