"""LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

N+ is Activ that neither pSD nor NWell covers. A substrate tie is contacted Activ under pSD,
outside every NWell. Prints the uncovered N+ areas as lu_b_violations.
"""

from gdsread import command, region

REACH_UM = 20.0


def violations(layout, cell):
    activ, psd, nwell, cont = (region(layout, cell, number) for number in (1, 14, 31, 6))
    n_plus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    if n_plus.is_empty():
        raise ValueError("no N+ area outside a well: nothing to check")
    reach = round(REACH_UM / layout.dbu)
    covered = ties.sized(reach, reach, 2)
    return list((n_plus - covered).each())


def describe(layout, polygon):
    box = polygon.bbox().to_dtype(layout.dbu)
    return (f"LU.b: N+ at ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) "
            f"lies over {REACH_UM:g} um from a substrate tie")


if __name__ == "__main__":
    command(violations, describe, "lu_b_violations")
