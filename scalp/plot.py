"""Datasheet plots from bench waveforms."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import lfilter

from . import fit, sampling, step, waves

IDEAL_NUMERATOR = [0.0, 0.0, -8 / 783]
IDEAL_DENOMINATOR = [1.0, -50 / 27, 25 / 29]


def find(folder, name):
    found = sorted(Path(folder).rglob(name))
    if not found:
        raise waves.WaveError(f"no {name} below {folder}")
    return found[0]


def plot_step(folder, target, netlist):
    data = waves.read(find(folder, "step.dat"), step.COLUMNS)
    vdd = sampling.supply(data)
    drive, output, edges = sampling.drive_and_output(data, vdd)
    count = edges.size
    first = step.step_index(drive)
    window = slice(first - step.BEFORE, first + step.FIT_PERIODS)
    result = fit.fit_step(drive[window], output[window])
    periods = np.arange(count) + 1

    ideal = lfilter(IDEAL_NUMERATOR, IDEAL_DENOMINATOR, drive - drive[0]) + result.level
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=False)
    top.plot(periods, output * 1e3, ".", markersize=2, label=f"{netlist}, sampled on the SAR load")
    top.plot(periods, ideal * 1e3, "-", linewidth=0.8, label="ideal H(z)")
    top.set_xlabel("active period")
    top.set_ylabel("vout - vcm (mV)")
    top.legend(loc="best", fontsize=8)
    top.grid(alpha=0.3)

    frequency = np.logspace(2, np.log10(60e3), 400)
    measured = np.abs(result.response(frequency, step.RATE))
    reference = fit.Fit(np.array(IDEAL_NUMERATOR), np.array(IDEAL_DENOMINATOR), 0.0, 0.0)
    bottom.semilogx(frequency, 20 * np.log10(measured), label=f"fit, f3db {result.f3db(step.RATE) / 1e3:.3f} kHz")
    bottom.semilogx(frequency, 20 * np.log10(np.abs(reference.response(frequency, step.RATE))), "--", linewidth=0.8, label="ideal H(z)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("gain (dB)")
    bottom.set_ylim(-60, 5)
    bottom.legend(loc="best", fontsize=8)
    bottom.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["step"])
    parser.add_argument("folder")
    parser.add_argument("target")
    parser.add_argument("--netlist", default="schematic", help="what the run simulated, for the legend")
    arguments = parser.parse_args()
    plot_step(arguments.folder, arguments.target, arguments.netlist)


if __name__ == "__main__":
    main()
