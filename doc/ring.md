# fr_ring

fr_ring is a guard ring of any size: a closed band of tap diffusion 0.41 um
wide with its implant, a row of contacts along each side, local interconnect
and metal1 over the whole band. A p-tap ring ties the substrate, and an n-tap
ring sits in a band of n-well at least 0.84 um wide, the n-well width rule,
which its tap overlaps by 0.215 um on each side. The contact rows stop 0.51 um
short of each outer corner, where the local interconnect must overlap the
last contact of the crossing row.

The generator is ring::draw in layout/ring.tcl. Every generator of the
library draws its own ring through it, as a cell of its own named CELL_ring,
so that the ring check finds it by name. ring::cell draws a ring alone and
labels its net, which gives the two reference instances.

## Ports

| Cell | Port | Layer | Function |
| --- | --- | --- | --- |
| fr_ring_ptap | VSS | metal1 | the ring and the substrate |
| fr_ring_nwell | VDD | metal1 | the ring and its n-well |

## Reference instances

Both enclose a clear area of 20 um by 10 um (layout/instances.tcl).

| Cell | Kind | Drawn area |
| --- | --- | --- |
| fr_ring_ptap | p-tap | 233.24 um2 |
| fr_ring_nwell | n-tap in n-well | 239.06 um2 |

The areas are signoff's figures from `signoff run signoff/primitives.toml` in
the CI run of commit dfe887f.

## Ring check

A missing segment of a guard ring changes no netlist, so neither LVS nor
extraction can see it. checks/ring_check.py reads a GDS and its ring cells,
each given with the kind it is meant to be (`CELL:ptap` or `CELL:ntap`), and
fails, naming the cell and the stretch at fault, wherever one of the
conditions below does not hold. A ring given without a kind, or with another
kind, fails. A loop is one merged polygon with one hole, so a cell that holds
two closed rings fails too, and both are named.

| Layer | Condition |
| --- | --- |
| tap (65/44) | closes into one loop through tap at least 0.15 um wide |
| psdm or nsdm | the implant of the kind covers the tap and closes into one loop |
| the other implant | does not overlap the tap |
| nwell (64/20) | holds the whole of an n-tap ring, and none of a p-tap ring |
| licon | the contacts over the tap close into one loop |

The tap width of 0.15 um is rule difftap.1 of the kit. Pieces that meet only
at a point, or through a joint or sliver narrower than that, are not joined,
because the tap is shrunk by just under half the width before its loop is
counted. The corners are cut in that shrink, so that a joint across a corner
is measured along its diagonal, as the kit's KLayout deck measures width.
Contacts are separate cuts, so each is grown by half of 0.40 um, the largest
gap allowed between neighbours: the gap at a corner of a ring::draw ring is
at most 0.39 um, and one missing cut inside a row leaves 0.51 um.

`make ring` runs the check on the ring of every built layout, each as the
kind that its generator gives ring::draw, which RING_KINDS in the Makefile
lists. fr_ring_nwell is an n-tap ring, and every other ring is p-tap. `make
test` runs it as one of its steps. The metal over the ring is not checked,
and neither is n-well drawn outside the ring cell.

## Sign-off

In the same run both reference rings pass drc (the
kit's KLayout deck and Magic's full rules) and pex, which extracts each as its
one port net. signoff's lvs stops on them with "the schematic holds no
device", since a ring alone holds no device, so each stands as a 'tool:' row
in signoff/pending, and the ring check is the check of the ring itself. The
first n-well ring drawn had a band of 0.77 um and failed nwell.1, and the
band was widened to 0.84 um.
