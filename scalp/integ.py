"""Integrator bench figures: charge-balance drift, summing-node range, idle-plate loss, references.

The bench drives one integrator with a fixed full-scale input per half and writes integ.dat with
the columns below: x is the input that is switched per half, y the integrator output, s its
summing node, tp and bp the top and bottom plates of the positive half's integrating capacitor,
tn and bn those of the negative half.

Each half is read at the end of its phase, just before the early phase falls. The residual of
period k, referred to the integrating plate P, is

    ((P + F) dy[k] - P dy[k-1] - K dx[k-1]) / P

with dy and dx the positive half minus the negative half, F the damping plate and K the input
plate (both zero for the first integrator, whose inputs are balanced by the bench). It is the
charge error of one period over P, so for an undamped integrator it is the drift of dy.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

COLUMNS = ("time", "vdd", "ph1", "ph2", "ph1e", "ph2e", "run", "x", "vcm", "y", "s",
           "tp", "bp", "tn", "bn", "vcmi", "vret")
# read before the early phase's switches open, which lag its input edge by two gates
BEFORE_END = 2e-9
# an idle plate is read once its signal-side switch has opened, and before the next phase
IDLE_START = 20e-9
IDLE_STOP = 5e-9
# estimated plate and wire capacitance of a top plate to vss, beside the plate itself
TOP_PARASITIC = 4e-15


class IntegError(RuntimeError):
    pass


def run_start(data, vdd):
    rises = waves.crossings(data["time"], data["run"], vdd / 2, "rise")
    if rises.size == 0:
        raise IntegError("run never rises, so the integrator never leaves reset")
    return float(rises[0])


def phase_ends(data, vdd):
    """Early-phase falling edges of every whole period after run rises, as (ph1e, ph2e) arrays."""
    start = run_start(data, vdd)
    time = data["time"]
    first = waves.crossings(time, data["ph1e"], vdd / 2, "fall")
    second = waves.crossings(time, data["ph2e"], vdd / 2, "fall")
    first = first[first > start]
    second = second[second > start]
    if first.size == 0:
        raise IntegError("no phase ends after run rises")
    second = second[second > first[0]]
    count = min(first.size, second.size)
    first, second = first[:count], second[:count]
    if np.any(second <= first) or (count > 1 and np.any(first[1:] <= second[:-1])):
        raise IntegError("the early phases do not alternate")
    return first, second


def idle_windows(data, vdd, phase):
    """(start, stop) of each interval in which the named phase's plate floats after run rises."""
    start = run_start(data, vdd)
    time = data["time"]
    falls = waves.crossings(time, data[phase], vdd / 2, "fall")
    rises = waves.crossings(time, data[phase], vdd / 2, "rise")
    windows = []
    for fall in falls[falls > start]:
        later = rises[rises > fall]
        if later.size == 0:
            break
        windows.append((fall + IDLE_START, later[0] - IDLE_STOP))
    return windows


def residuals(dy, dx, plate, damping, input_plate):
    dy = np.asarray(dy, dtype=float)
    dx = np.asarray(dx, dtype=float)
    if dy.shape != dx.shape:
        raise IntegError("output and input samples differ in number")
    return ((plate + damping) * dy[1:] - plate * dy[:-1] - input_plate * dx[:-1]) / plate


def drift(data, vdd, plate, damping=0.0, input_plate=0.0, settle=4):
    """Mean residual per period in volts, over the periods from settle on, and their count."""
    if plate <= 0:
        raise IntegError("the integrating plate must be positive")
    first, second = phase_ends(data, vdd)
    time = data["time"]
    ends_p = first - BEFORE_END
    ends_n = second - BEFORE_END
    dy = waves.at(time, data["y"], ends_p) - waves.at(time, data["y"], ends_n)
    dx = waves.at(time, data["x"], ends_p) - waves.at(time, data["x"], ends_n)
    error = residuals(dy, dx, plate, damping, input_plate)[settle:]
    if error.size < 4:
        raise IntegError(f"{error.size} settled periods, at least 4 needed")
    return float(np.mean(error)), error.size


def idle_loss(data, vdd, plate):
    """Largest charge, in coulombs, that a floating top plate gains or loses in one idle interval."""
    time = data["time"]
    worst = None
    for phase, top, bottom in (("ph1", "tp", "bp"), ("ph2", "tn", "bn")):
        for begin, end in idle_windows(data, vdd, phase):
            if end <= begin:
                raise IntegError(f"idle interval after {phase} is empty")
            charge = [plate * (waves.at(time, data[top], [t]) - waves.at(time, data[bottom], [t]))
                      + TOP_PARASITIC * waves.at(time, data[top], [t]) for t in (begin, end)]
            loss = abs(float(charge[1][0] - charge[0][0]))
            worst = loss if worst is None else max(worst, loss)
    if worst is None:
        raise IntegError("no idle interval after run rises")
    return worst


def references(data, vdd):
    """vcmi and vret errors against their values when run rises, and vret - vcmi, at each phase end."""
    time = data["time"]
    start = run_start(data, vdd)
    first, second = phase_ends(data, vdd)
    ends = np.sort(np.concatenate([first, second])) - BEFORE_END
    rest = {name: float(waves.at(time, data[name], [start])[0]) for name in ("vcmi", "vret")}
    vcmi = waves.at(time, data["vcmi"], ends) - rest["vcmi"]
    vret = waves.at(time, data["vret"], ends) - rest["vret"]
    offset = waves.at(time, data["vret"], ends) - waves.at(time, data["vcmi"], ends)
    return ends, vcmi, vret, offset, rest["vcmi"]


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise IntegError("nothing to pick from")
    return float(values[np.argmax(np.abs(values))])


def figures(data, vdd, plate, damping=0.0, input_plate=0.0, settle=4):
    mean, count = drift(data, vdd, plate, damping, input_plate, settle)
    start = run_start(data, vdd)
    active = data["time"] >= start
    s_min = float(np.min(data["s"][active]))
    s_max = float(np.max(data["s"][active]))
    _, vcmi, vret, offset, level = references(data, vdd)
    return {
        "drift_mv": abs(mean) * 1e3,
        "drift_signed_mv": mean * 1e3,
        "drift_periods": float(count),
        "s_min_v": s_min,
        "s_max_v": s_max,
        "s_rail_margin_v": min(s_min, vdd - s_max),
        "idle_loss_fc": idle_loss(data, vdd, plate) * 1e15,
        "vcmi_v": level,
        "vcmi_err_mv": largest(vcmi) * 1e3,
        "vret_err_mv": largest(vret) * 1e3,
        "vx_mv": largest(offset) * 1e3,
    }


def supply(data):
    vdd = float(np.median(data["vdd"]))
    if not 0.9 < vdd < 1.5:
        raise IntegError(f"supply of {vdd:.3f} V is outside the range of the design")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plate-pf", type=float, required=True)
    parser.add_argument("--damping-pf", type=float, default=0.0)
    parser.add_argument("--input-pf", type=float, default=0.0)
    parser.add_argument("--settle", type=int, default=4)
    parser.add_argument("--file", default="integ.dat")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / args.file, COLUMNS)
    vdd = supply(data)
    ends, vcmi, vret, offset, _ = references(data, vdd)
    for end, error_i, error_r, between in zip(ends, vcmi, vret, offset):
        print(f"phase end {end * 1e6:9.3f} us: vcmi {error_i * 1e3:+8.4f} mV, "
              f"vret {error_r * 1e3:+8.4f} mV, vret - vcmi {between * 1e3:+8.4f} mV")
    values = figures(data, vdd, args.plate_pf * 1e-12, args.damping_pf * 1e-12,
                     args.input_pf * 1e-12, args.settle)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (IntegError, waves.WaveError) as error:
        print(f"integ: {error}", file=sys.stderr)
        sys.exit(1)
