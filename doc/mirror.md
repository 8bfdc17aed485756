# fr_mirror

fr_mirror is a cascoded current mirror of ratio 1 to N of the low-voltage
kind. The gate of the mirror devices is the drain of the input cascode, so
both mirror devices sit at CAS less the cascode's VGS and their drain
voltages match whatever CAS is. The output can fall to a few hundred mV above
the rail before the output cascode leaves saturation.

The mirror devices lie in one row with the input unit in the middle, N/2
output units on each side and a shorted dummy at each end. A unit is two
fingers around its own drain, so neighbouring units share their sources. The
cascodes lie in a second row in three islands, the output cascodes of each
side and the input cascode between them. Every finger has its own poly head,
and metal1 drops from every contact column and poly head to metal2 buses
along the rows. Buses of one net are joined by metal3 straps at both ends,
and the rail's buses run out onto the guard ring.

The generator is layout/mirror.tcl on the row and bus procedures of
layout/fingers.tcl. Its parameters are the device type (nfet, with a p-tap
ring and VSS, or pfet, in one n-well with an n-tap ring and VDD), the ratio N
(even), the finger width and length of the mirror devices and of the
cascodes. The reference instance is in layout/instances.tcl.

## Ports

| Port | Layer | Function |
| --- | --- | --- |
| IN | metal2 | input current, the mirror gates and the input cascode's drain |
| OUT | metal2 | output current, N times the input |
| CAS | metal2 | cascode gate bias |
| VSS (nfet) or VDD (pfet) | metal1 | guard ring, sources, body, dummies |

CAS must come from a bias that tracks the devices. The bias block makes it,
as the bench does, from a diode of the cascode's size on an nfet_01v8 of
1 um by 4 um in its linear region, both fed with the input current.

## Reference instance

| Item | Value |
| --- | --- |
| type and ratio | nfet_01v8, 1 to 4, 5 uA in and 20 uA out |
| mirror unit | 2 fingers of 3 um by 8 um |
| cascode unit | 2 fingers of 5 um by 1 um |
| drawn area | 2397 um2 (109.9 um by 21.8 um), signoff's figure in the run named below |

The ratio is the plan's. The analysis did not size the mirror before this
cell, so the currents are those of doc/analysis.md (5 uA, the thresholds'
current, into 20 uA, an input device's or M_SSF's current), and the sizes
come from the mirror_mismatch row, as set out in doc/analysis.md, section
Bias mirror.

A pfet instance (the same sizes) was drawn once outside the project, and
Magic's full DRC rules found no error in its GDS. Its extraction gave 22
pfet_01v8 devices. It is not in signoff/primitives.toml, so neither LVS nor
the kit's KLayout deck has judged it.

## Output current error

The bench tb_mirror (xschem/tb_mirror.sch) feeds IN with an ideal 5 uA,
makes CAS as above, and sweeps OUT from 0.45 V to VDDC. It prints
ratio_err_pct, the error of the output current against four times the
input, of largest magnitude over the range, with its sign.

The range covers the loads that the 20 uA output feeds in the bias, such as
a pfet diode about 0.7 V below VDDC. It does not cover the comparator's tail
at the lowest common mode of 1.14 V. With the two devices of fr_diffpair at
40 uA, the tail sits at 0.36 V at ss_cold, 0.40 V at tt and 0.43 V at ss_hot
(ngspice on kit devices of the pair's size, outside the project). A deck of
kit devices of this mirror's sizes, also outside the project, gives -0.06 %
at 0.36 V at ss_cold, -0.18 % at tt and -0.92 % at ss_hot. A tail fed by
this mirror therefore needs a row over its own range, which the comparator's
bench must give.

The figures below are from `signoff run signoff/primitives.toml` in
`bash .ci/run` on a clean clone of commit 04677f2, on the extracted layout
(parasitics rc).

| Corner | ratio_err_pct |
| --- | --- |
| tt | 0.100 % |
| ss_hot | -0.122 % |
| ff_cold | 0.144 % |
| ss_cold | 0.103 % |
| ff_hot | 0.091 % |
| ss_rclow | -0.122 % |
| ff_rchigh | 0.144 % |
| limit, mirror_ratio | -1 to 1 % |

With mismatch at tt (40 samples), the mirror_mismatch row reads -1.400 to
1.559 %, a mean of 0.080 % and a three-sigma of 1.48 %, against -3 to 3 %.

## Second calculation of the error at one point

At tt the extracted mirror carries 0.047 % more than four times its input
with OUT at the input's own voltage, and 0.100 % more with OUT at VDDC, so
the output's rise from V_IN (0.774 V) to VDDC adds 0.053 % (ngspice on
build/extracted/fr_mirror.spice with the bench's bias, outside sign-off).
The schematic reads 0.000 % there (the same deck on
build/xschem/fr_mirror.spice). The 0.047 % is read, from
the layout and not from a separate run, as the VSS bus: the input unit sits
in the middle of the row, farthest from the ring, so its source sits above
those of the output units, and 60 uV times a gm/I of 8 per volt would give
it.

The hand calculation of the rise takes one unit's output resistance from
its small-signal values at the matching point, R = 1/gds3 + 1/gds1 +
(gm3 + gmb3) / (gds3 gds1), with gds1 = 0.490 uS, gds3 = 0.727 uS, gm3 =
98.4 uS and gmb3 = 19.7 uS at tt (analysis/lavs/mirror.sp as run by
analysis/lavs.tcl, on kit devices of the cell's sizes), so R = 335 Mohm,
83.8 Mohm for the four output units. (1.8 V - 0.774 V) / 83.8 Mohm is
12.2 nA, or 0.061 % of 20 uA, against the simulated 0.053 %. The hand figure is high
because the cascode's conductance falls as its drain rises. doc/analysis.md
(section Bias mirror) repeats this at the three main corners from its own
runs on the schematic devices: the hand calculation gives 0.061, 0.052 and
0.085 % at tt, ss_hot and ff_cold, and the simulation 0.052, 0.037 and
0.085 %.

## Second calculation of the spread

With the kit's coefficient of 3.356 mV um, the input unit (48 um2) spreads
by 0.484 mV at one sigma and the four output units by 0.242 mV. Their
difference, 0.541 mV, times the mirror devices' gm/I of 8.0 per volt gives
0.434 % at one sigma and 1.30 % at three. The sign-off run's 40 samples read
0.493 % at one sigma. The kit's geometry terms for a finger of 3 um by 8 um
raise the coefficient by 4.8 %, to 0.455 %, and the cascodes and the bench's
CAS devices carry mismatch of their own, which the hand figure leaves out.
