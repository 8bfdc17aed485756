# python3 tests/cases/centroid/make_cases.py FOLDER
# writes FOLDER/centroid.gds, one cell a case, with devices that carry their
# port labels on their own poly, li or metal4, for the sets of cases.toml

import os
import sys

import klayout.db as db

PITCH_UM = 2.5
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "metal1": (68, 20), "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "capm": (89, 44),
          "pnp": (82, 44)}
LABELS = {"poly": (66, 5), "li": (67, 5), "metal4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001


def paint(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, name, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(name, x, y))


# a finger of 0.5 um by 2 um (1 um2 of gate) centred on x y, its gate
# labelled on the poly head
def finger(cell, x, y, gate):
    paint(cell, "poly", x - 0.25, y - 1.3, x + 0.25, y + 1.3)
    label(cell, "poly", gate, x, y + 1.2)


def contact(cell, x, y, net):
    paint(cell, "licon", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    paint(cell, "li", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    label(cell, "li", net, x, y)


def device(cell, x, y, gate, drain=None):
    paint(cell, "diff", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    finger(cell, x, y, gate)
    if drain:
        contact(cell, x + 0.6, y, drain)


# a mirror unit: a finger on the gate, then one on the cascode, and the drain
# contact after it
def unit(cell, x, y, drain):
    paint(cell, "diff", x - 1.0, y - 1.0, x + 2.5, y + 1.0)
    finger(cell, x, y, "G")
    finger(cell, x + 1.5, y, "K")
    contact(cell, x + 2.1, y, drain)


# A B B A along a row, with the second B raised by rise
def row(cell, y, first, second, rise=0.0):
    for index, (gate, lift) in enumerate(((first, 0.0), (second, 0.0), (second, rise), (first, 0.0))):
        device(cell, index * PITCH_UM, y + lift, gate)


row(layout.create_cell("pair_centred"), 0.0, "A", "B")
row(layout.create_cell("pair_twice"), 0.0, "A", "B")

# the limit is 2.5 um / (2 x 2) = 0.625 um, and B's centroid rises by half the rise
row(layout.create_cell("pair_inside"), 0.0, "A", "B", rise=1.24)
row(layout.create_cell("pair_past"), 0.0, "A", "B", rise=1.26)

two_sets = layout.create_cell("two_sets")
row(two_sets, 0.0, "A", "B", rise=0.4)
row(two_sets, 10.0, "C", "D", rise=0.8)

# one B only, and no device on the table's second member
only_a = layout.create_cell("only_a")
device(only_a, 0.0, 0.0, "A")
device(only_a, PITCH_UM, 0.0, "A")

for name, drains in (("stack", ("OUT2", "OUT1", "OUT1", "OUT2")), ("stack_end", ("OUT1", "OUT1", "OUT2", "OUT2"))):
    cell = layout.create_cell(name)
    for index, drain in enumerate(drains):
        unit(cell, index * 5.0, 0.0, drain)

# four 4 um plates on a metal3 sheet, T1 and T2 on the diagonals
mim = layout.create_cell("mim_quad")
paint(mim, "metal3", -1.0, -1.0, 10.0, 10.0)
for x, y, top in ((0.0, 0.0, "T1"), (5.0, 0.0, "T2"), (0.0, 5.0, "T2"), (5.0, 5.0, "T1")):
    paint(mim, "capm", x, y, x + 4.0, y + 4.0)
    paint(mim, "via3", x + 1.0, y + 1.0, x + 3.0, y + 3.0)
    paint(mim, "metal4", x + 0.5, y + 0.5, x + 3.5, y + 3.5)
    label(mim, "metal4", top, x + 2.0, y + 2.0)

# three 1 um emitters in one well, E1 in the middle
pnp = layout.create_cell("pnp_row")
paint(pnp, "nwell", -1.0, -1.0, 10.0, 2.0)
paint(pnp, "pnp", -1.4, -1.4, 10.4, 2.4)
for x, emitter in ((0.0, "E2"), (4.0, "E1"), (8.0, "E2")):
    paint(pnp, "diff", x, 0.0, x + 1.0, 1.0)
    contact(pnp, x + 0.5, 0.5, emitter)

paint(layout.create_cell("no_device"), "metal1", 0.0, 0.0, 10.0, 10.0)

os.makedirs(sys.argv[1], exist_ok=True)
layout.write(os.path.join(sys.argv[1], "centroid.gds"))
