import os

import klayout.db as db


class Failure(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path}: cannot read ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{name}: not in {path}")
    return layout, cell
