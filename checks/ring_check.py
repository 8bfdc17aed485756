# python3 checks/ring_check.py GDS CELL:KIND [CELL:KIND ...], KIND ptap or ntap

import os
import sys

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
NWELL = (64, 20)
KINDS = {"ptap": ("p-tap", "psdm", (94, 20), "nsdm", (93, 44)),
         "ntap": ("n-tap", "nsdm", (93, 44), "psdm", (94, 20))}

# the kit's least tap width, difftap.1 (difftap.1_c in the KLayout deck
# sky130A_mr.drc, diff/tap.1 in the magic tech file)
TAP_WIDTH_UM = 0.15

# the largest gap between neighbouring contacts, edge to edge along x or y.
# ring::draw stops every contact row 0.51 um short of the outer corner, which
# is 0.22 um past the edge of the crossing row's cuts, and magic centres its
# 0.17 um cuts at a 0.34 um pitch, which leaves up to 0.17 um more at the end
# of a row.  so a corner gap is at most 0.39 um, while one missing cut inside
# a row leaves 0.51 um
CONTACT_GAP_UM = 0.40


def point(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def span(box, dbu):
    return f"{point(box.left, box.bottom, dbu)} to {point(box.right, box.top, dbu)}"


# none for one polygon with one hole, else where the loop is broken
def loop_fault(region, dbu):
    region = region.merged()
    loops = sorted((polygon for polygon in region.each() if polygon.holes()),
                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom, -polygon.area()))
    if region.count() == 1 and len(loops) == 1 and loops[0].holes() == 1:
        return None
    box = region.bbox()
    if not loops:
        # the inside of an open loop reaches its bounding box where the loop is cut
        inside = max((db.Region(box) - region).merged().each(), key=lambda polygon: polygon.area(), default=None)
        openings = (db.Region(inside).edges() & db.Edges(box)).merged() if inside else db.Edges()
        if not openings.is_empty():
            ends = sorted(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]) for edge in openings.each())
            return "open " + ", ".join(f"between {point(*first, dbu)} and {point(*second, dbu)}"
                                       for first, second in ends) + " um"
        return f"encloses nothing in {span(box, dbu)} um"
    faults = []
    if len(loops) > 1:
        faults.append(f"forms {len(loops)} loops, not one, " +
                      " and ".join(f"in {span(loop.bbox(), dbu)}" for loop in loops) + " um")
    elif loops[0].holes() > 1:
        faults.append(f"encloses {loops[0].holes()} holes in {span(box, dbu)} um")
    if region.count() > len(loops):
        rest = (region - db.Region(loops)).bbox()
        faults.append(f"has stray pieces besides its loop in {span(rest, dbu)} um")
    return ", and ".join(faults)


# true where the tap closes through tap at least TAP_WIDTH_UM wide.  it is
# shrunk by just under half that width, so that pieces which meet at a point
# or through a sliver fall apart.  sizing takes whole database units, so the
# shrink is done at twice the scale, and with corners cut at 45 degrees so
# that a joint across a corner is as wide as its diagonal, as in the deck's
# euclidian width check
def joined(tap, dbu):
    shrink = round(TAP_WIDTH_UM / dbu) - 1
    core = tap.transformed(db.ICplxTrans(2.0)).sized(-shrink, 1).merged(True, 0)
    return core.count() == 1 and next(core.each()).holes() == 1


def narrow_fault(tap, dbu):
    pairs = tap.width_check(round(TAP_WIDTH_UM / dbu))
    if pairs.is_empty():
        return None

    # pairs that touch are one spot
    spots = pairs.polygons(1).merged()
    boxes = sorted((pairs.interacting(db.Region(spot)).bbox() for spot in spots.each()),
                   key=lambda box: (box.left, box.bottom))
    return f"open where it is narrower than {TAP_WIDTH_UM:.2f} um, " + \
        ", ".join(f"in {span(box, dbu)}" for box in boxes) + " um"


def check(layout, cell, kind):
    dbu = layout.dbu
    label, implant_name, implant_layer, other_name, other_layer = KINDS[kind]

    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    tap = shapes(TAP)
    if tap.is_empty():
        return False, "no tap diffusion (65/44), so no ring"

    # tap
    faults = []
    fault = loop_fault(tap, dbu)
    if not joined(tap, dbu):
        fault = ", and ".join(filter(None, [fault, narrow_fault(tap, dbu)])) or \
            f"does not close through tap {TAP_WIDTH_UM:.2f} um wide in {span(tap.bbox(), dbu)} um"
    if fault:
        faults.append("tap diffusion " + fault)

    # implant of the kind asked for, and none of the other
    implant = shapes(implant_layer).interacting(tap)
    if implant.is_empty():
        faults.append(f"no {implant_name} over the tap")
    else:
        bare = tap - implant
        if not bare.is_empty():
            faults.append(f"{implant_name} leaves tap bare in {span(bare.bbox(), dbu)} um")
        fault = loop_fault(implant, dbu)
        if fault:
            faults.append(f"{implant_name} " + fault)
    wrong = tap & shapes(other_layer)
    if not wrong.is_empty():
        faults.append(f"{other_name} over the tap in {span(wrong.bbox(), dbu)} um")

    # an n-tap ties its n-well, and a p-tap in n-well ties nothing
    nwell = shapes(NWELL)
    misplaced = tap - nwell if kind == "ntap" else tap & nwell
    if not misplaced.is_empty():
        where = "outside" if kind == "ntap" else "in"
        faults.append(f"tap {where} n-well in {span(misplaced.bbox(), dbu)} um")

    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LICON))) & tap
    if cuts.is_empty():
        faults.append("no contacts over the tap")
    else:
        fault = loop_fault(cuts.sized(round(CONTACT_GAP_UM / 2 / dbu)), dbu)
        if fault:
            faults.append("contact row " + fault)

    if faults:
        return False, "; ".join(faults)
    setting = " in n-well" if kind == "ntap" else ""
    return True, f"{label} ring{setting} closed in tap, {implant_name} and {cuts.count()} contacts"


def main(arguments):
    usage = "python3 checks/ring_check.py GDS CELL:KIND [CELL:KIND ...], KIND ptap or ntap"
    if len(arguments) < 2:
        print(f"ring_check: no ring cell named ({usage})")
        return 1
    path, rings = arguments[0], arguments[1:]
    if not os.path.isfile(path):
        print(f"ring_check: {path}: no such file")
        return 1
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"ring_check: {path}: cannot read ({error})")
        return 1

    failed = 0
    for ring in rings:
        name, colon, kind = ring.rpartition(":")
        if not colon:
            name, kind = ring, ""
        cell = layout.cell(name) if name else None
        if not kind:
            ok, message = False, f"no kind given ({usage})"
        elif kind not in KINDS:
            ok, message = False, f"kind {kind} is neither ptap nor ntap"
        elif cell is None:
            ok, message = False, f"not in {path}"
        else:
            ok, message = check(layout, cell, kind)
        print(f"ring_check: {name}: {message}")
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
