# fallback-rails

fallback-rails is a library of SKY130 layout primitives drawn by Magic Tcl
generators, and fr_selector, a capless LDO-assisted selector that moves one
digital island (VCORE, 10 mA, 100 pF) between rails of 1.2, 1.5 and 1.8 V
while the island keeps running. The locked specification is in
signoff/*.limits.toml, and doc/ holds the datasheets of the finished cells and
the design review table.

## Commands

    make          # every layout, netlist, view and report into build/
    make test     # the project's tests, then signoff on every configuration

Both commands do all set-up on a fresh machine of the project's kind.
`make test` prints the open items of signoff/pending and ends with a line
`N passed, N failed`. CI runs `bash .ci/run`, which installs what is missing
and calls `make test`.

## Tools

| Tool | Use |
| --- | --- |
| Magic 8.3 | layout generators (batch mode), extraction |
| xschem 3.4 | schematics, symbols and testbenches, netlisted to SPICE |
| ngspice 45 | sizing runs and benches |
| KLayout 0.30 Python module | the guard-ring check (checks/ring_check.py), the port-label check (checks/ports.py) and the common-centroid check (checks/centroid.py) |
| markdown-it-py | the port-label check reads its table from the datasheet |
| python3 3.11 and tcllib | the limits files, read with tomllib and handed to Tcl as JSON (analysis/limits.tcl) |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| sky130A | process kit under PDK_ROOT (default /opt/pdk) |

signoff judges what the project builds and builds nothing itself. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in signoff/pending with its reason, and
no release is cut while that list holds a row.

## Layout

| Folder | Contents |
| --- | --- |
| analysis/ | sizing scripts (Tcl), their ngspice decks and the reports they write |
| layout/ | Magic Tcl generators, one file a primitive, and the table of reference instances |
| xschem/ | schematics, symbols and testbenches, with the project's xschemrc |
| signoff/ | sign-off configurations, copies of the locked files, and the open items |
| tests/ | the project's tests; cases/ holds own inputs, faults/ the planted faults |
| doc/ | design notes, the hand analysis, the design review table and reports |

## Primitives

| Cell | Drawn by | Contents |
| --- | --- | --- |
| fr_pswitch_vl, fr_pswitch_vm, fr_pswitch_vh | layout/pswitch.tcl | segmented pfet_01v8 switch from a rail to VCORE, with gate bus, metal3 and metal4 straps, a per-segment n-tap strip and a p-tap guard ring |
| fr_diffpair | layout/diffpair.tcl | nfet_01v8 input pair in common centroid over two rows, with edge dummies and a p-tap guard ring |
| fr_mirror | layout/mirror.tcl | cascoded 1 to N current mirror of the low-voltage kind, nfet or pfet, units interdigitated with dummies, in a guard ring |
| fr_mimarray | layout/mimarray.tcl | cap_mim_m3_1 unit array in sections on a common centroid, with a ring of dummy units and a shared bottom plate |
| fr_rladder, fr_rladder_pd | layout/rladder.tcl | res_high_po ladder of equal segments with a port at every tap, a dummy bar at each end and a p-tap guard ring |
| fr_pnp | layout/pnp.tcl | pnp_05v5 devices, one and N emitters on a common centroid, each in its own base well, in a p-tap collector ring |
| fr_ring_ptap, fr_ring_nwell | layout/ring.tcl | p-tap and n-tap guard rings of any size, the ring that every generator draws as its own cell |

The arrays are sized by analysis/switch.tcl, whose report is
analysis/switch.txt; doc/pswitch.md gives their extracted on-resistance.
fr_diffpair and fr_mirror share the finger rows, buses and straps of
layout/fingers.tcl, are sized in doc/analysis.md, and have their extracted
figures in doc/diffpair.md and doc/mirror.md. doc/mimarray.md, doc/rladder.md,
doc/pnp.md and doc/ring.md give the passive cells, the bipolar pair and the
rings. checks/ring_check.py, a KLayout Python script that `make ring` runs on
the ring of every built layout, fails where a ring's tap, implant or contact
row does not close into one loop, or where its implant or n-well is not that
of its kind. checks/centroid.py, which `make centroid` runs on fr_diffpair,
fr_mirror, fr_mimarray and fr_pnp, fails where the centroids of a matched
set's gates, plates or emitters lie further apart than half the shift of one
device moved by one pitch (doc/centroid.md).

## Hand analysis

analysis/lavs.tcl sizes the selector's blocks from the locked limits and its
own ngspice runs of kit devices (analysis/lavs/*.sp), and writes
doc/analysis.md, which `make` regenerates and `make test` compares with the
committed copy. It recomputes the reference design's transition energy and
pull-down resistor, chooses the VL switch option, and sizes the ramp and its
trim, the pull-down path, the LDO loop, the comparator's input pair and
thresholds, the bias mirror, the hold current, the energy per move and the
area. It reads the pair's and the mirror's sizes from layout/instances.tcl,
so the drawn instance is the one analysed. doc/design_review.rst records each
finding of the plan's design reviews with its fix and the check that covers
it.
