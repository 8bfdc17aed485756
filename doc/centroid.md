# Common-centroid check

checks/centroid.py checks that the matched devices of a cell share one
centroid. It reads the cell's GDS with KLayout's Python module, extracts
devices and nets with LayoutToNetlist on the kit's layer stack from diffusion
to metal5, and names the nets from the cell's port labels. checks/centroid.toml
lists the matched sets of each cell, and each set lists its members by the
nets of their terminals. The centroid of a member is the area-weighted
centroid of its devices' gates, plates or emitters, and the distance of a set
is the largest distance between the centroids of two of its members.
`make centroid` runs the check on fr_diffpair, fr_mirror, fr_mimarray and
fr_pnp, and `make test` runs it as one step.

    python3 checks/centroid.py checks/centroid.toml build/layout/fr_diffpair.gds fr_diffpair

## Devices and members

| Device | Drawn as | Area | A member may name |
| --- | --- | --- | --- |
| mos | poly over diffusion, one device for each finger | gate | gate, drain (either diffusion), cascode |
| mim | capm over metal3 | top plate | top, bottom |
| pnp | diffusion under the pnp marker (82/44), in n-well | emitter | emitter, base |

A member takes every device whose terminals lie on all the nets that it
names. Dummies, whose gates or plates lie on the rail, fall in no member. The
drains of fr_mirror's mirror devices carry no port, so a member that names a
cascode takes the net that its drain reaches through the channel of a device
whose gate is on the cascode's net. The input unit is the one whose drain
reaches IN, and an output unit's reaches OUT.

## Limit

The limit of a set is half the shift that one device of the set's largest
member gives that member's centroid when it moves by the set's pitch. The
pitch is the least distance between the centres of two devices of the set,
so for members of n equal devices the limit is pitch / (2 n). One device
moved by one place on the grid therefore fails. A set fails when its
distance exceeds its limit, and the last line for a cell names its worst
set, the one with the largest distance relative to its own limit.

The check also fails on a member that finds no device, a device in two
members, a cell that the table or the GDS does not hold, and a missing or
unreadable GDS or table. Gates, plates and emitters must be Manhattan.

## Results

The figures are from `make centroid` at commit faf7c79, on layouts that the
generators draw as they did at c27b2a1. Each member's centroid is given in the
cell's own coordinates, and both members of every set lie on the same point.

| Cell | Set | Members (devices) | Centroid | Distance | Pitch | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| fr_diffpair | pair | A (6), B (6) | (0.000, 12.770) um | 0.000 um | 2.28 um | 0.190 um |
| fr_mirror | mirror | input (2), output (8) | (0.000, 4.400) um | 0.000 um | 8.28 um | 0.517 um |
| fr_mirror | cascode | input (2), output (8) | (0.000, 13.140) um | 0.000 um | 1.28 um | 0.080 um |
| fr_mimarray | sections | TOP1 (4), TOP2 (4) | (21.500, 10.500) um | 0.000 um | 11.0 um | 1.375 um |
| fr_pnp | pair | E1 (1), E8 (8) | (9.175, 9.175) um | 0.000 um | 6.54 um | 0.409 um |

## Planted faults

Two faults in tests/faults/ keep LVS clean and must fail this check. Each
was applied to a copy of the project, where `make centroid` failed on the
set below and the other cells passed, and `signoff extract
signoff/primitives.toml CELL` reported that netgen's circuits match
uniquely.

| Fault | Change | Member centroids | Distance | Limit |
| --- | --- | --- | --- | --- |
| diffpair_swap | the first A finger of the first row and the first B finger of the second row change places | A (0.000, 14.893) um, B (0.000, 10.647) um | 4.247 um | 0.190 um |
| mirror_input_end | the input unit is the first of the mirror row, not the middle one | input (-33.120, 4.400) um, output (8.280, 4.400) um | 41.400 um | 0.517 um |

The fault figures agree with the geometry. The two gate rows of fr_diffpair
lie at y = 6.40 and 19.14 um, 12.74 um apart, so trading one of six fingers
between the rows moves each device's centroid by 12.74 / 6 = 2.12 um, in
opposite senses, and the two centroids 4.25 um apart. The units of
fr_mirror's mirror row lie 8.28 um apart. The input unit (two fingers) moves
four places, 33.12 um, and the output unit that takes its place moves the
centroid of the eight output fingers by 33.12 x 2 / 8 = 8.28 um the other
way, 41.40 um in all.
