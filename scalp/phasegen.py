"""Phase generator check: every output against its function of the sampled inputs.

Samples are taken every 5 ns, except within SKIP on either side of an input edge, which is more
than the bench's largest time step, and a level counts only above 90% or below 10% of the supply.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import waves

INPUTS = ("ph1", "ph2", "ph1e", "ph2e", "run", "selp", "seln", "cfsel")
SPACING = 5e-9
SKIP = 12e-9


class PhasegenError(RuntimeError):
    pass


def functions(level):
    """Expected output levels (booleans) from the input levels."""
    ph1, ph2, ph1e, ph2e = level["ph1"], level["ph2"], level["ph1e"], level["ph2e"]
    run, selp, seln, cfsel = level["run"], level["selp"], level["seln"], level["cfsel"]
    z = ~run
    p1, p2, e1, e2 = ph1 & run, ph2 & run, ph1e & run, ph2e & run
    out = {"z": z, "p1": p1, "p2": p2, "e1": e1, "e2": e2,
           "p1z": ph1 | z, "p2z": ph2 | z, "e1z": ph1e | z, "park": ~(p1 | p2),
           "cfaon": run & ~cfsel, "cfbon": run & cfsel,
           "cfaclr": ((ph1 | ph2) & cfsel) | z, "cfbclr": ((ph1 | ph2) & ~cfsel) | z}
    for half, phase, early, select in (("p", p1, e1, selp), ("n", p2, e2, seln)):
        out[f"a{half}0s"] = phase & ~select
        out[f"a{half}1s"] = phase & select
        out[f"a{half}0se"] = (early & ~select) | z
        out[f"a{half}1se"] = (early & select) | z
        out[f"a{half}0dz"] = (phase & select) | z
        out[f"a{half}1dz"] = (phase & ~select) | z
    for name in list(out):
        out[f"{name}_b"] = ~out[name]
    return out


def check(data, vdd):
    """Number of wrong output samples and number of samples taken."""
    time = data["time"]
    instants = np.arange(time[0] + SPACING, time[-1], SPACING)
    edges = np.concatenate([waves.crossings(time, data[name], vdd / 2, edge)
                            for name in INPUTS for edge in ("rise", "fall")])
    if edges.size == 0:
        raise PhasegenError("no input edge in the run")
    edges.sort()
    position = np.searchsorted(edges, instants)
    after = np.abs(instants - edges[np.clip(position - 1, 0, edges.size - 1)])
    before = np.abs(edges[np.clip(position, 0, edges.size - 1)] - instants)
    instants = instants[(after > SKIP) & (before > SKIP)]
    level = {}
    for name in INPUTS:
        value = waves.at(time, data[name], instants)
        if np.any((value > 0.1 * vdd) & (value < 0.9 * vdd)):
            raise PhasegenError(f"input {name} between levels away from its edges")
        level[name] = value > vdd / 2
    if level["run"].all() or not level["run"].any():
        raise PhasegenError("run must be seen both low and high")
    wrong = 0
    for name, expected in functions(level).items():
        if name not in data:
            raise PhasegenError(f"no output {name}")
        value = waves.at(time, data[name], instants)
        good = np.where(expected, value > 0.9 * vdd, value < 0.1 * vdd)
        wrong += int(np.count_nonzero(~good))
    return wrong, instants.size


def park_delay(data, vdd):
    """Shortest time from an early phase's fall to the park switch closing after it.

    The park switch closes when park_b falls (its pmos) or park rises (its nmos), whichever is
    first; every summing-side and sampling switch has opened by the early phase's fall.
    """
    time = data["time"]
    early = np.sort(np.concatenate([waves.crossings(time, data[name], vdd / 2, "fall")
                                    for name in ("e1", "e2")]))
    closing = np.sort(np.concatenate([waves.crossings(time, data["park"], vdd / 2, "rise"),
                                      waves.crossings(time, data["park_b"], vdd / 2, "fall")]))
    if early.size == 0 or closing.size == 0:
        raise PhasegenError("no early-phase fall or park closing in the run")
    delays = []
    for fall in early:
        later = closing[closing > fall]
        if later.size:
            delays.append(later[0] - fall)
    if not delays:
        raise PhasegenError("the park switch never closes after an early phase")
    return float(min(delays))


def read(path):
    raw = waves.read(path)
    return {name.removeprefix("v(").removesuffix(")"): value for name, value in raw.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read(folder / "phasegen.dat")
    if "vdd" not in data:
        raise PhasegenError("no vdd column")
    vdd = float(np.median(data["vdd"]))
    wrong, count = check(data, vdd)
    print(f"phase_samples = {count}")
    print(f"phase_errors = {wrong}")
    print(f"park_after_early_ns = {park_delay(data, vdd) * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PhasegenError, waves.WaveError) as error:
        print(f"phasegen: {error}", file=sys.stderr)
        sys.exit(1)
