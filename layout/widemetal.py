"""Space beside wide lines on Metal1 to Metal5 and TopMetal2.

A wide part is one that stays after shrinking a layer by half the width limit and growing it back.
Two edges facing each other closer than the space, over a run of at least the run limit, break the
rule where one of them lies on a wide part. Prints the count as wide_space_violations.
"""

import math

import klayout.db as db

from gdsread import command, region

# layer, GDS number, wider than (um), run above (um), space at least (um)
RULES = [
    ("M1.e", 8, 0.3, 1.0, 0.22),
    ("M1.f", 8, 10.0, 10.0, 0.6),
    *((f"M{n}.e", number, 0.39, 1.0, 0.24) for n, number in ((2, 10), (3, 30), (4, 50), (5, 67))),
    *((f"M{n}.f", number, 10.0, 10.0, 0.6) for n, number in ((2, 10), (3, 30), (4, 50), (5, 67))),
    ("TM2.bR", 134, 5.0, 50.0, 5.0),
]


def wide_parts(shapes, width, dbu):
    half = math.floor(width / dbu / 2) + 1
    return shapes.sized(-half).sized(half) & shapes


def on_wide(edge, near):
    return not db.Region(db.Box(edge.p1, edge.p2).enlarged(1, 1)).inside(near).is_empty()


def violations(layout, cell):
    dbu, found = layout.dbu, []
    if all(region(layout, cell, number).is_empty() for _, number, *_ in RULES):
        raise ValueError("no metal on Metal1 to Metal5 or TopMetal2: nothing to check")
    for name, number, width, run, space in RULES:
        shapes = region(layout, cell, number)
        wide = wide_parts(shapes, width, dbu)
        if wide.is_empty():
            continue
        near = wide.sized(1)
        pairs = shapes.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu))
        for pair in pairs.each():
            if on_wide(pair.first, near) or on_wide(pair.second, near):
                found.append((name, pair.bbox().to_dtype(dbu), space))
    return found


def describe(layout, item):
    name, box, space = item
    return (f"{name}: under {space:g} um beside a wide line at ({box.left:.2f}, {box.bottom:.2f}) "
            f"to ({box.right:.2f}, {box.top:.2f})")


if __name__ == "__main__":
    command(violations, describe, "wide_space_violations")
