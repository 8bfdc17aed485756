# python3 checks/ports.py DOC GDS CELL

import sys

import klayout.db as db
from markdown_it import MarkdownIt

from gds import Failure, read_cell

# magic writes a port label as a text on its metal's label datatype.  the pin
# shape (datatype 16) is written from the same label on the same metal and
# carries no name, so the texts alone are checked
LABELS = {"metal1": (68, 5), "metal2": (69, 5), "metal3": (70, 5), "metal4": (71, 5), "metal5": (72, 5)}
NAMES = {layer: name for name, layer in LABELS.items()}


def layer_name(layer):
    return f"{NAMES[layer]} ({layer[0]}/{layer[1]})" if layer in NAMES else f"{layer[0]}/{layer[1]}"


def cell_text(token):
    return "".join(child.content for child in token.children if child.type in ("text", "code_inline")).strip()


# port name to layer, from the first table under the heading Ports
def port_table(path):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except FileNotFoundError:
        raise Failure(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot read ({error})")

    tokens = MarkdownIt("commonmark").enable("table").parse(text)
    level = None
    rows = None
    for index, token in enumerate(tokens):
        if token.type == "heading_open":
            if level is not None and token.tag <= level:
                break
            if cell_text(tokens[index + 1]) == "Ports":
                level = token.tag
        elif level is not None and token.type == "table_open":
            rows = []
        elif rows is not None and token.type == "tr_open":
            rows.append([])
        elif rows is not None and token.type == "inline":
            rows[-1].append(cell_text(token))
        elif rows is not None and token.type == "table_close":
            break
    if rows is None:
        raise Failure(f"{path}: no table under the heading Ports")

    header = rows[0]
    if "Port" not in header or "Layer" not in header:
        raise Failure(f"{path}: the table under Ports has no columns Port and Layer")
    ports = {}
    for row in rows[1:]:
        port, layer = row[header.index("Port")], row[header.index("Layer")]
        if layer not in LABELS:
            raise Failure(f"{path}: port {port} is on {layer}, which is not one of {', '.join(LABELS)}")
        if port in ports:
            raise Failure(f"{path}: port {port} is in the table twice")
        ports[port] = LABELS[layer]
    if not ports:
        raise Failure(f"{path}: the table under Ports lists no port")
    return ports


# text to the layers it is written on, from the cell's own shapes
def cell_labels(path, name):
    layout, cell = read_cell(path, name)

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, []).append((info.layer, info.datatype))
    return labels


def main(arguments):
    if len(arguments) != 3:
        print("ports: usage: python3 checks/ports.py DOC GDS CELL")
        return 1
    doc, gds, name = arguments
    try:
        ports = port_table(doc)
        labels = cell_labels(gds, name)
    except Failure as failure:
        print(f"ports: {failure}")
        return 1

    failed = 0
    for port, layer in ports.items():
        found = labels.pop(port, [])
        ok = found == [layer]
        if not found:
            message = f"no label, the table says {layer_name(layer)}"
        elif len(found) > 1:
            message = f"{len(found)} labels, on {', '.join(map(layer_name, found))}"
        elif not ok:
            message = f"label on {layer_name(found[0])}, the table says {layer_name(layer)}"
        else:
            message = f"label on {layer_name(layer)}"
        print(f"ports: {name}: {port}: {message}")
        failed += not ok
    for text, found in labels.items():
        print(f"ports: {name}: {text}: label on {', '.join(map(layer_name, found))} names no port of the table")
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
