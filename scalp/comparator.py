"""Comparator bench figures: wrong decisions near zero, with and without the SAR kick."""

import os
from pathlib import Path

import numpy as np

from . import decisions, sampling, waves

COLUMNS = ("time", "vdd", "clk", "ph2e", "rstn", "vcm", "kicked", "quiet", "kicked_cmp", "quiet_cmp")
# inputs are +/-1 mV or larger; the margin leaves room for the switch charge on the hold capacitor
THRESHOLD = 0.5e-3
SMALL = 1.5e-3
CASES = ("kicked", "quiet")


def figures(data, vdd):
    release = sampling.edges(data, "rstn", "rise", vdd)
    if release.size == 0:
        raise decisions.DecisionError("rst_n never rises")
    # the first strobe after a whole auto-zero phase
    first_ph2e = sampling.edges(data, "ph2e", "rise", vdd, after=release[0])
    if first_ph2e.size == 0:
        raise decisions.DecisionError("no ph2 after reset release")
    strobe, register = decisions.strobes(data, vdd, after=first_ph2e[0])

    values = {}
    total_wrong = 0
    for case in CASES:
        inputs, decided = decisions.read(data, vdd, case, f"{case}_cmp", strobe, register)
        counted = np.abs(inputs) > THRESHOLD
        wrong = decisions.wrong(inputs, decided, THRESHOLD)
        total_wrong += wrong
        values[f"{case}_decisions"] = float(np.count_nonzero(counted))
        values[f"{case}_small_decisions"] = float(np.count_nonzero(counted & (np.abs(inputs) < SMALL)))
        values[f"{case}_wrong_decisions"] = float(wrong)
        for index, (value, high) in enumerate(zip(inputs, decided)):
            values[f"{case}_input{index}_mv"] = value * 1e3
            values[f"{case}_decision{index}"] = float(high)
    values["wrong_decisions"] = float(total_wrong)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "comparator.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
