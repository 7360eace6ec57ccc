"""Datasheet plots from bench runs and the model's response record."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import lfilter

from . import fit, response, sampling, step, waves

IDEAL_NUMERATOR = [0.0, 0.0, -8 / 783]
IDEAL_DENOMINATOR = [1.0, -50 / 27, 25 / 29]
TRIM_LIMIT_MV = 3.0
SAMPLE_NAME = re.compile(r"(?P<corner>.+)_temp_(?P<temp>-?\d+(?:\.\d+)?)_sample_(?P<sample>\d+)")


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


def plot_response(source, target, runs=None):
    table = response.read_csv(source)
    transistor = response.stopband_runs(runs) if runs else {}
    frequency = table["frequency_hz"]
    fine = np.geomspace(frequency[0], frequency[-1], 800)
    stopband = response.stopband_tone()[0]
    ideal_stopband = float(response.decibels(response.ideal(stopband))[0])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=(2, 1))
    top.semilogx(fine, response.decibels(response.ideal(fine)), "-", color="black", linewidth=0.8,
                 label="ideal H(z)")
    top.semilogx(frequency, table["model_gain_db"], "o", color="C0", markersize=3, label="model")
    bottom.semilogx(frequency, table["difference_db"], "o-", color="C0", markersize=3, linewidth=0.8,
                    label="model")
    for index, (corner, atten) in enumerate(sorted(transistor.items())):
        style = {"marker": "sD^v<>"[index % 6], "color": f"C{index % 9 + 1}", "linestyle": "none",
                 "markersize": 5, "fillstyle": "none", "label": f"transistors, {corner}"}
        top.plot(stopband, -atten, **style)
        bottom.plot(stopband, -atten - ideal_stopband, **style)

    top.set_ylabel("gain (dB)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(alpha=0.3, which="both")
    bottom.axhline(0.0, color="black", linewidth=0.5)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("against ideal (dB)")
    if transistor:
        bottom.legend(loc="best", fontsize=7)
    bottom.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"wrote {target}")


def trim_offsets(folder):
    """{run name: (pre-trim, trimmed offset in mV)} from the trim bench's post.log files."""
    folder = Path(folder)
    if not folder.is_dir():
        raise response.ResponseError(f"{folder}: no such run folder")
    bench = folder if folder.name == "trim" else folder / "trim"
    logs = sorted(bench.glob("*/post.log"))
    if not logs:
        raise response.ResponseError(f"{folder} holds no trim/*/post.log")
    offsets = {}
    for log in logs:
        values = response.log_figures(log, ["offset_pretrim_mv", "offset_trimmed_mv"])
        offsets[log.parent.name] = (values["offset_pretrim_mv"], values["offset_trimmed_mv"])
    return offsets


def group_offsets(offsets):
    """Mismatch samples by temperature, and the nominal corners by name."""
    samples, nominal = {}, {}
    for name, pair in offsets.items():
        match = SAMPLE_NAME.fullmatch(name)
        if match:
            samples.setdefault(float(match.group("temp")), []).append(pair)
        else:
            nominal[name] = pair
    return samples, nominal


def plot_offsets(folder, target):
    offsets = trim_offsets(folder)
    samples, nominal = group_offsets(offsets)
    pretrim = np.array([pair[0] for pair in offsets.values()])
    trimmed = np.array([pair[1] for pair in offsets.values()])

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for index, temp in enumerate(sorted(samples)):
        marker = "ox+*"[index % 4]
        points = np.array(samples[temp])
        axes.plot(points[:, 0], points[:, 1], marker, markersize=5, fillstyle="none",
                  label=f"mismatch samples, {temp:g} C ({len(points)})")
    for index, name in enumerate(sorted(nominal)):
        marker = "sD^v<>"[index % 6]
        axes.plot(*nominal[name], marker, markersize=6, label=f"{name}, nominal")

    for sign in (1, -1):
        axes.axhline(sign * TRIM_LIMIT_MV, color="red", linestyle="--", linewidth=0.8,
                     label=f"limit +/-{TRIM_LIMIT_MV:g} mV" if sign > 0 else None)
    axes.axhline(0.0, color="black", linewidth=0.5)
    span = max(np.max(np.abs(pretrim)), 1.0) * 1.1
    height = max(1.5 * TRIM_LIMIT_MV, 1.1 * np.max(np.abs(trimmed)))
    axes.set_xlim(-span, span)
    axes.set_ylim(-height, height)
    axes.set_xlabel("offset before trim (mV)")
    axes.set_ylabel("offset after trim (mV)")
    axes.legend(loc="best", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)

    print(f"runs = {len(offsets)}")
    print(f"offset_trimmed_min_mv = {np.min(trimmed):.6g}")
    print(f"offset_trimmed_max_mv = {np.max(trimmed):.6g}")
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["step", "response", "offsets"])
    parser.add_argument("source", help="run folder, or the response record for the response plot")
    parser.add_argument("target")
    parser.add_argument("--netlist", default="schematic", help="what the run simulated, for the legend")
    parser.add_argument("--runs", help="sign-off run folder whose stopband figures go on the response plot")
    arguments = parser.parse_args()
    if arguments.kind == "step":
        plot_step(arguments.source, arguments.target, arguments.netlist)
        return 0
    try:
        if arguments.kind == "response":
            plot_response(arguments.source, arguments.target, arguments.runs)
        else:
            plot_offsets(arguments.source, arguments.target)
    except response.ResponseError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
