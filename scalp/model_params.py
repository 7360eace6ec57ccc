"""Parameters of the real-number model at one corner, from the netlists and short block runs.

Capacitors are the cap_cmim instances of each role at the capacitance that the kit gives their
size at the corner, and the C elements on the summing islands. The OTA's error curve, its
settling in each transfer loop and the supply currents come from the decks bench/model_*.spice.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIM = "cap_cmim"
GROUND = "vss"
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))

# cap_cmim roles by cell and node pair
ROLES = {
    "d_p": ("integ1", "dpt", "dpb"),
    "d_n": ("integ1", "dnt", "dnb"),
    "g": ("integ1", "s1", "gl"),
    "c_p": ("integ1", "cpr", "cpl"),
    "c_n": ("integ1", "cnr", "cnl"),
    "a_p0": ("integ2", "ap0r", "ap0l"),
    "a_p1": ("integ2", "ap1r", "ap1l"),
    "a_n0": ("integ2", "an0r", "an0l"),
    "a_n1": ("integ2", "an1r", "an1l"),
    "b_p": ("integ2", "bpt", "bpb"),
    "b_n": ("integ2", "bnt", "bnb"),
    "f_p": ("integ2", "fpr", "fpl"),
    "f_n": ("integ2", "fnr", "fnl"),
    "cs": ("outstage", "xfer", "v2"),
    "cf_a": ("outstage", "cfat", "cfab"),
    "cf_b": ("outstage", "cfbt", "cfbb"),
    "cx": ("outstage", "s3", "vss"),
    "dac_b0": ("trimdac", "top", "b0"),
    "dac_b1": ("trimdac", "top", "b1"),
    "dac_b2": ("trimdac", "top", "b2"),
    "dac_b3": ("trimdac", "top", "b3"),
    "dac_s": ("trimdac", "top", "bs"),
    "dac_f": ("trimdac", "top", "bf"),
    "dac_h": ("trimdac", "top", "bh"),
}
DAC = ("dac_b0", "dac_b1", "dac_b2", "dac_b3", "dac_s", "dac_f", "dac_h")

# used by the settling runs only
HOLD = ("outstage", "vout", "vss")
SAR_LOAD = (36.5e-6, 36.5e-6)

# C elements on each summing island. A capacitor between two nets of one island is shorted while
# the island is joined, so it is left out. One to any other net counts as capacitance to ground,
# because that net is driven or held while the island transfers.
ISLANDS = {
    "par_s1": (("integ1", ("s1",)),),
    "par_s2": (("integ2", ("s2",)),),
    # xfer joins s3 in ph2
    "par_s3": (("outstage", ("s3", "xfer")), ("trimdac", ("top",))),
}

# the cells that the netlist must hold, and those taken from ip/ when it does not
LEAF = ("integ1",)
CELLS = ("integ1", "integ2", "outstage", "trimdac")

FLOOR = 1e-3     # settling band, 0.1% of the step
SERVO_HOLD = 1e-3
GAIN_SPAN = 0.01


class ParameterError(RuntimeError):
    pass


@dataclass
class Loop:
    feedback: tuple
    inputs: tuple
    grounded: tuple
    loads: tuple
    summing: str
    wiring: tuple


# transfer loops of the positive half, integ1 and integ2 in ph1 and the output stage in ph2
LOOPS = {
    "tau1_ns": Loop(("d_p",), ("g", "c_p"), (), ("a_p0",), "par_s1",
                    (("integ1", ("v1", "dpb")), ("integ2", ("ap0l",)))),
    # f sits between v2 and s2 through ph1, so it is placed in feedback beside b, not as an input
    "tau2_ns": Loop(("b_p", "f_p"), ("a_p1",), (), ("cs", "c_p"), "par_s2",
                    (("integ2", ("v2", "bpb", "fpl")), ("integ1", ("v2", "cpl")), ("outstage", ("v2",)))),
    # the dac units sit on xfer with their bottom plates driven
    "tau3_ns": Loop(("cf_a",), ("cs",), ("cx",) + DAC, ("hold", "sar"), "par_s3",
                    (("outstage", ("vout", "cfab")),)),
}

NOTES = {
    "note_idd": "idd_ua holds the three OTAs and the bias cell. The calibration logic, the phase "
                "buffers and the comparator are not included.",
    "note_cmp": "cmp_offset_mv and cmp_resolution_mv are 0 because no block simulation gives them yet.",
}

FATAL = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted",
                   re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b",
                     re.IGNORECASE | re.MULTILINE)


def value(text, where="value"):
    """A SPICE number such as 2.44e-15, 3f, 10pF or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ParameterError(f"{where}: unreadable value {text!r}")
    number, unit = float(match.group(1)), match.group(2)
    if not unit:
        return number
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return number * scale
    raise ParameterError(f"{where}: unknown unit in {text!r}")


# netlists

@dataclass
class Cell:
    name: str
    source: str
    lines: list


@dataclass
class Mim:
    name: str
    nodes: tuple
    width: float
    length: float
    count: int


def logical_lines(text, source):
    """(line number, text) with continuations joined, comments dropped, in lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ParameterError(f"{source}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read_cells(text, source):
    """The subcircuits of a netlist by name; the first definition wins, as in ngspice."""
    cells, current = {}, None
    for number, line in logical_lines(text, source):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if current is not None:
                raise ParameterError(f"{source}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ParameterError(f"{source}:{number}: .subckt with no name")
            current = Cell(words[1], source, [])
        elif words[0] == ".ends":
            if current is None:
                raise ParameterError(f"{source}:{number}: .ends with no .subckt")
            cells.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append((number, words))
    if current is not None:
        raise ParameterError(f"{source}: .subckt {current.name} has no .ends")
    return cells


def mims(cell):
    """The cap_cmim instances of a cell, dummies (both plates on vss) left out."""
    found = []
    for number, words in cell.lines:
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1] != MIM:
            continue
        where = f"{cell.source}:{number}: {words[0]}"
        nodes = tuple(plain[:-1])
        if len(nodes) != 2:
            raise ParameterError(f"{where}: {MIM} with {len(nodes)} nodes")
        if nodes == (GROUND, GROUND):
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        for name in ("w", "l"):
            if name not in parameters:
                raise ParameterError(f"{where}: {MIM} with no {name}")
        count = value(parameters.get("m", "1"), where)
        if count < 1 or count != int(count):
            raise ParameterError(f"{where}: multiplier {parameters['m']!r} is not a whole number")
        # to the picometre, so that 10u and 1e-5 are one size
        width, length = (round(value(parameters[name], where), 12) for name in ("w", "l"))
        if width <= 0 or length <= 0:
            raise ParameterError(f"{where}: {MIM} of no area")
        found.append(Mim(words[0], nodes, width, length, int(count)))
    return found


def capacitors(cell):
    """(name, node, node, farads) of the C elements of a cell."""
    found = []
    for number, words in cell.lines:
        if not words[0].startswith("c"):
            continue
        where = f"{cell.source}:{number}: {words[0]}"
        if len(words) < 4:
            raise ParameterError(f"{where}: capacitor with no value")
        found.append((words[0], words[1], words[2], value(words[3], where)))
    return found


def role_units(cells, role):
    """{(w, l): count} of the cap_cmim instances of a role."""
    cell, first, second = role
    pair = {first, second}
    units = {}
    for mim in mims(cells[cell]):
        if set(mim.nodes) == pair:
            size = (mim.width, mim.length)
            units[size] = units.get(size, 0) + mim.count
    if not units:
        raise ParameterError(f"{cells[cell].source}: {cell} holds no {MIM} between {first} and {second}")
    return units


def island_capacitance(cells, parts):
    """Farads of the C elements that touch the island's nets once."""
    total, touched = 0.0, 0
    for cell, nets in parts:
        for _, plus, minus, farads in capacitors(cells[cell]):
            inside = (plus in nets) + (minus in nets)
            if inside == 1:
                total += farads
                touched += 1
    if touched == 0:
        names = " ".join(f"{cell}:{'/'.join(nets)}" for cell, nets in parts)
        raise ParameterError(f"no C element on {names}")
    return total


def load_cells(netlist, root):
    """integ1 from the run's netlist, and every other cell from it or else from ip/."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParameterError(f"{netlist}: no such netlist")
    cells = read_cells(netlist.read_text(), str(netlist))
    found = {name: cells[name] for name in CELLS if name in cells}
    for name in LEAF:
        if name not in found:
            raise ParameterError(f"{netlist} holds no .subckt {name}")
    for name in CELLS:
        if name in found:
            continue
        path = Path(root) / "ip" / f"{name}.spice"
        if not path.is_file():
            raise ParameterError(f"{path}: no such cell file")
        own = read_cells(path.read_text(), str(path))
        if name not in own:
            raise ParameterError(f"{path} holds no .subckt {name}")
        found[name] = own[name]
    return found


def sizes(units_by_role):
    found = set()
    for units in units_by_role.values():
        found.update(units)
    return sorted(found)


def capacitance(units, unit_farads):
    return sum(count * unit_farads[size] for size, count in units.items())


# ngspice

def ngspice(deck, folder):
    """Run one deck in batch mode in folder, and return its output."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def simulate(name, root, header, netlist, folder, generated=(), outputs=()):
    """Write bench/NAME.spice with the includes and generated lines into folder, run it, and
    return the numbers that it printed by name, and its log."""
    body = Path(root) / "bench" / f"{name}.spice"
    if not body.is_file():
        raise ParameterError(f"{body}: no such deck")
    title, _, rest = body.read_text().partition("\n")
    deck = Path(folder) / f"{name}.spice"
    lines = [title, f".include {header}", f".include {netlist}", *generated, rest]
    deck.write_text("\n".join(lines))
    for data in outputs:
        Path(folder, data).unlink(missing_ok=True)

    try:
        code, output = ngspice(deck, folder)
    except FileNotFoundError:
        raise ParameterError("ngspice is not on the path") from None
    log = deck.with_suffix(".log")
    log.write_text(output)
    if code != 0:
        raise ParameterError(f"{name}: ngspice exited with {code}, see {log}")
    fatal = FATAL.search(output)
    if fatal:
        raise ParameterError(f"{name}: ngspice reported {fatal.group(0).strip()!r}, see {log}")
    for data in outputs:
        if not Path(folder, data).is_file():
            raise ParameterError(f"{name}: no {data} written, see {log}")
    printed = {match.group(1).lower(): float(match.group(2)) for match in PRINTED.finditer(output)}
    return printed, log


def printed_value(printed, key, log):
    if key not in printed:
        raise ParameterError(f"{log}: no value for {key}")
    number = printed[key]
    if not math.isfinite(number):
        raise ParameterError(f"{log}: {key} is not finite")
    return number


def read_columns(path, needed):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ParameterError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ParameterError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ParameterError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    for name in needed:
        if name not in columns:
            raise ParameterError(f"{path}: no column {name}")
    return columns


# capacitance of each size

def unit_capacitance(size_list, root, header, netlist, folder):
    """{(w, l): farads} from the current of a 1 V/us ramp into one instance of each size."""
    generated = []
    for index, (width, length) in enumerate(size_list, start=1):
        generated += [
            f"vmeter{index} ramp plate{index} 0",
            f"xsize{index} plate{index} 0 {MIM} w={width * 1e6:.6g}u l={length * 1e6:.6g}u",
            f".meas tran size{index} avg i(vmeter{index}) from=0.2u to=0.9u",
        ]
    printed, log = simulate("model_cap", root, header, netlist, folder, generated)
    farads = {}
    for index, size in enumerate(size_list, start=1):
        current = printed_value(printed, f"size{index}", log)
        if current <= 0:
            raise ParameterError(f"{log}: size{index} draws no charging current")
        farads[size] = current / 1e6
    return farads


# ota error curve

def ota_curve(target, out, inn, vcmi, vcm):
    """(vout - vcm, e relative to vout = vcm, offset, gain) from a sweep of the held output.

    The curve is the run of points around vcm where the servo holds out at its target and out
    rises with it.
    """
    target, out, inn, vcmi = (np.asarray(column, dtype=float) for column in (target, out, inn, vcmi))
    if not (target.shape == out.shape == inn.shape == vcmi.shape) or target.size < 10:
        raise ParameterError("ota sweep: columns of unequal length or too few points")
    if np.any(np.diff(target) <= 0):
        raise ParameterError("ota sweep: the target does not rise")
    held = np.abs(out - target) < SERVO_HOLD
    centre = int(np.argmin(np.abs(target - vcm)))
    if not held[centre] or abs(target[centre] - vcm) > 0.01:
        raise ParameterError("ota sweep: the output is not held at vcm")
    first, last = centre, centre
    while first > 0 and held[first - 1] and out[first - 1] < out[first]:
        first -= 1
    while last < target.size - 1 and held[last + 1] and out[last + 1] > out[last]:
        last += 1
    swing = out[first:last + 1] - vcm
    error = inn[first:last + 1] - vcmi[first:last + 1]

    offset = float(np.interp(0.0, swing, error))
    near = np.abs(swing) <= GAIN_SPAN
    if np.count_nonzero(near) < 5:
        raise ParameterError(f"ota sweep: fewer than 5 points within {GAIN_SPAN * 1e3:g} mV of vcm")
    slope = np.polyfit(swing[near], error[near], 2)[1]
    if slope >= 0:
        raise ParameterError("ota sweep: the input error does not fall as the output rises")
    return swing, error - offset, offset, -1.0 / slope


def write_curve(path, swing, error, vcm, offset, gain):
    lines = [
        "# ota input error e = v(inn) - v(vcmi) against vout - vcm, both in V, from a dc sweep",
        f"# e is taken relative to its value at vout = vcm = {vcm:.4f} V, which is {offset * 1e3:.4f} mV",
        f"# small-signal gain at vcm {gain:.1f}",
    ]
    lines += [f"{x:.6f} {e:.6e}" for x, e in zip(swing, error)]
    Path(path).write_text("\n".join(lines) + "\n")


# settling

def settling_tau(time, out, start):
    """Single time constant that gives the measured 0.1% settling time after a step at start.

    The loop rings a little and vcmi, kicked by the step through the input pair, recovers more
    slowly than the loop, so the approach is no single exponential. The model settles each
    transfer as exp(-t / tau), and this tau puts its 0.1% point where the circuit's is.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.shape != out.shape or time.size < 20:
        raise ParameterError("settling: time and output of unequal length or too few points")
    if np.any(np.diff(time) < 0):
        raise ParameterError("settling: time does not increase")
    before = out[time <= start]
    after = time > start
    if before.size == 0 or np.count_nonzero(after) < 20:
        raise ParameterError("settling: the record does not hold the step")

    # final value from the last tenth, which must have stopped moving
    span = time[-1] - start
    last = time >= time[-1] - 0.1 * span
    previous = (time >= time[-1] - 0.2 * span) & ~last
    final = float(np.mean(out[last]))
    initial = float(before[-1])
    step = final - initial
    if step == 0 or abs(step) < 1e-6 * max(abs(final), 1.0):
        raise ParameterError("settling: the output takes no step")
    drift = abs(final - float(np.mean(out[previous]))) / abs(step)
    if drift > FLOOR / 4:
        raise ParameterError(f"settling: the output still moves by {drift * 100:.3g}% of its step at the end")

    left = np.abs((out - final) / step)
    index = np.nonzero(after)[0]
    outside = index[left[index] > FLOOR]
    if outside.size == 0:
        raise ParameterError("settling: the output is within 0.1% of its final value at the step")
    exit_index = outside[-1]
    if exit_index + 1 >= time.size or time[exit_index + 1] >= time[-1] - 0.2 * span:
        raise ParameterError("settling: the output never comes within 0.1% of its final value")

    # last crossing of the band, interpolated on the logarithm of what is left
    t0, t1 = time[exit_index], time[exit_index + 1]
    l0, l1 = np.log(left[exit_index]), np.log(max(left[exit_index + 1], 1e-12))
    crossing = t0 + (t1 - t0) * (l0 - np.log(FLOOR)) / (l0 - l1) if l0 != l1 else t1
    return (crossing - start) / np.log(1.0 / FLOOR)

def loop_lines(loop, units_by_role, wiring, summing):
    """The subcircuit loop of one settling run, with ports out, s, step and vss."""
    lines = [".subckt loop out s step vss"]

    def place(prefix, roles, plus, minus):
        index = 0
        for role in roles:
            for (width, length), count in units_by_role[role].items():
                for _ in range(count):
                    index += 1
                    lines.append(f"x{prefix}{index} {plus} {minus} {MIM} "
                                 f"w={width * 1e6:.6g}u l={length * 1e6:.6g}u")

    place("feedback", loop.feedback, "out", "s")
    place("input", loop.inputs, "s", "step")
    place("grounded", loop.grounded, "s", "vss")
    place("load", loop.loads, "out", "vss")
    lines.append(f"csumming s vss {summing * 1e15:.6g}f")
    lines.append(f"cwiring out vss {wiring * 1e15:.6g}f")
    lines.append(".ends loop")
    return lines


def settle(name, loop, units_by_role, cells, values, root, header, netlist, folder):
    wiring = island_capacitance(cells, loop.wiring)
    summing = values[loop.summing] * 1e-15
    lines = loop_lines(loop, units_by_role, wiring, summing)
    _, log = simulate("model_settle", root, header, netlist, folder, lines, ["model_settle.dat"])
    kept = Path(folder) / f"model_settle_{name.split('_')[0]}.dat"
    Path(folder, "model_settle.dat").replace(kept)
    log.replace(kept.with_suffix(".log"))
    Path(folder, "model_settle.spice").replace(kept.with_suffix(".spice"))
    columns = read_columns(kept, ("time", "v(out)", "v(out0)", "v(step)"))
    rise = columns["v(step)"] - columns["v(step)"][0]
    if rise[-1] < 5e-3:
        raise ParameterError(f"{kept}: the input never steps")
    start = columns["time"][np.nonzero(rise < 1e-4)[0][-1]]
    response = columns["v(out)"] - columns["v(out0)"]
    return settling_tau(columns["time"], response, start) * 1e9



# whole measurement

def capacitor_values(cells, root, header, netlist, folder):
    """Capacitance of every role and summing island in fF, and the units of every role."""
    units_by_role = {role: role_units(cells, where) for role, where in ROLES.items()}
    units_by_role["hold"] = role_units(cells, HOLD)
    units_by_role["sar"] = {SAR_LOAD: 1}
    unit_farads = unit_capacitance(sizes(units_by_role), root, header, netlist, folder)

    values = {role: capacitance(units_by_role[role], unit_farads) * 1e15 for role in ROLES}
    for key, parts in ISLANDS.items():
        values[key] = island_capacitance(cells, parts) * 1e15
    return values, units_by_role


def measure(header, netlist, root, folder, vdd):
    """Model parameters at one corner, and folder/ota_curve.dat."""
    root, folder = Path(root), Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    if not header.is_file():
        raise ParameterError(f"{header}: no such header")
    folder.mkdir(parents=True, exist_ok=True)
    vcm = vdd / 2

    cells = load_cells(netlist, root)
    values, units_by_role = capacitor_values(cells, root, header, netlist, folder)

    # ota
    printed, log = simulate("model_ota", root, header, netlist, folder, outputs=["model_ota.dat"])
    values["ota_gbw_mhz"] = printed_value(printed, "ota_gbw_hz", log) / 1e6
    sweep = read_columns(folder / "model_ota.dat", ("v(tgt)", "v(out)", "v(inn)", "v(vcmi)"))
    swing, error, offset, gain = ota_curve(sweep["v(tgt)"], sweep["v(out)"], sweep["v(inn)"],
                                           sweep["v(vcmi)"], vcm)
    write_curve(folder / "ota_curve.dat", swing, error, vcm, offset, gain)
    values["ota_gain"] = gain
    values["ota_gain_db"] = 20 * math.log10(gain)
    values["ota_offset_mv"] = offset * 1e3
    values["ota_curve_low_mv"] = float(swing[0]) * 1e3
    values["ota_curve_high_mv"] = float(swing[-1]) * 1e3

    for key, loop in LOOPS.items():
        values[key] = settle(key, loop, units_by_role, cells, values, root, header, netlist, folder)

    # supply and references
    printed, log = simulate("model_idd", root, header, netlist, folder)
    for index in (1, 2, 3):
        held = printed_value(printed, f"out{index}_avg", log)
        if abs(held - vcm) > 5e-3:
            raise ParameterError(f"{log}: ota {index} sits at {held:.4f} V, away from vcm, so its servo did not hold")
    values["idd_ua"] = -printed_value(printed, "idd", log) * 1e6
    reference = printed_value(printed, "vret_avg", log) - printed_value(printed, "vcmi_avg", log)
    values["d_ref_mv"] = reference * 1e3

    printed, log = simulate("model_preamp", root, header, netlist, folder)
    values["idd_cal_ua"] = -printed_value(printed, "idd_cal", log) * 1e6
    for key in ("idd_ua", "idd_cal_ua"):
        if values[key] <= 0:
            raise ParameterError(f"{key} of {values[key]:.3g} uA, the supply delivers no current")

    values["cmp_offset_mv"] = 0.0
    values["cmp_resolution_mv"] = 0.0
    for key, number in values.items():
        if not math.isfinite(number):
            raise ParameterError(f"{key} is not finite")
    values["ota_curve"] = str(folder.resolve() / "ota_curve.dat")
    values.update(NOTES)
    return values


FIGURES = ("ota_gain_db", "ota_gbw_mhz", "tau1_ns", "tau2_ns", "tau3_ns", "idd_ua")


def environment(name):
    text = os.environ.get(name)
    if not text:
        raise ParameterError(f"{name} is not set")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    environment("SPICE_USERINIT_DIR")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise ParameterError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    root = Path(__file__).resolve().parent.parent

    values = measure(header, netlist, root, args.out, vdd)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    record = {"note_corner": f"{corner} corner at {vdd:g} V and {os.environ.get('SIGNOFF_TEMP', '?')} C"}
    for key, number in values.items():
        record[key] = float(f"{number:.7g}") if isinstance(number, float) else number
    (args.out / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")
    for key in FIGURES:
        print(f"{key} = {values[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
