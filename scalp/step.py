"""Step bench figures: -3 dB frequency and DC gain from a second-order fit."""

import os
from pathlib import Path

import numpy as np

from . import decisions, fit, sampling, waves

RATE = 120e3
# 100 periods after the step, 833 us: the poles' envelope exp(-zeta wn t) of the 2 kHz Butterworth
# has fallen to 6e-4 by its end, and on the four step runs of a CI run a 150-period fit read the
# same -3 dB frequency within 0.0001 kHz and DC gain within 0.0003 dB
FIT_PERIODS = 100
BEFORE = 5
COLUMNS = ("time", "vdd", "clk", "ph1", "ph1e", "ph2", "ph2e", "run", "selp", "seln", "sar", "vout", "cmp", "stb",
           "vin", "vcm", "s3", "ap0", "ap1", "an0", "an1")


def step_index(drive):
    """First sample after the input step, found from the samples themselves."""
    span = drive.max() - drive.min()
    if span < 1e-3:
        raise fit.FitError(f"no step in the input (span {span * 1e3:.3f} mV)")
    first = drive[0]
    moved = np.nonzero(np.abs(drive - first) > span / 2.0)[0]
    return int(moved[0])


def figures(data, vdd):
    drive, output, edges = sampling.drive_and_output(data, vdd)
    count = edges.size

    first = step_index(drive)
    if first < BEFORE:
        raise fit.FitError(f"the step comes {first} periods into the run, before the output is steady")
    if count - first < FIT_PERIODS:
        raise fit.FitError(f"only {count - first} periods after the step, {FIT_PERIODS} needed")
    window = slice(first - BEFORE, first + FIT_PERIODS)
    result = fit.fit_step(drive[window], output[window])

    gain = result.dc_gain()
    held = max(
        sampling.held_change(data, vdd, "ap0", "ph1", "selp", 0),
        sampling.held_change(data, vdd, "ap1", "ph1", "selp", 1),
        sampling.held_change(data, vdd, "an0", "ph2", "seln", 0),
        sampling.held_change(data, vdd, "an1", "ph2", "seln", 1),
    )
    return {
        "f3db_khz": result.f3db(RATE) / 1e3,
        "dc_gain_db": 20.0 * np.log10(abs(gain)),
        "dc_gain_sign": float(np.sign(gain)),
        "fit_rms_mv": result.rms_error * 1e3,
        "step_mv": (drive[first + FIT_PERIODS - 1] - drive[first - 1]) * 1e3,
        "vout_final_mv": (output[first + FIT_PERIODS - 1] - output[first - 1]) * 1e3,
        "s3_min_v": sampling.active_min(data, "s3", vdd),
        "a_held_change_mv": held * 1e3,
        "wrong_decisions": decisions.search_wrong(data, vdd),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "step.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
