"""Reading a GDS for the own rule scripts: a file that can't be read, or holds no such cell, stops the run."""

import sys

import klayout.db as db


def top_cell(path, name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"cannot read {path}: {error}")
    tops = [cell for cell in layout.top_cells() if name in (None, cell.name)]
    if len(tops) != 1:
        sys.exit(f"{path}: expected one top cell{f' named {name}' if name else ''}, found "
                 f"{' '.join(cell.name for cell in layout.top_cells()) or 'none'}")
    return layout, tops[0]


def region(layout, cell, number, kind=0):
    index = layout.find_layer(number, kind)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
