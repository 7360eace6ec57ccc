"""Frequency response of the real-number model from 10 Hz to 60 kHz against the ideal H(z), with
the transistor stopband figures beside it."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import freqz

from . import model

# the testbench period is a whole number of ps, 0.4 ppm short of 1/120 kHz, and every tone is
# made coherent with that period
PERIOD = 8333330e-12
RATE = 1.0 / PERIOD

# the testbench's vout column against its vin column, so one period beyond H(z)
IDEAL_NUMERATOR = (0.0, 0.0, -8 / 783)
IDEAL_DENOMINATOR = (1.0, -50 / 27, 25 / 29)

LOWEST = 10.0
HIGHEST = 60e3
POINTS = 30
PASSBAND = 2e3
STOPBAND = 20e3
TONE_V = 0.1
TONE_FROM = 29.75
SETTLE = 600
CYCLES = 4
SAMPLES = 2000
COHERENCE = 1e-6
DEFAULT_VDD = 1.2
COLUMNS = ("frequency_hz", "model_gain_db", "model_phase_deg", "ideal_gain_db", "ideal_phase_deg", "difference_db")


class ResponseError(RuntimeError):
    pass


# tones

def coherent(target, rate=RATE, cycles=CYCLES, samples=SAMPLES):
    """(frequency, tone periods, window in samples) of the coherent tone nearest target.

    The window holds at least cycles tone periods and at least samples samples, and the two
    counts share no factor, so no harmonic of the tone folds onto its own bin.
    """
    if not 0 < target < rate / 2:
        raise ResponseError(f"a tone of {target:g} Hz is not between 0 and half the sample rate")
    periods = max(cycles, math.ceil(samples * target / rate))
    nearest = round(periods * rate / target)
    for offset in range(nearest):
        for window in (nearest + offset, nearest - offset):
            if window > 2 * periods and window >= samples and math.gcd(periods, window) == 1:
                return periods * rate / window, periods, window
    raise ResponseError(f"no coherent window for a tone of {target:g} Hz")


def stopband_tone(rate=RATE, samples=SAMPLES):
    """The 20 kHz tone of the stopband bench, six samples a period."""
    cycle = round(rate / STOPBAND)
    periods = math.ceil(samples / cycle)
    return rate / cycle, periods, periods * cycle


def sweep(rate=RATE):
    # 60 kHz is half the sample rate, where the sampled tone carries no phase and its amplitude
    # depends on where the samples fall, so coherent() stops at the highest tone below it
    tones = [coherent(target, rate) for target in np.geomspace(LOWEST, HIGHEST, POINTS)]

    # the stopband point repeats every six samples as in the transistor bench, so its fifth
    # harmonic folds onto it, which at 0.1 V is far below the difference that is read
    tones.append(stopband_tone(rate))
    return sorted(set(tones))


# measurement

def complex_gain(drive, output, periods):
    """Output over drive at the tone that completes periods cycles in the record."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.ndim != 1 or drive.shape != output.shape:
        raise ResponseError("drive and output must be sequences of the same length")
    if periods < 1 or 2 * periods >= drive.size:
        raise ResponseError(f"{periods} tone periods in {drive.size} samples is no tone below half the rate")
    basis = np.exp(-2j * np.pi * periods * np.arange(drive.size) / drive.size)
    tone_in = np.sum(drive * basis)
    if abs(tone_in) <= 0:
        raise ResponseError("no tone at the input")
    return np.sum(output * basis) / tone_in


def tone_amplitude(drive, periods):
    """Amplitude of the tone, and what is left of the drive without it, relative to it."""
    drive = np.asarray(drive, dtype=float)
    count = np.arange(drive.size)
    basis = np.exp(2j * np.pi * periods * count / drive.size)
    component = 2.0 * np.sum(drive * np.conj(basis)) / drive.size
    rebuilt = np.real(component * basis) + np.mean(drive)
    amplitude = abs(component)
    if amplitude <= 0:
        return 0.0, math.inf
    return amplitude, float(np.max(np.abs(drive - rebuilt)) / amplitude)


def measure_tone(tone, params, vdd, folder, runner=None):
    runner = runner or model.run_model
    frequency, periods, window = tone
    start = math.ceil(TONE_FROM) + SETTLE
    count = start + window
    name = f"tone_{frequency:.0f}hz"
    arguments = ["+mode=tone", f"+tone_v={TONE_V}", f"+tone_hz={frequency:.15g}", f"+tone_from={TONE_FROM}",
                 f"+periods={count}"]
    data = runner("icarus", params, vdd, folder, name, arguments)
    for column in ("vin", "vout", "cal_done"):
        if column not in data:
            raise ResponseError(f"{name}: no {column} column")
    if data["vin"].size < count:
        raise ResponseError(f"{name}: {data['vin'].size} samples written, {count} asked for")
    if not np.all(data["cal_done"][start - SETTLE:count] > 0):
        raise ResponseError(f"{name}: calibration is not done when the tone starts")

    drive = data["vin"][start:count]
    output = data["vout"][start:count]
    amplitude, left = tone_amplitude(drive, periods)
    if abs(amplitude - TONE_V) > 1e-3 * TONE_V:
        raise ResponseError(f"{name}: the sampled input tone is {amplitude * 1e3:.4g} mV, not {TONE_V * 1e3:g} mV")
    if left > COHERENCE:
        raise ResponseError(f"{name}: the input is not coherent with the window ({left:.2g} of the tone left over)")
    return complex_gain(drive, output, periods)


def ideal(frequency, rate=RATE):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    _, response = freqz(IDEAL_NUMERATOR, IDEAL_DENOMINATOR, worN=2 * np.pi * frequency / rate)
    return response


def decibels(gain):
    return 20.0 * np.log10(np.abs(gain))


def degrees(gain):
    angle = np.degrees(np.angle(gain))
    return np.where(angle <= -180.0, angle + 360.0, angle)


def record(params, vdd, folder, runner=None, tones=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tones = sweep() if tones is None else tones
    frequency = np.array([tone[0] for tone in tones])
    measured = np.array([measure_tone(tone, params, vdd, folder, runner) for tone in tones])
    reference = ideal(frequency)
    return {
        "frequency_hz": frequency,
        "model_gain_db": decibels(measured),
        "model_phase_deg": degrees(measured),
        "ideal_gain_db": decibels(reference),
        "ideal_phase_deg": degrees(reference),
        "difference_db": decibels(measured) - decibels(reference),
    }


def write_csv(table, path):
    path = Path(path)
    lines = [",".join(COLUMNS)]
    for index in range(table["frequency_hz"].size):
        lines.append(",".join(f"{table[name][index]:.10g}" for name in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ResponseError(f"{path}: empty record")
    names = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ResponseError(f"{path}: columns {', '.join(missing)} missing")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ResponseError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ResponseError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ResponseError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ResponseError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# figures

def corner(frequency, gain_db):
    """First frequency at which the gain is 3 dB under its value at the lowest frequency, linear
    in the logarithm of the frequency between the points either side."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 2:
        raise ResponseError("frequency and gain must be sequences of the same length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ResponseError("the frequencies must be positive and rise")
    level = gain_db[0] - 3.0
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0:
        raise ResponseError("the gain never falls 3 dB under its low-frequency value")
    upper = below[0]
    lower = upper - 1
    share = (gain_db[lower] - level) / (gain_db[lower] - gain_db[upper])
    return float(np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower])))


def model_corner(frequency, difference_db, points=20000):
    """-3 dB frequency of the model from its sweep.

    The gain bends too much between sweep points near the corner to be interpolated (2% low
    with straight lines), so the difference to the ideal, which is smooth, is interpolated
    onto a fine grid instead and added to the ideal there.
    """
    frequency = np.asarray(frequency, dtype=float)
    fine = np.geomspace(frequency[0], frequency[-1], points)
    difference = CubicSpline(np.log(frequency), np.asarray(difference_db, dtype=float))(np.log(fine))
    return corner(fine, decibels(ideal(fine)) + difference)


def figures(table):
    frequency = table["frequency_hz"]
    difference = table["difference_db"]

    def largest(mask):
        if not np.any(mask):
            raise ResponseError("no sweep point in the range")
        chosen = difference[mask]
        return float(chosen[np.argmax(np.abs(chosen))])

    stop = np.nonzero(np.abs(frequency - STOPBAND) < 1.0)[0]
    if stop.size == 0:
        raise ResponseError("the sweep holds no 20 kHz point")
    return {
        "gain_low_db": float(table["model_gain_db"][0]),
        "difference_passband_db": largest(frequency <= PASSBAND),
        "difference_sweep_db": largest(np.ones(frequency.size, dtype=bool)),
        "f3db_khz": model_corner(frequency, difference) / 1e3,
        "f3db_ideal_khz": model_corner(frequency, np.zeros(frequency.size)) / 1e3,
        "atten_20k_db": float(-table["model_gain_db"][stop[0]]),
        "atten_20k_ideal_db": float(-table["ideal_gain_db"][stop[0]]),
    }


# transistor figures and parameters

def log_figures(path, names):
    """Numbers printed as "name = number" in a bench log."""
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, flags=re.MULTILINE)
        if not found:
            raise ResponseError(f"{path}: no {name} line")
        try:
            number = float(found[-1])
        except ValueError:
            raise ResponseError(f"{path}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(number):
            raise ResponseError(f"{path}: {name} is not finite")
        values[name] = number
    return values


def stopband_runs(folder):
    """{corner: atten_20k_db} from the stopband bench's corner folders in a sign-off run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ResponseError(f"{folder}: no such run folder")
    bench = folder if folder.name == "stopband" else folder / "stopband"
    logs = sorted(bench.glob("*/post.log"))
    if not logs:
        raise ResponseError(f"{folder} holds no stopband/*/post.log, so there is no transistor atten_20k_db")
    return {log.parent.name: log_figures(log, ["atten_20k_db"])["atten_20k_db"] for log in logs}


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResponseError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ResponseError(f"{path}: not a table of parameters")

    # a run folder that was moved keeps its curve beside the parameters
    curve = params.get("ota_curve")
    if curve:
        given = Path(curve) if Path(curve).is_absolute() else path.parent / curve
        beside = path.parent / Path(curve).name
        if given.is_file():
            params["ota_curve"] = str(given.resolve())
        elif beside.is_file():
            params["ota_curve"] = str(beside.resolve())
        else:
            raise ResponseError(f"{path}: ota_curve {curve} does not exist")
    return params


def supply(params, vdd):
    if vdd is not None:
        return vdd
    match = re.search(r"\bat ([0-9.]+) V\b", str(params.get("note_corner", "")))
    return float(match.group(1)) if match else DEFAULT_VDD


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, help="model_params.json, the model's defaults without it")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--runs", type=Path, help="sign-off run folder with the stopband bench's corner folders")
    parser.add_argument("--vdd", type=float, help=f"supply in V, else from note_corner or {DEFAULT_VDD}")
    options = parser.parse_args(argv)

    try:
        transistor = stopband_runs(options.runs) if options.runs else {}
        params = load_params(options.params) if options.params else {}
        vdd = supply(params, options.vdd)
        if options.params:
            print(f"params: {options.params}")
        else:
            print("params: none given, so the model runs on its own defaults")
        print(f"vdd = {vdd:g}")

        options.out.mkdir(parents=True, exist_ok=True)
        table = record(params, vdd, options.out / "runs")
        write_csv(table, options.out / "response.csv")
        values = figures(table)
    except (ResponseError, model.ModelError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
        if name == "atten_20k_db":
            for corner_name, atten in transistor.items():
                print(f"atten_20k_db_{corner_name} = {atten:.6g}")
    print(f"wrote {options.out / 'response.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
