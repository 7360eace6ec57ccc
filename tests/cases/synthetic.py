"""Synthetic whole-filter transients with known per-period values, in the layout of wrdata."""

import numpy as np

PERIOD = 1 / 120e3
POINTS = 200


def square(time, rise, fall, vdd, period=PERIOD):
    phase = np.mod(time, period)
    return np.where((phase >= rise) & (phase < fall), vdd, 0.0)


def transient(values, vdd=1.08, reset_periods=3, columns=None):
    """Columns of a run whose active period p (from 1) holds values[name][p - 1].

    Per-period names: vout (held on sar during ph1), vin (input deviation over the whole
    period), and any other name, written as a level over the whole period.
    """
    count = len(values["vout"])
    total = reset_periods + count
    # whole number of points a period, so that every period samples alike, and 1 ns steps from
    # 60 ns before each ph1 fall to 40 ns after it, where the sar load's edges lie
    coarse = np.arange(total * POINTS) * (PERIOD / POINTS)
    fine = (np.arange(total)[:, None] * PERIOD + PERIOD / 2 - 110e-9 + np.arange(101)[None, :] * 1e-9).ravel()
    time = np.unique(np.round(np.concatenate([coarse, fine]), 15))
    vcm = vdd / 2.0
    index = np.floor(time / PERIOD).astype(int) - reset_periods
    active = (index >= 0) & (index < count)

    def per_period(sequence, idle=0.0):
        sequence = np.asarray(sequence, dtype=float)
        result = np.full(time.shape, idle)
        result[active] = sequence[index[active]]
        return result

    ph1 = square(time, 50e-9, PERIOD / 2 - 50e-9, vdd)
    data = {
        "time": time,
        "vdd": np.full(time.shape, vdd),
        "clk": square(time, 0.0, PERIOD / 2, vdd),
        "ph1": ph1,
        "ph1e": square(time, 50e-9, PERIOD / 2 - 90e-9, vdd),
        "ph2": square(time, PERIOD / 2 + 50e-9, PERIOD - 50e-9, vdd),
        "run": np.where(time >= reset_periods * PERIOD - 20e-9, vdd, 0.0),
        "rstn": np.where(time >= (reset_periods - 2) * PERIOD + PERIOD / 4, vdd, 0.0),
        # a +3 mV, 300 ns kick on vcm from each ph1 fall, larger and longer than the one the
        # filter's switches give through its 1 kOhm source (about 2 mV for 100 ns at slow)
        "vcm": vcm + np.where(square(time, PERIOD / 2 - 50e-9, PERIOD / 2 + 250e-9, vdd) > 0, 3e-3, 0.0),
        # the load keeps its sample for the 20 ns between its gate opening and its reset,
        # with a 5 mV spike for 2 ns on either side of the opening, as the gate's edges give it
        "sar": np.where(square(time, 50e-9, PERIOD / 2 - 30e-9, vdd) > 0, vcm + per_period(values["vout"]), 0.0)
        + np.where(square(time, PERIOD / 2 - 52e-9, PERIOD / 2 - 48e-9, vdd) > 0, 5e-3, 0.0),
        "vin": vcm + per_period(values.get("vin", np.zeros(count))),
    }
    for name, sequence in values.items():
        if name not in ("vout", "vin"):
            data[name] = per_period(sequence)
    if columns is not None:
        data = {name: data[name] for name in ("time",) + tuple(columns) if name in data}
    return data


def strobe(time, falls, vdd, period=PERIOD):
    """Latch strobe, high from 0.5 ns after each ph2e fall given to the next ph2e rise."""
    high = np.zeros(time.shape, dtype=bool)
    for fall in falls:
        high |= (time >= fall + 0.5e-9) & (time < fall + 140e-9 + period / 2)
    return np.where(high, vdd, 0.0)


def strobed(data, inputs, decided, vdd=1.08, keep_vout=False, strobe_periods=range(16, 21)):
    """Add ph2e, vout during ph2 and a latched cmp to a synthetic run, one value per active period.

    With keep_vout, vout is written only where inputs are given, so a run's other values stand.
    The latch strobe (stb) fires at the ph2e fall of each active period in strobe_periods.
    """
    time = data["time"]
    period = PERIOD
    index = np.floor(time / period).astype(int) - 3
    phase = np.mod(time, period)
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=float)
    valid = (index >= 0) & (index < inputs.size)
    in_ph2 = valid & (phase >= period / 2 + 50e-9)
    # a 60 mV kick stands on vout outside ph2, so a read at the wrong instant fails
    vout = data["vcm"] + np.where(in_ph2, inputs[np.clip(index, 0, inputs.size - 1)], -0.06)
    if keep_vout and "vout" in data:
        given = valid & (inputs[np.clip(index, 0, inputs.size - 1)] != 0)
        vout = np.where(given, vout, data["vout"])
    data["vout"] = vout
    data["ph2e"] = square(time, period / 2 + 50e-9, period - 90e-9, vdd)
    # the latch holds each decision from its strobe to the next one
    strobe_index = np.floor((time + 90e-9) / period).astype(int) - 4
    held = np.where((strobe_index >= 0) & (strobe_index < decided.size),
                    decided[np.clip(strobe_index, 0, decided.size - 1)], 0.0)
    data["cmp"] = held * vdd
    data["stb"] = strobe(time, [(p + 3) * period - 90e-9 for p in strobe_periods], vdd)
    return data


def sampled(data, held, pedestal=0.0, vdd=1.08, reset_periods=3):
    """Write vout through each ph1 and the SAR load's hold as held[p - 1] - pedestal above vcm,
    so the load's sample stands pedestal above vout at the opening."""
    time = data["time"]
    held = np.asarray(held, dtype=float)
    index = np.floor(time / PERIOD).astype(int) - reset_periods
    inside = (index >= 0) & (index < held.size) & (square(time, 50e-9, PERIOD / 2 - 30e-9, vdd) > 0)
    vout = data["vout"] if "vout" in data else np.full(time.shape, vdd / 2.0)
    data["vout"] = np.where(inside, vdd / 2.0 + held[np.clip(index, 0, held.size - 1)] - pedestal, vout)
    return data


def decision_inputs(count, values):
    inputs = np.zeros(count)
    decided = np.zeros(count)
    for period, (value, high) in values.items():
        inputs[period - 1] = value
        decided[period - 1] = high
    return inputs, decided


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:>16}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path


def cpu_log(periods=40, user=181.5, system=3.7, elapsed=290.2, points=19200, rejected=3000,
            iterations=82120):
    """Log of a cost run, in the lines that ngspice and the process-time probe print."""
    return "\n".join([
        f"periods = {periods}",
        f"ngspice_user_s = {user:.2f}",
        f"ngspice_system_s = {system:.2f}",
        "Total elapsed time (seconds) = 291.004 ",
        f"Transient iterations = {iterations}",
        f"Transient timepoints = {points}",
        f"Accepted timepoints = {points - rejected}",
        f"Rejected timepoints = {rejected}",
        f"Total analysis time (seconds) = {elapsed}",
        "",
    ])


def process_status(pid, name, parent, user_ticks, system_ticks):
    """One line of /proc/PID/stat, fields in the kernel's order up to the child times."""
    return f"{pid} ({name}) R {parent} {pid} {parent} 0 -1 4194304 2310 0 0 0 {user_ticks} {system_ticks} 0 0 20 0 1 0\n"


def decision_run(inputs, decided, strobe_periods, vdd=1.2, reset_periods=3, vcm_edge_step=0.0, vcm_ringing=0.0):
    """Comparator signals alone, with 1 ns points around each ph2e fall, one value per active period.

    vcm_edge_step stands on vcm for 50 ns from each ph2e fall, and vcm_ringing alternates in sign
    at every 100 ns point, as trapezoidal integration leaves it on a lightly loaded node.
    """
    inputs = np.asarray(inputs, dtype=float)
    count = inputs.size
    total = reset_periods + count + 1
    coarse = np.arange(total * 84) * (PERIOD / 84)
    fine = (np.arange(1, total)[:, None] * PERIOD - 400e-9 + np.arange(431)[None, :] * 1e-9).ravel()
    time = np.unique(np.round(np.concatenate([coarse, fine]), 15))
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int) - reset_periods
    active = (index >= 0) & (index < count)
    vcm = np.full(time.shape, vdd / 2.0)
    vcm += vcm_ringing * np.where(np.round(time / 100e-9).astype(int) % 2 == 0, 1.0, -1.0)
    vcm += np.where((phase >= PERIOD - 90e-9) & (phase < PERIOD - 40e-9), vcm_edge_step, 0.0)
    in_ph2 = active & (phase >= PERIOD / 2 + 50e-9)
    vout = vcm + np.where(in_ph2, inputs[np.clip(index, 0, count - 1)], -0.06)
    strobe_index = np.floor((time + 90e-9) / PERIOD).astype(int) - reset_periods - 1
    decided = np.asarray(decided, dtype=float)
    held = np.where((strobe_index >= 0) & (strobe_index < count), decided[np.clip(strobe_index, 0, count - 1)], 0.0)
    return {
        "time": time,
        "vdd": np.full(time.shape, vdd),
        "clk": square(time, 20e-9, PERIOD / 2 - 30e-9, vdd),
        "ph1": square(time, 50e-9, PERIOD / 2 - 50e-9, vdd),
        "ph2e": square(time, PERIOD / 2 + 50e-9, PERIOD - 90e-9, vdd),
        "run": np.where(time >= reset_periods * PERIOD, vdd, 0.0),
        "vcm": vcm,
        "vout": vout,
        "cmp": held * vdd,
        "stb": strobe(time, [(p + reset_periods) * PERIOD - 90e-9 for p in strobe_periods], vdd),
    }
