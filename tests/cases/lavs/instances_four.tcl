set instance(fr_diffpair) {fingers 4 finger_um 5.0 length_um 2.0 rows 2}
set instance(fr_mirror) {type pfet ratio 6 finger_um 3.0 length_um 8.0 cascode_finger_um 5.0 cascode_length_um 1.0}
