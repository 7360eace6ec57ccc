"""Comparator bench figures: wrong decisions near zero, with and without the SAR kick."""

import os
from pathlib import Path

import numpy as np

from . import decisions, sampling, waves

COLUMNS = ("time", "vdd", "clk", "ph2e", "rstn", "vcm", "kicked", "quiet", "kicked_cmp", "quiet_cmp",
           "kicked_stb", "quiet_stb")
# inputs are +/-1 mV or larger; the margin leaves room for the switch charge on the hold capacitor
THRESHOLD = 0.5e-3
SMALL = 1.5e-3
CASES = ("kicked", "quiet")
# decisions on the bench's +/-0.3 mV inputs, counted from the first strobe, each strobed right
# after a clear decision of the other sign. They are judged against the sign of vout - vcm as read,
# because at fast the kicked input sits about 0.25 mV below the quiet one.
AFTER_OPPOSITE = (14, 16, 18, 20)


def figures(data, vdd):
    release = sampling.edges(data, "rstn", "rise", vdd)
    if release.size == 0:
        raise decisions.DecisionError("rst_n never rises")

    values = {}
    total_wrong = 0
    total_after = 0
    stray = 0
    for case in CASES:
        strobe, register = decisions.strobes(data, vdd, after=release[0], node=f"{case}_stb")
        inputs, decided = decisions.read(data, vdd, case, f"{case}_cmp", strobe, register)
        counted = np.abs(inputs) > THRESHOLD
        wrong = decisions.wrong(inputs, decided, THRESHOLD)
        total_wrong += wrong
        values[f"{case}_decisions"] = float(np.count_nonzero(counted))
        values[f"{case}_small_decisions"] = float(np.count_nonzero(counted & (np.abs(inputs) < SMALL)))
        values[f"{case}_wrong_decisions"] = float(wrong)

        if inputs.size <= max(AFTER_OPPOSITE):
            raise decisions.DecisionError(f"{inputs.size} decisions on {case}, {max(AFTER_OPPOSITE) + 1} needed")
        chosen = list(AFTER_OPPOSITE)
        after_wrong = decisions.wrong(inputs[chosen], decided[chosen], 0.0)
        total_after += after_wrong
        values[f"{case}_after_opposite_wrong_decisions"] = float(after_wrong)

        stray += decisions.off_edge(data, vdd, node=f"{case}_stb")
        for index, (value, high) in enumerate(zip(inputs, decided)):
            values[f"{case}_input{index}_mv"] = value * 1e3
            values[f"{case}_decision{index}"] = float(high)
    values["wrong_decisions"] = float(total_wrong)
    values["after_opposite_wrong_decisions"] = float(total_after)
    values["off_edge_strobes"] = float(stray)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "comparator.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
