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
charge error of one period over P, so for an undamped integrator it is the drift of dy. It is
also given as a share of the charge that the input brings in one period, S |dx| / P, with S the
plate that carries it (c or g in the first integrator, a in the second).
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
# the summing-side island is read in each early phase once ota1 has settled, up to its end
ISLAND_SETTLE = 1.5e-6
ISLAND_LEAD = 5e-9
ISLAND_COLUMNS = ("time", "qisland0", "iisland0", "qisland1", "iisland1")
SIGNS = ("pos", "neg")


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


def drift(data, vdd, plate, damping=0.0, input_plate=0.0, first=5, last=None, signal_plate=None):
    """Mean residual per period in volts over periods first to last, and their count.

    Period 1 is the first after run rises; the residual of period k is the charge that it adds.
    With signal_plate, the mean is also returned as a fraction of the charge that the input
    carries through that plate in one period, signal_plate |dx| / plate.
    """
    if plate <= 0:
        raise IntegError("the integrating plate must be positive")
    if first < 2:
        raise IntegError("the first residual belongs to period 2")
    ends_p, ends_n = phase_ends(data, vdd)
    time = data["time"]
    ends_p = ends_p - BEFORE_END
    ends_n = ends_n - BEFORE_END
    dy = waves.at(time, data["y"], ends_p) - waves.at(time, data["y"], ends_n)
    dx = waves.at(time, data["x"], ends_p) - waves.at(time, data["x"], ends_n)
    error = residuals(dy, dx, plate, damping, input_plate)
    stop = error.size if last is None else last - 1
    if stop > error.size:
        raise IntegError(f"period {last} is not in the run, which has {error.size + 1}")
    error = error[first - 2:stop]
    if error.size < 4:
        raise IntegError(f"{error.size} periods to average, at least 4 needed")
    mean = float(np.mean(error))
    if signal_plate is None:
        return mean, error.size
    signal = signal_plate * float(np.mean(np.abs(dx[first - 1:stop + 1]))) / plate
    if signal <= 0:
        raise IntegError("the input carries no charge in the averaged periods")
    return mean, error.size, mean / signal


def period_start(data, vdd, period):
    """Time at which period (counted from 1 after run rises) begins, at the end of the one before."""
    if period <= 1:
        return run_start(data, vdd)
    _, ends_n = phase_ends(data, vdd)
    if period - 2 >= ends_n.size:
        raise IntegError(f"period {period} is not in the run")
    return float(ends_n[period - 2])


def idle_loss(data, vdd, plate, since=None):
    """Largest charge, in coulombs, that a floating top plate gains or loses in one idle interval."""
    time = data["time"]
    worst = None
    for phase, top, bottom in (("ph1", "tp", "bp"), ("ph2", "tn", "bn")):
        for begin, end in idle_windows(data, vdd, phase):
            if since is not None and begin < since:
                continue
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


def figures(data, vdd, plate, damping=0.0, input_plate=0.0, windows=None, range_from=1,
            signal_plate=0.4e-12):
    """Figures of one run; windows maps a drift figure's name to its (first, last) periods."""
    values = {}
    for name, (first, last) in (windows or {"drift": (5, None)}).items():
        mean, count, share = drift(data, vdd, plate, damping, input_plate, first, last,
                                   signal_plate)
        values[f"{name}_mv"] = abs(mean) * 1e3
        values[f"{name}_signed_mv"] = mean * 1e3
        values[f"{name}_pct"] = abs(share) * 100
        values[f"{name}_periods"] = float(count)
    since = period_start(data, vdd, range_from)
    active = data["time"] >= since
    s_min = float(np.min(data["s"][active]))
    s_max = float(np.max(data["s"][active]))
    _, vcmi, vret, offset, level = references(data, vdd)
    values.update({
        "s_min_v": s_min,
        "s_max_v": s_max,
        "s_rail_margin_v": min(s_min, vdd - s_max),
        "idle_loss_fc": idle_loss(data, vdd, plate, since) * 1e15,
        "vcmi_v": level,
        "vcmi_err_mv": largest(vcmi) * 1e3,
        "vret_err_mv": largest(vret) * 1e3,
        "vx_mv": largest(offset) * 1e3,
    })
    return values


def island_balance(data, island, vdd, since, settle=ISLAND_SETTLE):
    """Mean current by which the island's charge departs from the device currents into it, in the
    settled part of every early phase after since: island 0 in ph1e and island 1 in ph2e."""
    time = data["time"]
    balances = []
    for phase, index in (("ph1e", 0), ("ph2e", 1)):
        rises = waves.crossings(time, data[phase], vdd / 2, "rise")
        falls = waves.crossings(time, data[phase], vdd / 2, "fall")
        for rise in rises[rises > since]:
            later = falls[falls > rise]
            if later.size == 0:
                break
            begin, end = rise + settle, later[0] - ISLAND_LEAD
            if end <= begin:
                raise IntegError(f"{phase} at {rise * 1e6:.3f} us is too short to read the island")
            charge = waves.at(island["time"], island[f"qisland{index}"], [begin, end])
            inside = (island["time"] > begin) & (island["time"] < end)
            times = np.concatenate([[begin], island["time"][inside], [end]])
            current = np.interp(times, island["time"], island[f"iisland{index}"])
            leak = np.trapezoid(current, times) / (end - begin)
            balances.append((charge[1] - charge[0]) / (end - begin) - leak)
    if len(balances) < 2:
        raise IntegError("no early phase to read the island in")
    return np.array(balances)


def combine(values):
    """Figures of both input signs: each sign's own, the worse of the two, and the split of each
    signed drift into the part that does not follow the sign (alpha) and the part that does (beta)."""
    pos, neg = values["pos"], values["neg"]
    if set(pos) != set(neg):
        raise IntegError("the two signs give different figures")
    merged = {}
    for name in pos:
        merged[f"{name}_pos"] = pos[name]
        merged[f"{name}_neg"] = neg[name]
    for name in pos:
        if name.endswith("_signed_mv"):
            base = name[:-len("_signed_mv")]
            merged[f"{base}_alpha_mv"] = (pos[name] + neg[name]) / 2
            merged[f"{base}_beta_mv"] = (pos[name] - neg[name]) / 2
        elif name.endswith(("_pct", "_mv", "_fc", "_pa")) and not name.endswith("_err_mv") \
                and name != "vx_mv":
            merged[name] = max(pos[name], neg[name])
        elif name.endswith(("_min_v", "_margin_v", "_periods")):
            merged[name] = min(pos[name], neg[name])
        elif name.endswith("_max_v"):
            merged[name] = max(pos[name], neg[name])
        elif name.endswith("_err_mv") or name == "vx_mv":
            merged[name] = largest([pos[name], neg[name]])
        elif name == "vcmi_v":
            merged[name] = (pos[name] + neg[name]) / 2
        else:
            raise IntegError(f"no rule to combine {name}")
    return merged


def window(text):
    """NAME:FIRST:LAST, LAST empty for the end of the run."""
    parts = text.split(":")
    if len(parts) != 3 or not parts[0].isidentifier():
        raise argparse.ArgumentTypeError(f"expected NAME:FIRST:LAST, got {text!r}")
    try:
        first = int(parts[1])
        last = int(parts[2]) if parts[2] else None
    except ValueError:
        raise argparse.ArgumentTypeError(f"periods must be whole numbers in {text!r}") from None
    return parts[0], (first, last)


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
    parser.add_argument("--signal-pf", type=float, required=True,
                        help="plate through which the input's charge enters, for the drift in %%")
    parser.add_argument("--drift", type=window, action="append",
                        help="NAME:FIRST:LAST, periods over which a drift figure is averaged")
    parser.add_argument("--range-from", type=int, default=1,
                        help="first period of the summing-node range and the idle-plate loss")
    parser.add_argument("--file", default="integ.dat")
    parser.add_argument("--signs", action="store_true",
                        help="read integ_pos.dat and integ_neg.dat, one run of each input sign")
    parser.add_argument("--island", action="store_true",
                        help="with --signs, the summing-side island's charge balance from island_SIGN.dat")
    args = parser.parse_args(argv)
    if args.island and not args.signs:
        parser.error("--island needs --signs")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    windows = dict(args.drift) if args.drift else None
    files = {sign: f"integ_{sign}.dat" for sign in SIGNS} if args.signs else {"": args.file}
    values = {}
    for sign, name in files.items():
        data = waves.read(folder / name, COLUMNS)
        vdd = supply(data)
        ends, vcmi, vret, offset, _ = references(data, vdd)
        for end, error_i, error_r, between in zip(ends, vcmi, vret, offset):
            print(f"{name}: phase end {end * 1e6:9.3f} us: vcmi {error_i * 1e3:+8.4f} mV, "
                  f"vret {error_r * 1e3:+8.4f} mV, vret - vcmi {between * 1e3:+8.4f} mV")
        values[sign] = figures(data, vdd, args.plate_pf * 1e-12, args.damping_pf * 1e-12,
                               args.input_pf * 1e-12, windows, args.range_from, args.signal_pf * 1e-12)
        if args.island:
            island = waves.read(folder / f"island_{sign}.dat", ISLAND_COLUMNS)
            balances = island_balance(data, island, vdd, period_start(data, vdd, 2))
            for number, balance in enumerate(balances, start=1):
                print(f"{name}: island window {number}: {balance * 1e12:+8.3f} pA")
            values[sign]["s1_balance_max_pa"] = float(np.max(np.abs(balances))) * 1e12
    values = combine(values) if args.signs else values[""]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (IntegError, waves.WaveError) as error:
        print(f"integ: {error}", file=sys.stderr)
        sys.exit(1)
