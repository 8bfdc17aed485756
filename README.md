# fallback-rails

fallback-rails is a library of SKY130 layout primitives drawn by Magic Tcl
generators, and fr_selector, a capless LDO-assisted selector that moves one
digital island (VCORE, 10 mA, 100 pF) between rails of 1.2, 1.5 and 1.8 V
while the island keeps running. The locked specification is in
signoff/*.limits.toml, and doc/ holds the datasheets of the finished cells and
the design review table.

fr_selector connects VCORE to VL, VM or VH through a pfet switch array for
each rail. On a move the target rail's array is driven as the pass device of
an LDO whose target follows a controlled ramp, so VCORE moves at a bounded
slope and no current flows back into the rail being left. doc/selector.md
gives its ports and which of its parts are built. The switch arrays are drawn
and the LDO driver (doc/ldo.md) is a schematic, while the comparator, ramp
generator, bias and sequencer are not drawn yet.

## Commands

    make          # every layout, netlist, view and report into build/
    make test     # the project's tests, then signoff on signoff/primitives.toml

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

## Sign-off and results

| Configuration | Contents | Run by |
| --- | --- | --- |
| signoff/primitives.toml | the primitives: DRC, LVS, extraction and their benches over corners | `make test` and CI |
| signoff/selector.toml | fr_ldo on its schematic with the arrays' extraction, the loop and hand-over benches | `signoff sim`, not in CI yet |

`signoff run signoff/primitives.toml` writes build/signoff/primitives/, which
holds report.json (the verdict, every figure and every check with its items)
and spec/table.md (one line a row, with its limit, worst value and corner).
Each run empties that folder first.

One bench at one corner, while designing:

    make
    signoff sim signoff/selector.toml loop --corner tt
    signoff sim signoff/primitives.toml mirror --corner ss_hot
    signoff sim signoff/selector.toml handover --corner tt --at iload=0.01

`signoff sim` prints every figure the bench prints and leaves
build/signoff/CONFIG.sim.BENCH/spec/table.md, values.csv and, under
spec/BENCH/, each run's deck (run.sp) and log (run.log). `--at` sets a bench
parameter to one or more values, and `--corner` takes a list such as
`tt,ss_hot,ff_cold`. The bench names are the [[bench]] entries of each
configuration.

## Looking at a layout

`make` writes every layout to build/layout/ as GDS and as Magic cells.

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/layout/fr_diffpair.gds
    cd build/layout && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc fr_diffpair

The first uses the kit's layer properties, and the second opens the Magic
cell with the kit's technology.

## Folders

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
committed copy. Each block is a file of procedures that return its figures
(paper.tcl, switches.tcl, ramp.tcl, pulldown.tcl, loop.tcl, comparator.tcl,
mirror.tcl, hold.tcl, energy.tcl and area.tcl, with spice.tcl as the ngspice
runner and common.tcl for the verdicts), and analysis/report.tcl alone writes
the report from them. It recomputes the reference design's transition energy
and pull-down resistor, chooses the VL switch option, and sizes the ramp and
its trim, the pull-down path, the LDO loop, the comparator's input pair and
thresholds, the bias mirror, the hold current, the energy per move and the
area. It reads the pair's and the mirror's sizes from layout/instances.tcl, so
the drawn instance is the one analysed. doc/design_review.rst records each
finding of the plan's design reviews with its fix and the check that covers
it.
