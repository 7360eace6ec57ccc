"""Draws the integ1 core: OTA1, the switch bank and the D, G and C capacitor array."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# switch bank, one row per switch of ip/integ1.spice
# kind tgate: nmos of wn and pmos of wp, gate on the nmos and gate_b on the pmos
# kind nmos or pmos: one device of wn or wp, gate_b unused (None)
# a and b are the two channel ends (drain, source of the schematic), a on the strip away from the gate
SWITCHES = [
    # name    kind     wn   wp    l    a      b       gate    gate_b
    ("xrs1",  "nmos",  1.0, None, 0.5, "s1",  "vret", "z",    None),
    ("xpark", "tgate", 1.0, 4.0,  1.0, "v1",  "vcm",  "park", "park_b"),
    ("xsgin", "tgate", 0.3, 1.2,  0.5, "gl",  "vin",  "p1",   "p1_b"),
    ("xsgcm", "tgate", 0.3, 1.2,  0.5, "gl",  "vcm",  "p2z",  "p2z_b"),
    ("xsdpt", "nmos",  1.0, None, 0.5, "s1",  "dpt",  "e1",   None),
    ("xsdpb", "tgate", 1.0, 4.0,  1.0, "dpb", "v1",   "p1",   "p1_b"),
    ("xrdpt", "nmos",  1.0, None, 0.5, "dpt", "vret", "z",    None),
    ("xrdpb", "tgate", 1.0, 4.0,  1.0, "dpb", "vcm",  "z",    "z_b"),
    ("xsdnt", "nmos",  1.0, None, 0.5, "s1",  "dnt",  "e2",   None),
    ("xsdnb", "tgate", 1.0, 4.0,  1.0, "dnb", "v1",   "p2",   "p2_b"),
    ("xrdnt", "nmos",  1.0, None, 0.5, "dnt", "vret", "z",    None),
    ("xrdnb", "tgate", 1.0, 4.0,  1.0, "dnb", "vcm",  "z",    "z_b"),
    ("xscpl", "tgate", 1.0, 4.0,  1.0, "cpl", "v2",   "p1",   "p1_b"),
    ("xscpr", "nmos",  1.0, None, 0.5, "s1",  "cpr",  "e1",   None),
    ("xrcpl", "tgate", 1.0, 4.0,  1.0, "cpl", "vcm",  "p2z",  "p2z_b"),
    ("xrcpr", "nmos",  1.0, None, 0.5, "cpr", "vret", "p2z",  None),
    ("xscnl", "tgate", 1.0, 4.0,  1.0, "cnl", "v2",   "p2",   "p2_b"),
    ("xscnr", "nmos",  1.0, None, 0.5, "s1",  "cnr",  "e2",   None),
    ("xrcnl", "tgate", 1.0, 4.0,  1.0, "cnl", "vcm",  "p1z",  "p1z_b"),
    ("xrcnr", "nmos",  1.0, None, 0.5, "cnr", "vret", "p1z",  None),
]

# Slots of the switch bank from the left. The negative half is the mirror image of the positive
# half about the centre slot (xrs1), devices flipped, so that each pair of phase lines can share a
# track row split at the centre and both halves see the same risers, crossings and neighbours.
# The slot opposite xsgcm stays empty because G's two switches both sit on positive-half lines, and
# the slots beside xrs1 stay empty so that its s1 riser is as far from p1 as from p2.
BANK = ["xrcpl", "xscpl", "xrcpr", "xscpr", "xrdpb", "xsdpb", "xrdpt", "xsdpt", "xsgcm", "xsgin", None,
        "xrs1",
        None, "xpark", None, "xsdnt", "xrdnt", "xsdnb", "xrdnb", "xscnr", "xrcnr", "xscnl", "xrcnl"]
CENTRE_SLOT = BANK.index("xrs1")

# ota1 of ip/ota.spice on integ1's nets, inp = vcmi, inn = s1, out = v1
# the input pair is split in halves placed m1 m2 m2 m1 in a well of their own
OTA = [
    # name    kind    w     l    ng  drain      gate    source     bulk
    ("xm7",   "pmos", 7.5,  1.0, 1,  "ota.x",   "vcp",  "ota.p1",  "vdd"),
    ("xm5",   "pmos", 8.0,  2.0, 1,  "ota.p1",  "ota.x", "vdd",    "vdd"),
    ("xm6",   "pmos", 8.0,  2.0, 1,  "ota.p2",  "ota.x", "vdd",    "vdd"),
    ("xm8",   "pmos", 7.5,  1.0, 1,  "v1",      "vcp",  "ota.p2",  "vdd"),
    ("xm0",   "pmos", 18.0, 2.0, 10, "ota.tail", "vbp", "vdd",     "vdd"),
    ("xm1a",  "pmos", 18.0, 1.0, 3,  "ota.f1",  "vcmi", "ota.tail", "ota.tail"),
    ("xm2a",  "pmos", 18.0, 1.0, 3,  "ota.f2",  "s1",   "ota.tail", "ota.tail"),
    ("xm2b",  "pmos", 18.0, 1.0, 3,  "ota.f2",  "s1",   "ota.tail", "ota.tail"),
    ("xm1b",  "pmos", 18.0, 1.0, 3,  "ota.f1",  "vcmi", "ota.tail", "ota.tail"),
    ("xm11",  "nmos", 16.8, 4.0, 7,  "ota.f1",  "vbn",  "vss",     "vss"),
    ("xm9",   "nmos", 6.0,  2.0, 1,  "ota.x",   "vcn",  "ota.f1",  "vss"),
    ("xm10",  "nmos", 6.0,  2.0, 1,  "v1",      "vcn",  "ota.f2",  "vss"),
    ("xm12",  "nmos", 16.8, 4.0, 7,  "ota.f2",  "vbn",  "vss",     "vss"),
]

# capacitor array, top row first; P Dp, N Dn, G G, A Cp, B Cn, X dummy; a dummy ring surrounds it
ARRAY = [
    "NNNNNNNNN",
    "PPPPPPPPP",
    "PPPPPPPPP",
    "XBAGXGABX",
    "NNNNNNNNN",
    "NNNNNNNNN",
    "PPPPPPPPP",
]
# (top plate, bottom plate) of each unit letter
PLATES = {"P": ("dpt", "dpb"), "N": ("dnt", "dnb"), "G": ("s1", "gl"), "A": ("cpr", "cpl"), "B": ("cnr", "cnl")}

# Track field, from the pmos row down. Each plate net of Cp, Cn, Dp and Dn sits between grounded shield
# tracks over the same span as its twin of the other half, and each pair lies on the same side of s1,
# so the risers of both halves cross s1 alike. s1 has a shield on each side, and gl sits above s1 so
# that its Metal5 exits end before they reach s1's exit stacks. A pair of phase lines (left|right)
# shares one track row split at the bank's centre, the positive half's line on the left, with
# mirrored spans. The phase rows are shielded from each other too, because a complementary pair side
# by side slowed one half's edges more than the other's. Bottom-plate tracks are nearest the array,
# so their Metal5 exits cross no summing-side track.
TRACK_ORDER = ["vdd", "ota.tail", "ota.p1", "ota.p2", "v1", "vin", "v2",
               "shield", "dpb", "shield", "cpl", "shield", "cnl", "shield", "dnb", "shield",
               "vcm", "vbp", "vcp", "vcn", "vbn", "vret", "vcmi",
               "shield", "dpt", "shield", "dnt", "shield", "cpr", "shield", "cnr", "shield", "gl", "shield", "s1",
               "shield", "ota.x", "ota.f1", "ota.f2",
               "shield", "e1|e2", "shield", "p1|p2", "shield", "p1_b|p2_b", "shield", "p2z|p1z", "shield",
               "p2z_b|p1z_b", "shield", "vss"]
MIRRORED = [("dpb", "dnb"), ("cpl", "cnl"), ("dpt", "dnt"), ("cpr", "cnr")]
# gl widens into the shield row beside s1 over this length (um), left of the switch bank. G needs
# about 1.6 fF more coupling between its plates' wiring than Cp and Cn get from theirs for the charge
# to balance in the whole filter (0.19 mV a period of drift that follows the input sign at tt without
# it), and this trims it without touching the mirrored wiring.
GL_TRIM = 16.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "mim": (36, 0),
}
LABEL_TYPE = 25

UNIT = 11.5
GAP = 5.2
PITCH = UNIT + GAP
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
RISER = 0.3
COLUMN = 4.0


class Core:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.risers = []

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=kind))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=LABEL_TYPE))

    def stack(self, x, y, low, high):
        """Vias and landing pads from one metal to a higher one, centred on (x, y)."""
        levels = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
        cuts = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1", "tm1": "tv2"}
        pads = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.31, "tm1": 0.95, "tm2": 1.0}
        cut_half = {"v1": 0.095, "v2": 0.095, "v3": 0.095, "v4": 0.095, "tv1": 0.21, "tv2": 0.45}
        for level in levels[levels.index(low):levels.index(high) + 1]:
            self.square(level, x, y, pads[level])
        for level in levels[levels.index(low):levels.index(high)]:
            self.square(cuts[level], x, y, cut_half[cuts[level]])


# kit PCells

def pcell(kind, params, folder):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    path = folder / f"{name}.gds"
    if not path.exists():
        spec = {"pcell": kind, "params": params, "name": name, "out": str(path)}
        env = os.environ | {"PCELL_SPEC": json.dumps(spec),
                            "KLAYOUT_PATH": os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")}
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).with_name("pcell.py"))], env=env, check=True,
                       stdout=subprocess.DEVNULL)
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        raise SystemExit(f"{path} holds no cell {name}")
    return cells[0]


def shapes(cell, layer):
    """Bounding boxes of a layer's shapes, those that overlap in x taken as one (PCells repeat some)."""
    number, kind = LAYERS[layer]
    boxes = sorted((polygon.bounding_box() for polygon in cell.polygons
                    if polygon.layer == number and polygon.datatype == kind), key=lambda box: box[0][0])
    merged = []
    for (x0, y0), (x1, y1) in boxes:
        if merged and x0 < merged[-1][1][0]:
            (mx0, my0), (mx1, my1) = merged[-1]
            merged[-1] = ((mx0, min(my0, y0)), (max(mx1, x1), max(my1, y1)))
        else:
            merged.append(((x0, y0), (x1, y1)))
    return merged


def um(value):
    return f"{value:g}u"


# transistors

def transistor(core, kind, w, l, ng, x, edge, nets, gate_side, cells, folder, centre=None, flip=False):
    """One PCell with its gate bar, contact and straps on the channel side of the row.

    nets = (gate, even strips, odd strips). Returns the x extent of the device. With centre given the
    active area is centred there and x is ignored. flip swaps the strap depths of the two parities,
    which with the gate on the other side draws the mirror image of a single-finger device.
    """
    device = pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, folder)
    cells[device.name] = device
    finger = round(w / ng, 4)
    toward = -1 if kind == "pmos" else 1
    origin_y = edge if kind == "pmos" else edge - finger
    active = shapes(device, "activ")[0]
    if centre is not None:
        x = centre - (active[0][0] + active[1][0]) / 2
    core.cell.add(gdstk.Reference(device, (x, origin_y)))
    left, right = x + active[0][0], x + active[1][0]
    strips = [(x + box[0][0], x + box[1][0]) for box in shapes(device, "m1")]
    fingers = [(x + box[0][0], x + box[1][0]) for box in shapes(device, "poly")]
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise SystemExit(f"{device.name}: expected {ng + 1} contact strips and {ng} gates")

    def at(offset):
        return edge + toward * offset

    # gate bar and contact
    contact_x = left - 0.6 if gate_side == "left" else right + 0.6
    for x0, x1 in fingers:
        core.box("poly", x0, at(0.1), x1, at(0.66))
    core.box("poly", min(fingers[0][0], contact_x - 0.25), at(0.30), max(fingers[-1][1], contact_x + 0.25), at(0.66))
    core.square("cont", contact_x, at(0.48), 0.08)
    core.box("m1", contact_x - 0.15, at(0.30), contact_x + 0.15, at(0.66))
    core.stack(contact_x, at(0.48), "m1", "m3")
    core.risers.append((nets[0], contact_x, at(0.48)))

    # strips to their straps
    for parity, depth in ((0, 2.06), (1, 1.16)) if flip else ((0, 1.16), (1, 2.06)):
        own = strips[parity::2]
        for x0, x1 in own:
            middle = (x0 + x1) / 2
            core.box("m1", x0, at(0), x1, at(depth + 0.18))
            core.box("m1", middle - 0.15, at(depth - 0.18), middle + 0.15, at(depth + 0.18))
            core.square("v1", middle, at(depth), 0.095)
        first, last = (own[0][0] + own[0][1]) / 2, (own[-1][0] + own[-1][1]) / 2
        core.box("m2", first - 0.2, at(depth - 0.2), last + 0.2, at(depth + 0.2))
        riser_x = (own[len(own) // 2][0] + own[len(own) // 2][1]) / 2
        core.square("v2", riser_x, at(depth), 0.095)
        core.risers.append((nets[1 + parity], riser_x, at(depth)))
    return min(left, contact_x - 0.3), max(right, contact_x + 0.3)


def tap_rail(core, kind, x0, x1, y0, net):
    """A substrate (ptap) or well (ntap) tie along a row, with its M1 rail and a riser at its left end."""
    core.box("activ", x0, y0, x1, y0 + 0.5)
    if kind == "ptap":
        core.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.6)
    x = x0 + 0.25
    while x + 0.08 <= x1 - 0.07:
        core.square("cont", x, y0 + 0.25, 0.08)
        x += 0.5
    core.box("m1", x0, y0 + 0.05, x1, y0 + 0.45)
    core.stack(x0 + 0.3, y0 + 0.25, "m1", "m3")
    core.risers.append((net, x0 + 0.3, y0 + 0.25))


# capacitor array

def unit_origin(column, row, base):
    return column * PITCH, base + row * PITCH


def array(core, base, cells, folder):
    """The units, their plates joined for each net, and the exits as (net, layer, x, lowest y)."""
    unit = pcell("cmim", {"w": um(UNIT), "l": um(UNIT)}, folder)
    cells[unit.name] = unit
    rows = len(ARRAY)
    columns = len(ARRAY[0])
    grid = {}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            inside = 0 <= row < rows and 0 <= column < columns
            grid[column, row] = ARRAY[rows - 1 - row][column] if inside else "X"
            core.cell.add(gdstk.Reference(unit, unit_origin(column, row, base)))

    # centroids match the array's centre
    for letter in PLATES:
        spots = [key for key, value in grid.items() if value == letter]
        centre = (sum(c for c, _ in spots) / len(spots), sum(r for _, r in spots) / len(spots))
        if centre != ((columns - 1) / 2, (rows - 1) / 2):
            raise SystemExit(f"units {letter} are not common-centroid: {centre}")

    def centre(column, row):
        x, y = unit_origin(column, row, base)
        return x + UNIT / 2, y + UNIT / 2

    def bridge_right(column, row, top=True, bottom=True):
        x, y = unit_origin(column, row, base)
        middle = y + UNIT / 2
        if top:
            core.box("tm1", x + UNIT - 0.08, middle - 2, x + PITCH + 0.08, middle + 2)
        if bottom:
            core.box("m5", x + UNIT + 0.6, middle - 2, x + PITCH - 0.6, middle + 2)

    def bridge_up(column, row):
        x, y = unit_origin(column, row, base)
        middle = x + UNIT / 2
        core.box("tm1", middle - 2, y + UNIT - 0.08, middle + 2, y + PITCH + 0.08)
        core.box("m5", middle - 2, y + UNIT + 0.6, middle + 2, y + PITCH - 0.6)

    def gap_x(k):
        """TM2 and M4 lines in the gap left of column k."""
        return k * PITCH - 3.3, k * PITCH - 1.6

    exits = []

    # dummy ring, tied to vss through a TopVia1 and an M5 line below
    for column in range(-1, columns + 1):
        if column < columns:
            bridge_right(column, -1)
            bridge_right(column, rows)
    for row in range(-1, rows + 1):
        if row < rows:
            bridge_up(-1, row)
            bridge_up(columns, row)
    tie_x = 6 * PITCH - GAP / 2
    ring_y = base - PITCH + UNIT / 2
    core.square("tv1", tie_x, ring_y, 0.21)
    core.box("m5", tie_x - 0.5, ring_y, tie_x + 0.5, ring_y - 2)
    exits.append(("vss", "m5", tie_x, ring_y - 2))

    # Every exit of the negative half is the mirror image of the positive half's about the array's
    # centre line, so that both halves' plates pass the same units and lines
    middle_x = (columns - 1) / 2 * PITCH + UNIT / 2

    def mirror(x):
        return 2 * middle_x - x

    # full rows of D units, joined by the lines in the two gaps beside the centre column
    centre_gap = {"P": gap_x(columns // 2), "N": tuple(mirror(x) for x in gap_x(columns // 2))}
    for row in range(rows):
        letters = set(ARRAY[rows - 1 - row])
        if len(letters) != 1:
            continue
        letter = letters.pop()
        for column in range(columns - 1):
            bridge_right(column, row)
        middle = base + row * PITCH + UNIT / 2
        tm2_x, m4_x = centre_gap[letter]
        core.stack(tm2_x, middle, "tm1", "tm2")
        core.square("v4", m4_x, middle, 0.095)
    for letter, (tm2_x, m4_x) in centre_gap.items():
        used = [row for row in range(rows) if ARRAY[rows - 1 - row] == letter * columns]
        highest = base + max(used) * PITCH + UNIT / 2
        core.box("tm2", tm2_x - 1, base - PITCH, tm2_x + 1, highest + 1)
        core.box("m4", m4_x - 0.25, base - PITCH - 2.6, m4_x + 0.25, highest + 0.25)
        exits.append((PLATES[letter][0], "tm2", tm2_x, base - PITCH))
        exits.append((PLATES[letter][1], "m4", m4_x, base - PITCH - 2.6))

    # Centre row: each unit of Cp, G and Cn leaves sideways on its own TM2 (top) and M3 (bottom) line,
    # the left units to the left past the ring and the right units to the right, and the lines drop
    # outside the ring. G's line runs through the row and Cp's and Cn's in the row gaps below and
    # above it, all from over the innermost unit, so G has Cp on one side and Cn on the other over the
    # same run. Each bottom line runs under its own top line, so the lines add the same top-to-bottom
    # coupling to G, Cp and Cn.
    middle_row = [row for row in range(rows) if len(set(ARRAY[rows - 1 - row])) > 1]
    if len(middle_row) != 1:
        raise SystemExit("the array must hold exactly one mixed row")
    row = middle_row[0]
    letters = ARRAY[rows - 1 - row]
    y_centre = base + row * PITCH + UNIT / 2
    side_order = ["A", "G", "B"]
    if sorted(side_order) != sorted({letter for letter in letters if letter != "X"}):
        raise SystemExit("the centre row must hold Cp, G and Cn units only, beside its dummies")
    inner = max(letters.index(letter) for letter in side_order)
    for depth, letter in enumerate(side_order):
        line_y = y_centre + (depth - 1) * PITCH / 2
        land_y = y_centre + (depth - 1) * 4
        drop_x = -PITCH - 3.3 - 6 * depth
        start = centre(inner, row)[0]
        for flip in (False, True):
            place = mirror if flip else (lambda x: x)
            inward = -1 if flip else 1
            column = letters.rindex(letter) if flip else letters.index(letter)
            x_drop, x_start = place(drop_x), place(start)
            x = centre(column, row)[0]
            low, high = min(line_y, land_y), max(line_y, land_y)

            # top plate
            core.box("tm2", x_drop - inward, line_y - 1, x_start + inward, line_y + 1)
            core.box("tm2", x_drop - 1, base - PITCH, x_drop + 1, line_y + 1)
            core.box("tm2", x - 1, low - 1, x + 1, high + 1)
            core.stack(x, land_y, "tm1", "tm2")

            # bottom plate, under the top plate's lines
            core.box("m3", x_drop - 0.25 * inward, line_y - 0.25, x_start + 0.25 * inward, line_y + 0.25)
            core.box("m3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)
            core.box("m4", x_drop - 0.25, base - PITCH - 2.6, x_drop + 0.25, line_y + 0.25)
            core.square("v3", x_drop, line_y, 0.095)
            core.stack(x, land_y, "m3", "m5")
            exits.append((PLATES[letter][0], "tm2", x_drop, base - PITCH))
            exits.append((PLATES[letter][1], "m4", x_drop, base - PITCH - 2.6))

    # dummies of the centre row: the outer ones join the ring, the inner one is shorted and tied under the array
    for column, letter in enumerate(letters):
        if letter != "X":
            continue
        if column == 0:
            bridge_right(-1, row)
        elif column == columns - 1:
            bridge_right(column, row)
        else:
            x, y = unit_origin(column, row, base)
            core.box("tm1", x + UNIT - 0.08, y_centre - 1.5, x + UNIT + 2.42, y_centre + 1.5)
            core.box("m5", x + UNIT + 0.6, y_centre - 1.5, x + UNIT + 2.6, y_centre + 1.5)
            core.square("tv1", x + UNIT + 1.5, y_centre, 0.21)
            x_middle = x + UNIT / 2
            core.square("v4", x_middle, y_centre, 0.095)
            core.box("m4", x_middle - 0.25, ring_y - 0.25, x_middle + 0.25, y_centre + 0.25)
            core.square("v4", x_middle, ring_y, 0.095)

    # bottom-plate exits change to M5 below the ring
    for index, (net, layer, x, y) in enumerate(exits):
        if layer == "m4":
            core.stack(x, y, "m4", "m5")
            exits[index] = (net, "m5", x, y)
    return exits


# the core

def schematic_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(r"^\.subckt\s+integ1\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"{path} has no .subckt integ1")
    return match.group(1).split()


def build(out, folder, schematic):
    folder.mkdir(parents=True, exist_ok=True)
    core = Core("integ1")
    cells = {}

    # nmos row (channel above), pmos row (channel below)
    nmos_edge = 0.0
    switch_x = [2.0 + COLUMN * i for i in range(len(BANK))]
    centre_x = switch_x[CENTRE_SLOT]
    low, high = 1e9, -1e9
    pmos_groups = {}
    rows = {row[0]: row for row in SWITCHES}
    placed = [name for name in BANK if name]
    if sorted(placed) != sorted(rows):
        raise SystemExit("the bank's slots and the switch table differ")

    # nets and their tracks come from the tables, so the rows are placed after the channel height is known
    nets = {net for row in SWITCHES for net in row[5:] if net} | {net for row in OTA for net in row[5:]}
    nets |= {top for top, _ in PLATES.values()} | {bottom for _, bottom in PLATES.values()}
    splits = [tuple(entry.split("|")) for entry in TRACK_ORDER if "|" in entry]
    listed = {net for entry in TRACK_ORDER for net in entry.split("|")}
    order = [f"{entry}.{i}" if entry in ("shield", "space") else entry for i, entry in enumerate(TRACK_ORDER)
             if entry in ("shield", "space") or any(net in nets for net in entry.split("|"))]
    order += sorted(nets - listed)
    channel_bottom = nmos_edge + 2.8
    track_y = {}
    for i, entry in enumerate(order):
        for net in entry.split("|"):
            track_y[net] = channel_bottom + TRACK_PITCH * (len(order) - 1 - i)
    pmos_edge = channel_bottom + TRACK_PITCH * (len(order) - 1) + 2.8

    for slot, name in enumerate(BANK):
        if name is None:
            continue
        _, kind, wn, wp, l, a, b, gate, gate_b = rows[name]
        flip = slot > CENTRE_SLOT
        strips = (b, a) if flip else (a, b)
        if kind in ("tgate", "nmos"):
            span = transistor(core, "nmos", wn, l, 1, None, nmos_edge, (gate,) + strips,
                              "left" if flip else "right", cells, folder, centre=switch_x[slot], flip=flip)
            low, high = min(low, span[0]), max(high, span[1])
        if kind in ("tgate", "pmos"):
            span = transistor(core, "pmos", wp, l, 1, None, pmos_edge, (gate_b if kind == "tgate" else gate,) + strips,
                              "right" if flip else "left", cells, folder, centre=switch_x[slot], flip=flip)
            pmos_groups.setdefault("vdd", []).append(span)
        if kind not in ("tgate", "nmos", "pmos"):
            raise SystemExit(f"{name}: unknown switch kind {kind}")
    nmos_low, nmos_high = low, high

    # ota: pmos after the switches, nmos to the right of every pmos so that no risers meet
    x = switch_x[-1] + COLUMN + 2.0
    for name, kind, w, l, ng, drain, gate, source, bulk in OTA:
        if kind != "pmos":
            continue
        if bulk != "vdd" and bulk not in pmos_groups:
            x += 4.0
        span = transistor(core, "pmos", w, l, ng, x + 1.0, pmos_edge, (gate, source, drain), "left", cells, folder)
        pmos_groups.setdefault(bulk, []).append(span)
        x = span[1] + 1.2
    x += 2.0
    for name, kind, w, l, ng, drain, gate, source, bulk in OTA:
        if kind != "nmos":
            continue
        span = transistor(core, "nmos", w, l, ng, x + 0.3, nmos_edge, (gate, source, drain), "right", cells, folder)
        nmos_low, nmos_high = min(nmos_low, span[0]), max(nmos_high, span[1])
        x = span[1] + 1.2

    # wells and ties
    tallest_p = max(max(row[3] for row in SWITCHES if row[3]), max(row[2] / row[4] for row in OTA if row[1] == "pmos"))
    tallest_n = max(max(row[2] for row in SWITCHES if row[2]), max(row[2] / row[4] for row in OTA if row[1] == "nmos"))
    for bulk, spans in pmos_groups.items():
        x0, x1 = min(s[0] for s in spans) - 1.5, max(s[1] for s in spans) + 0.5
        tap_y = pmos_edge + tallest_p + 1.2
        core.box("nwell", x0 - 0.4, pmos_edge - 0.31, x1 + 0.4, tap_y + 0.9)
        tap_rail(core, "ntap", x0, x1, tap_y, bulk)
    ptap_y = nmos_edge - tallest_n - 1.7
    tap_rail(core, "ptap", nmos_low - 1.5, nmos_high + 0.5, ptap_y, "vss")
    nwell_top = pmos_edge + tallest_p + 1.2 + 0.9

    # capacitor array above the pmos row
    base = nwell_top + 8.0 + PITCH
    exits = array(core, base, cells, folder)

    # risers and exits to their tracks
    reach = {}
    for net, x, y in core.risers:
        if net not in track_y:
            raise SystemExit(f"no track for {net}")
        target = track_y[net]
        core.box("m3", x - RISER / 2, min(y, target) - 0.15, x + RISER / 2, max(y, target) + 0.15)
        core.square("v3", x, target, 0.095)
        reach.setdefault(net, []).append(x)
    for net, layer, x, y in exits:
        target = track_y[net]
        if layer == "tm2":
            core.box("tm2", x - 1, target - 1, x + 1, y)
            core.stack(x, target, "m4", "tm2")
        else:
            core.box("m5", x - 0.3, target - 0.3, x + 0.3, y)
            core.stack(x, target, "m4", "m5")
        reach.setdefault(net, []).append(x)
    check_risers(core.risers, track_y)

    # mirrored pairs run over the same span
    for first, second in MIRRORED:
        both = reach[first] + reach[second]
        reach[first] = reach[second] = [min(both), max(both)]

    # split rows: each half's segment is the mirror image of the other's, and they stay apart at the centre
    for left, right in splits:
        if left not in reach or right not in reach:
            raise SystemExit(f"split row {left}|{right} lacks a half")
        start = min(min(reach[left]), 2 * centre_x - max(reach[right]))
        end = max(max(reach[left]), 2 * centre_x - min(reach[right]))
        if end + 0.55 > centre_x:
            raise SystemExit(f"{left} reaches {end:.2f}, over the centre of its split row at {centre_x:.2f}")
        reach[left] = [start, end]
        reach[right] = [2 * centre_x - end, 2 * centre_x - start]

    # shields, tied to vss by a Metal3 strap left of every riser
    shields = [net for net in order if net.startswith("shield.")]
    strap_x = min(x for _, x, _ in core.risers) - 1.2
    left = min(strap_x, min(x for xs in reach.values() for x in xs))
    right = max(x for xs in reach.values() for x in xs)
    trim = order[order.index("gl") + 1]
    if not trim.startswith("shield.") or order[order.index("gl") + 2] != "s1":
        raise SystemExit("gl, a shield and s1 must follow each other in the track field")
    trim_end = strap_x - 1.0
    trim_start = trim_end - GL_TRIM
    for net in shields:
        y0, y1 = track_y[net] - TRACK_WIDTH / 2, track_y[net] + TRACK_WIDTH / 2
        if net == trim:
            core.box("m4", left - 0.4, y0, trim_start - 0.5, y1)
            core.box("m4", trim_end + 0.5, y0, right + 0.4, y1)
            core.box("m4", trim_start, y0, trim_end, track_y["gl"] + TRACK_WIDTH / 2)
        else:
            core.box("m4", left - 0.4, y0, right + 0.4, y1)
        core.square("v3", strap_x, track_y[net], 0.095)
    lowest = track_y["vss"]
    core.box("m3", strap_x - RISER / 2, lowest - 0.15, strap_x + RISER / 2, max(track_y[net] for net in shields) + 0.15)
    core.square("v3", strap_x, lowest, 0.095)
    reach["vss"].append(strap_x)

    # tracks, labelled where they are ports
    ports = schematic_ports(schematic)
    for net, xs in reach.items():
        y = track_y[net]
        core.box("m4", min(xs) - 0.4, y - TRACK_WIDTH / 2, max(xs) + 0.4, y + TRACK_WIDTH / 2)
        if net in ports:
            core.label("m4", net, min(xs) - 0.2, y)
    missing = [port for port in ports if port not in reach]
    if missing:
        raise SystemExit(f"ports with no track: {' '.join(missing)}")
    unknown = sorted(net for net in reach if "." not in net and net not in ports and net not in
                     {top for top, _ in PLATES.values()} | {bottom for _, bottom in PLATES.values()})
    if unknown:
        print(f"note: nets that are neither ports nor plates: {' '.join(unknown)}", file=sys.stderr)

    library = gdstk.Library("integ1")
    library.add(core.cell, *cells.values())
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return core


def check_risers(risers, track_y):
    """Two M3 risers of different nets must not meet."""
    spans = [(net, x, min(y, track_y[net]) - 0.15, max(y, track_y[net]) + 0.15) for net, x, y in risers]
    for i, (net, x, y0, y1) in enumerate(spans):
        for other, ox, oy0, oy1 in spans[i + 1:]:
            if net != other and abs(x - ox) < RISER + 0.21 and y0 < oy1 + 0.21 and oy0 < y1 + 0.21:
                raise SystemExit(f"risers of {net} and {other} meet at x = {x:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/integ1.gds")
    parser.add_argument("--pcells", type=Path, default=ROOT / "build/layout/pcells")
    parser.add_argument("--schematic", type=Path, default=ROOT / "ip/integ1.spice")
    args = parser.parse_args()
    build(args.out, args.pcells, args.schematic)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
