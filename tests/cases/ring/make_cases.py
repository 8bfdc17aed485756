# python3 tests/cases/ring/make_cases.py FOLDER
# writes FOLDER/rings.gds, one cell a case, with rings drawn the way ring::draw
# draws them around a clear area of 20 um by 10 um

import math
import os
import sys

import klayout.db as db

TAP_UM = 0.41
CUT_UM = 0.17
CUT_PITCH_UM = 0.34
CUT_INSET_UM = 0.12
ROW_STOP_UM = 0.51
IMPLANT_UM = 0.125
NWELL_UM = 0.18
LAYERS = {"tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "licon": (66, 44), "nwell": (64, 20),
          "met1": (68, 20)}

layout = db.Layout()
layout.dbu = 0.001


def paint(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def frame(cell, layer, x1, y1, x2, y2, width, skip=()):
    sides = {"bottom": (x1 - width, y1 - width, x2 + width, y1), "top": (x1 - width, y2, x2 + width, y2 + width),
             "left": (x1 - width, y1 - width, x1, y2 + width), "right": (x2, y1 - width, x2 + width, y2 + width)}
    for side, box in sides.items():
        if side not in skip:
            paint(cell, layer, *box)


def edit(cell, layer, cut=(), add=()):
    shapes = cell.shapes(layout.layer(*LAYERS[layer]))
    region = db.Region(shapes)
    for box in cut:
        area = db.Region(db.DBox(*box).to_itype(layout.dbu))
        # contacts go whole
        region = region.not_overlapping(area) if layer == "licon" else region - area
    for box in add:
        region.insert(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region)


# magic centres its cuts in the row on the 5 nm grid
def cuts(cell, x1, y1, x2, y2, upto=None):
    horizontal = x2 - x1 > y2 - y1
    start, end = (x1, x2) if horizontal else (y1, y2)
    count = math.floor((end - start + CUT_PITCH_UM - CUT_UM) / CUT_PITCH_UM + 1e-9)
    margin = math.floor((end - start - (count * CUT_PITCH_UM - (CUT_PITCH_UM - CUT_UM))) / 2 * 200 + 1e-9) / 200
    for index in range(count):
        low = start + margin + index * CUT_PITCH_UM
        if upto is not None and low + CUT_UM > upto:
            break
        if horizontal:
            paint(cell, "licon", low, y1, low + CUT_UM, y2)
        else:
            paint(cell, "licon", x1, low, x2, low + CUT_UM)


def ring(cell, implant="psdm", x1=0.0, y1=0.0, x2=20.0, y2=10.0, skip=(), implant_skip=(), cut_upto=None):
    frame(cell, "tap", x1, y1, x2, y2, TAP_UM, skip)
    frame(cell, implant, x1 + IMPLANT_UM, y1 + IMPLANT_UM, x2 - IMPLANT_UM, y2 - IMPLANT_UM,
          TAP_UM + 2 * IMPLANT_UM, tuple(skip) + tuple(implant_skip))
    ox1, oy1, ox2, oy2 = x1 - TAP_UM, y1 - TAP_UM, x2 + TAP_UM, y2 + TAP_UM
    rows = {"bottom": (ox1 + ROW_STOP_UM, oy1 + CUT_INSET_UM, ox2 - ROW_STOP_UM, y1 - CUT_INSET_UM),
            "top": (ox1 + ROW_STOP_UM, y2 + CUT_INSET_UM, ox2 - ROW_STOP_UM, oy2 - CUT_INSET_UM),
            "left": (ox1 + CUT_INSET_UM, oy1 + ROW_STOP_UM, x1 - CUT_INSET_UM, oy2 - ROW_STOP_UM),
            "right": (x2 + CUT_INSET_UM, oy1 + ROW_STOP_UM, ox2 - CUT_INSET_UM, oy2 - ROW_STOP_UM)}
    for side, row in rows.items():
        if side not in skip:
            cuts(cell, *row, upto=cut_upto if side == "bottom" else None)


ring(layout.create_cell("ring_intact"))
ring(layout.create_cell("ring_side_gone"), skip=("bottom",))

# two halves in their own cells, abutting at x = 10 um, or 5 nm apart
for name, shift in (("ring_halves", 0.0), ("ring_halves_gap", 0.005)):
    top = layout.create_cell(name)
    left = layout.create_cell(name + "_left")
    right = layout.create_cell(name + "_right")
    paint(left, "tap", -TAP_UM, -TAP_UM, 10.0, 0.0)
    paint(left, "tap", -TAP_UM, 10.0, 10.0, 10.0 + TAP_UM)
    paint(left, "tap", -TAP_UM, 0.0, 0.0, 10.0)
    paint(right, "tap", 10.0, -TAP_UM, 20.0 + TAP_UM, 0.0)
    paint(right, "tap", 10.0, 10.0, 20.0 + TAP_UM, 10.0 + TAP_UM)
    paint(right, "tap", 20.0, 0.0, 20.0 + TAP_UM, 10.0)
    top.insert(db.DCellInstArray(left.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(right.cell_index(), db.DTrans(shift, 0.0)))
    rest = layout.create_cell(name + "_rest")
    ring(rest, x2=20.0 + shift)
    rest.shapes(layout.layer(*LAYERS["tap"])).clear()
    top.insert(db.DCellInstArray(rest.cell_index(), db.DTrans()))

ring(layout.create_cell("ring_contacts_short"), cut_upto=10.0)

ntap = layout.create_cell("ring_ntap")
ring(ntap, implant="nsdm")
frame(ntap, "nwell", NWELL_UM, NWELL_UM, 20.0 - NWELL_UM, 10.0 - NWELL_UM, TAP_UM + 2 * NWELL_UM)

implant_gap = layout.create_cell("ring_implant_gap")
ring(implant_gap, implant_skip=("top",))
paint(implant_gap, "psdm", -TAP_UM - IMPLANT_UM, 10.0 - IMPLANT_UM, 9.5, 10.0 + TAP_UM + IMPLANT_UM)
paint(implant_gap, "psdm", 10.5, 10.0 - IMPLANT_UM, 20.0 + TAP_UM + IMPLANT_UM, 10.0 + TAP_UM + IMPLANT_UM)

paint(layout.create_cell("no_ring"), "met1", 0.0, 0.0, 20.0, 10.0)

# joints of tap pieces: at a point, or through tap 5 nm, 0.145 um or 0.15 um
# wide, where 0.15 um is the kit's least tap width (difftap.1)
corner = layout.create_cell("ring_corner_point")
ring(corner)
edit(corner, "tap", cut=[(-TAP_UM, -TAP_UM, 0.0, 0.0)])

# the bottom side right of x = 10 um steps up, so that it overlaps the left part by 0 to 0.15 um
for name, overlap in (("ring_jog_point", 0.0), ("ring_jog_145", 0.145), ("ring_jog_150", 0.15)):
    jog = layout.create_cell(name)
    ring(jog)
    rise = TAP_UM - overlap
    edit(jog, "tap", cut=[(10.0, -TAP_UM, 20.0 + TAP_UM, 0.0)],
         add=[(10.0, -overlap, 20.0 + TAP_UM, rise)])
    edit(jog, "licon", cut=[(10.0, -TAP_UM, 20.0 + TAP_UM, 0.0)])
    cuts(jog, 10.0 + ROW_STOP_UM - TAP_UM, rise - TAP_UM + CUT_INSET_UM, 20.0 + TAP_UM - ROW_STOP_UM, rise - CUT_INSET_UM)
    paint(jog, "psdm", 10.0 - IMPLANT_UM, -TAP_UM - IMPLANT_UM, 20.0 + TAP_UM + IMPLANT_UM, rise + IMPLANT_UM)

# a 0.14 um cut across the bottom side between two contacts, bridged along its outer edge
for name, width in (("ring_sliver_005", 0.005), ("ring_sliver_145", 0.145), ("ring_sliver_150", 0.15)):
    sliver = layout.create_cell(name)
    ring(sliver)
    edit(sliver, "tap", cut=[(9.93, -TAP_UM, 10.07, 0.0)], add=[(9.93, -TAP_UM, 10.07, -TAP_UM + width)])

# the left side moved down and right, so that it overlaps the bottom side in a square
# whose diagonal is the joint, 0.148 um or 0.156 um across
for name, overlap in (("ring_diagonal_105", 0.105), ("ring_diagonal_110", 0.11)):
    diagonal = layout.create_cell(name)
    ring(diagonal)
    edit(diagonal, "tap", cut=[(-TAP_UM, -TAP_UM, 0.0, 10.0 + TAP_UM)],
         add=[(-TAP_UM, -overlap, overlap, 10.0 + TAP_UM)])

# a p-tap ring drawn in nsdm and without n-well
ring(layout.create_cell("ring_ptap_nsdm"), implant="nsdm")

# a second closed ring inside the first
loops = layout.create_cell("ring_two_loops")
ring(loops)
ring(loops, x1=2.0, y1=2.0, x2=18.0, y2=8.0)

os.makedirs(sys.argv[1], exist_ok=True)
layout.write(os.path.join(sys.argv[1], "rings.gds"))
