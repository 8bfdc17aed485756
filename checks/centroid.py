# python3 checks/centroid.py TABLE GDS CELL

import itertools
import math
import os
import sys
import tomllib

import klayout.db as db

from gds import Failure, read_cell

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via": (68, 44), "metal2": (69, 20),
          "via2": (69, 44), "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
          "metal5": (72, 20), "capm": (89, 44), "pnp": (82, 44)}
LABELS = {"poly": (66, 5), "li": (67, 5), "metal1": (68, 5), "metal2": (69, 5), "metal3": (70, 5),
          "metal4": (71, 5), "metal5": (72, 5)}

# each kind of device: the terminal whose shapes give its area and centroid,
# and the terminals that a member of a set may name
DEVICES = {"mos": {"area": "G", "terminals": {"gate": ("G",), "drain": ("S", "D")}},
           "mim": {"area": "A", "terminals": {"top": ("A",), "bottom": ("B",)}},
           "pnp": {"area": "A", "terminals": {"emitter": ("A",), "base": ("C",)}}}


def point(x, y):
    return f"({x:.3f}, {y:.3f})".replace("-0.000", "0.000")


def read_table(path, name):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file")
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot read ({error})")

    cells = table.get("cell", [])
    cells = [cell for cell in cells if isinstance(cell, dict) and cell.get("name") == name] \
        if isinstance(cells, list) else []
    if len(cells) != 1:
        raise Failure(f"{path}: {'no entry' if not cells else 'more than one entry'} for {name}")
    sets = cells[0].get("set", [])
    if not isinstance(sets, list) or not sets or not all(isinstance(matched, dict) for matched in sets):
        raise Failure(f"{path}: {name} has no matched set")

    for matched in sets:
        label = matched.get("name")
        if not isinstance(label, str):
            raise Failure(f"{path}: {name}: a matched set has no name")
        if matched.get("device") not in DEVICES:
            raise Failure(f"{path}: {name}: {label}: device is {matched.get('device')}, not one of {', '.join(DEVICES)}")
        members = matched.get("member", [])
        if not isinstance(members, list) or len(members) < 2 or not all(isinstance(member, dict) for member in members):
            raise Failure(f"{path}: {name}: {label}: a matched set needs two or more members")
        allowed = set(DEVICES[matched["device"]]["terminals"])
        if matched["device"] == "mos":
            allowed.add("cascode")
        for member in members:
            keys = set(member) - {"name"}
            if "name" not in member or not keys or not keys <= allowed \
                    or not all(isinstance(value, str) for value in member.values()):
                raise Failure(f"{path}: {name}: {label}: member {member} needs a name and one or more of "
                              f"{', '.join(sorted(allowed))}")
            if "cascode" in member and "drain" not in member:
                raise Failure(f"{path}: {name}: {label}: member {member['name']} names a cascode but no drain")
        if len({member["name"] for member in members}) != len(members):
            raise Failure(f"{path}: {name}: {label}: two members of one name")
    if len({matched.get("name") for matched in sets}) != len(sets):
        raise Failure(f"{path}: {name}: two sets of one name")
    return sets


def extract(path, name):
    layout, cell = read_cell(path, name)

    # flat, so that every terminal's shapes lie in the top circuit
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.layer(*number), key) for key, number in LAYERS.items()}
    labels = {key: l2n.make_text_layer(layout.layer(*number), key + "_label") for key, number in LABELS.items()}

    # derived layers
    gate = layers["diff"] & layers["poly"]
    emitter = layers["diff"] & layers["pnp"]
    source_drain = layers["diff"] - layers["poly"] - layers["pnp"]
    plate_via = layers["via3"] & layers["capm"]
    metal_via = layers["via3"] - layers["capm"]
    for region, key in ((gate, "gate"), (emitter, "emitter"), (source_drain, "source_drain"),
                        (plate_via, "plate_via"), (metal_via, "metal_via")):
        l2n.register(region, key)

    # every kind is extracted, the sets pick theirs
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("mos"), {"SD": source_drain, "G": gate, "P": layers["poly"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("mim", 1.0), {"P1": layers["capm"], "P2": layers["metal3"]})
    l2n.extract_devices(db.DeviceExtractorDiode("pnp"), {"P": emitter, "N": layers["nwell"]})

    # connectivity
    stack = [(source_drain, "licon"), (emitter, "licon"), ("tap", "licon"), ("poly", "licon"), ("nwell", "tap"),
             ("licon", "li"), ("li", "mcon"), ("mcon", "metal1"), ("metal1", "via"), ("via", "metal2"),
             ("metal2", "via2"), ("via2", "metal3"), (metal_via, "metal3"), (metal_via, "metal4"),
             ("capm", plate_via), (plate_via, "metal4"), ("metal4", "via4"), ("via4", "metal5")]
    for lower, upper in stack:
        lower = layers[lower] if isinstance(lower, str) else lower
        upper = layers[upper] if isinstance(upper, str) else upper
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    for key, texts in labels.items():
        l2n.connect(layers[key], texts)
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
    if errors:
        raise Failure(f"{name}: extraction failed ({'; '.join(errors)})")

    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise Failure(f"{name}: no circuit extracted from {path}")
    return l2n, circuit


# area in um2 and centroid in um of a device's area terminal; only boxes are
# summed, and a gate or plate with a slanted edge fails
def measure(l2n, device, terminal, dbu):
    shapes = db.Region()
    for region in l2n.shapes_of_terminal(device.terminal_ref(terminal)).values():
        shapes += region
    area = 0.0
    moment_x = moment_y = 0.0
    for polygon in shapes.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise Failure(f"a device has a slanted edge in {point(box.left * dbu, box.bottom * dbu)} to "
                          f"{point(box.right * dbu, box.top * dbu)} um")
        part = box.area() * dbu * dbu
        area += part
        moment_x += part * box.center().x * dbu
        moment_y += part * box.center().y * dbu
    if area == 0.0:
        raise Failure(f"device {device.expanded_name()} has no {terminal} shapes")
    return area, moment_x / area, moment_y / area


# nets reached from a diffusion net through the channel of a device whose
# gate is on the cascode's net; the net between the two has no name, so nets
# are told apart by their cluster
def through(net, cascode, devices):
    reached = []
    for device in devices:
        gate = device.net_for_terminal("G")
        ends = [device.net_for_terminal("S"), device.net_for_terminal("D")]
        if gate is None or gate.name != cascode or None in ends:
            continue
        clusters = [end.cluster_id for end in ends]
        if net.cluster_id in clusters:
            reached.append(ends[1 - clusters.index(net.cluster_id)])
    return reached


def selected(device, member, kind, devices):
    terminals = DEVICES[kind]["terminals"]
    for key, wanted in member.items():
        if key in ("name", "cascode"):
            continue
        nets = [device.net_for_terminal(terminal) for terminal in terminals[key]]
        if key == "drain" and "cascode" in member:
            nets = [far for near in nets if near is not None for far in through(near, member["cascode"], devices)]
        if wanted not in {net.name for net in nets if net is not None}:
            return False
    return True


def describe(member):
    return ", ".join(f"{key} {value}" for key, value in member.items() if key != "name")


# the limit is half the shift that one device of the largest member gives its
# member's centroid when it moves by the set's pitch, the least distance
# between the centres of two of the set's devices: pitch / (2 n) for n equal
# devices.  one misplaced device already fails, and the 5 nm grid of the
# cells is far below it
def judge(matched, l2n, circuit, dbu):
    kind = matched["device"]
    devices = [device for device in circuit.each_device() if device.device_class().name == kind]
    found = {}
    owner = {}
    for member in matched["member"]:
        found[member["name"]] = []
        for device in devices:
            if selected(device, member, kind, devices):
                if device.id() in owner:
                    raise Failure(f"{matched['name']}: a device is in both {owner[device.id()]} and {member['name']}")
                owner[device.id()] = member["name"]
                found[member["name"]].append(measure(l2n, device, DEVICES[kind]["area"], dbu))
    empty = [member for member in matched["member"] if not found[member["name"]]]
    if empty:
        raise Failure(f"{matched['name']}: no device of " + ", ".join(f"{member['name']} ({describe(member)})"
                                                                     for member in empty))

    centroids = {}
    share = 1.0
    for member, parts in found.items():
        total = sum(area for area, x, y in parts)
        centroids[member] = (sum(area * x for area, x, y in parts) / total,
                             sum(area * y for area, x, y in parts) / total)
        share = min(share, min(area for area, x, y in parts) / total)
    centres = [(x, y) for parts in found.values() for area, x, y in parts]
    pitch = min(math.dist(first, second) for first, second in itertools.combinations(centres, 2))
    distance = max(math.dist(centroids[first], centroids[second])
                   for first, second in itertools.combinations(sorted(centroids), 2))
    limit = pitch * share / 2
    if limit <= 0.0:
        raise Failure(f"{matched['name']}: two devices share a centre, so the set has no pitch")
    return distance, limit, centroids, {member: len(parts) for member, parts in found.items()}


def main(arguments):
    if len(arguments) != 3:
        print("centroid: usage: python3 checks/centroid.py TABLE GDS CELL")
        return 1
    table, gds, name = arguments
    try:
        sets = read_table(table, name)
        l2n, circuit = extract(gds, name)
    except Failure as failure:
        print(f"centroid: {failure}")
        return 1
    dbu = l2n.internal_layout().dbu

    failed = 0
    results = []
    for matched in sets:
        try:
            distance, limit, centroids, counts = judge(matched, l2n, circuit, dbu)
        except Failure as failure:
            print(f"centroid: {name}: {failure}")
            failed += 1
            continue
        members = ", ".join(f"{member['name']} {counts[member['name']]} at {point(*centroids[member['name']])} um"
                            for member in matched["member"])
        if distance > limit:
            print(f"centroid: {name}: {matched['name']} off centre, centroids {distance:.3f} um apart "
                  f"over the limit of {limit:.3f} um ({members})")
            failed += 1
        else:
            print(f"centroid: {name}: {matched['name']} common-centroid, centroids {distance:.3f} um apart "
                  f"within {limit:.3f} um ({members})")
        results.append((distance / limit, matched["name"], distance, limit))

    # the worst set by its share of its own limit, ties to the first name
    if results:
        ratio, worst, distance, limit = max(sorted(results, key=lambda result: result[1]),
                                            key=lambda result: result[0])
        print(f"centroid: {name}: worst set {worst}, {distance:.3f} um against {limit:.3f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
