"""Reading a GDS for the own rule scripts: a file that can't be read, or holds no such cell, stops the run."""

import argparse
import os
import re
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


def same_ports(layout, cell, netlist):
    """The GDS must label every port of its cell's subcircuit in the netlist, so the figures are that circuit's."""
    try:
        text = re.sub(r"\n\+", " ", open(netlist).read())
    except OSError as error:
        sys.exit(f"cannot read {netlist}: {error}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        sys.exit(f"{netlist} holds no .subckt {cell.name}")
    ports = {word.lower() for word in match.group(1).split() if "=" not in word}
    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text.string.lower() for shape in cell.shapes(index).each() if shape.is_text()}
    if ports - labels:
        sys.exit(f"the GDS labels none of {' '.join(sorted(ports - labels))}, ports of {cell.name} in {netlist}")


def command(violations, describe, figure):
    """Command line of a rule script: read the GDS, check its ports, print each violation and the count."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="a netlist whose .subckt of the top cell names the ports that the GDS must label")
    args = parser.parse_args()
    layout, cell = top_cell(args.gds, args.top)
    if args.netlist:
        same_ports(layout, cell, args.netlist)
    try:
        found = violations(layout, cell)
    except ValueError as error:
        sys.exit(f"{args.gds}: {error}")
    for item in found:
        print(describe(layout, item))
    print(f"{figure} = {len(found)}")
