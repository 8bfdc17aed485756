# fr_diffpair

fr_diffpair is the comparator's nfet_01v8 input pair, drawn in common
centroid. Each device is split into fingers that lie in two or more rows.
Every row holds half of both devices as repeated groups of A B B A A B
fingers (A the device on INP, B the device on INN) with a dummy at each end,
and every second row is the first one reversed, so both devices share one
centroid in x and in y. Neighbouring A and B fingers share a tail diffusion,
and the two fingers of one device that meet share a drain. The dummies take
the drain diffusion at the row ends, with their gates and outer diffusion on
VSS, so that every finger sees the same neighbours.

Each finger has its own poly head and contact above or below the row, and
metal1 drops from every contact column and poly head to metal2 buses that
run along the rows. The tail bus lies next to the diffusion in every row, and
the two drain buses follow in swapped order in the reversed rows. Buses of
one net are joined by metal3 straps at both ends of the cell, placed in
mirror image, and the VSS buses run out onto the p-tap guard ring.

The generator is layout/diffpair.tcl on the row and bus procedures of
layout/fingers.tcl. Its parameters are fingers per device (a multiple of
three), finger width, length and rows (even). The reference instance is in
layout/instances.tcl.

## Ports

| Port | Layer | Function |
| --- | --- | --- |
| INP | metal2 | gate of device A |
| INN | metal2 | gate of device B |
| OUTP | metal2 | drain of device A |
| OUTN | metal2 | drain of device B |
| TAIL | metal2 | common source |
| VSS | metal1 | p-tap guard ring, body, dummies |

The schematic, xschem/fr_diffpair.sch, holds the two devices and the four
edge dummies as two devices of two fingers, one on each drain.

## Reference instance

| Item | Value |
| --- | --- |
| device | nfet_01v8, 6 fingers of 5 um by 2 um (30 um by 2 um) |
| rows | 2, of 8 fingers each with the dummies |
| drawn area | 912 um2 (32.8 um by 27.8 um), signoff's figure in the run named below |
| bias in the comparator | 20 uA a device, 40 uA tail |

The size comes from the diffpair_mismatch row, as set out in
doc/analysis.md, section Comparator: the kit's threshold coefficient of
3.36 mV um gives a three-sigma difference of 1.84 mV for two devices of
60 um2, two thirds of the row's 3 mV. The fingers come in threes so that the
planted fault comparator_input_wide can widen a device by a third.

## Offset

The bench tb_diffpair (xschem/tb_diffpair.sch) feeds the pair from an ideal
40 uA tail and holds both drains at VDDC less 0.3 V, the level of the folding
nodes of the comparator's folded cascode. It sweeps the differential input
from -30 mV to +30 mV at the common mode vcm and prints offset_mv, the input
INP - INN at which the two drain currents are equal. With device A made
5 % wider in a copy of the schematic, the bench read -3.70 mV at tt and vcm
1.14 V (ngspice on the netlists of that copy and of tb_diffpair, outside
the project), so a negative figure means that A is the stronger device.

The figures below are from `signoff run signoff/primitives.toml` in
`bash .ci/run` on a clean clone of commit 04677f2, on the extracted layout
(parasitics rc).

| Row | Condition | Worst | Limit |
| --- | --- | --- | --- |
| diffpair_offset | 7 corners, vcm 1.14 and 1.575 V | -7.4e-6 mV (ff_hot, vcm 1.575 V) | -0.3 to 0.3 mV |
| diffpair_mismatch | tt, 40 samples, vcm 1.14 V | -2.067 to 1.768 mV | -3 to 3 mV |
| diffpair_mismatch | tt, 40 samples, vcm 1.575 V | -2.072 to 1.773 mV | -3 to 3 mV |

The mismatch rows give mean and three sigma of the 40 samples: a mean of
-0.149 mV and a three-sigma of 1.92 mV, 0.639 mV at one sigma, at both
common modes. The systematic offset is below a hundredth of a microvolt at every corner,
because the layout is symmetric.

## Second calculation of the spread

Pelgrom's law with the kit's coefficient, sw_mm_vth0 of nfet_01v8 in the
combined model library (3.356 mV um at one sigma for one device), gives for
two devices of 60 um2 a one-sigma difference of sqrt(2) 3.356 / sqrt(60) =
0.613 mV. The extracted netlist holds each finger as its own device of 5 um
by 2 um, and the kit scales each finger's coefficient by its geometry terms
(1.024 for L 2 um, 1.014 for W 5 um, 1.005 for the area), 1.043 in all, which
gives 0.639 mV. The sign-off run reads 0.639 mV from its 40 samples. A sample
of 40 has a relative spread of about 11 % in its sigma, so the agreement to
three figures is partly chance. Five sets of 40 samples of two kit devices of
30 um by 2 um in six fingers (seeds 1 to 200, tt, vcm 1.14 V, a deck run
outside the project) gave sample sigmas from 0.576 to 0.748 mV, 0.647 mV on
average.

## Not covered

The bench holds the drains at fixed voltages, so the offset of the folding
branches and of the second stage is not part of these rows. It is judged by
the comparator's own offset row.
