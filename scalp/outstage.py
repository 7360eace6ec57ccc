"""Output-stage bench figures: summing-node minimum, feedback-capacitor offsets, settling at the strobe."""

import os
from pathlib import Path

import numpy as np

from . import sampling, trim, waves

COLUMNS = ("time", "vdd", "clk", "ph1", "ph2e", "run", "cfsel", "vout", "sar", "vcm", "s3", "v2", "vcmi", "vret",
           "qs3", "qcfa", "qcfb", "ileaks3", "ileakcfa", "ileakcfb")
SEGMENTS = {"first": range(1, 9), "second": range(9, 17), "zero": range(17, 25)}
# offsets from the last six zero-input periods, three on each feedback capacitor
OFFSET_PERIODS = range(19, 25)
SETTLE_WINDOW = 1e-6
# vout is read this long before the sar load's gate opens, clear of the gate's own charge
GATE_LEAD = 10e-9
# In period 1, just after the release from reset, s3 still settles by millivolts, and the charge
# of ota3's input gate, which the island charge leaves out, then moves the balance by about 100 pA.
ISLAND_PERIODS = range(2, 25)
# each hold is taken from just before ph1 rises to just before it falls
ISLAND_LEAD = 5e-9


class OutstageError(ValueError):
    pass


def period_starts(data, vdd):
    """clk rising edge that opens every active period; element 0 is period 1."""
    start = sampling.run_start(data, vdd)
    return sampling.edges(data, "clk", "rise", vdd, after=start - 1e-9)


def segment_min(data, name, starts, periods):
    first, last = min(periods), max(periods)
    if starts.size <= last:
        raise OutstageError(f"{starts.size} period starts, {last + 1} needed")
    inside = (data["time"] >= starts[first - 1]) & (data["time"] < starts[last])
    return float(data[name][inside].min())


def strobe_outputs(data, vdd, starts, periods, name="vout"):
    """vout - vcm at the strobe of each period, and its change over the microsecond before."""
    falls = sampling.edges(data, "ph2e", "fall", vdd, after=starts[0])
    values, changes = [], []
    for period in periods:
        inside = falls[(falls > starts[period - 1]) & (falls < starts[period])]
        if inside.size != 1:
            raise OutstageError(f"period {period} holds {inside.size} strobes")
        strobe = inside[0]
        now, before = sampling.sample(data, name, [strobe, strobe - SETTLE_WINDOW])
        values.append(now - sampling.sample(data, "vcm", [strobe])[0])
        changes.append(now - before)
    return np.array(values), np.array(changes)


def island_balance(data, vdd, starts, periods=ISLAND_PERIODS):
    """Charge gained by the held s3 island over each ph1, less the device currents into it,
    as a mean current per hold; the island is s3 with the top plate of the Cf that cfsel holds."""
    rises = sampling.edges(data, "ph1", "rise", vdd, after=starts[0] - 1e-9)
    falls = sampling.edges(data, "ph1", "fall", vdd, after=starts[0] - 1e-9)
    time = data["time"]
    balances, leaks = [], []
    for period in periods:
        if starts.size <= period:
            raise OutstageError(f"{starts.size} period starts, {period + 1} needed")
        low, high = starts[period - 1], starts[period]
        rise = rises[(rises > low) & (rises < high)]
        fall = falls[(falls > low) & (falls < high)]
        if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
            raise OutstageError(f"period {period} holds no single ph1 pulse")
        begin, end = rise[0] - ISLAND_LEAD, fall[0] - ISLAND_LEAD
        held = "cfb" if sampling.level(data, "cfsel", [0.5 * (begin + end)], vdd)[0] else "cfa"
        charge = sampling.sample(data, "qs3", [begin, end]) + sampling.sample(data, f"q{held}", [begin, end])
        inside = (time > begin) & (time < end)
        times = np.concatenate([[begin], time[inside], [end]])
        current = np.interp(times, time, data["ileaks3"] + data[f"ileak{held}"])
        leak = np.trapezoid(current, times) / (end - begin)
        balances.append((charge[1] - charge[0]) / (end - begin) - leak)
        leaks.append(leak)
    return np.array(balances), np.array(leaks)


def figures(data, vdd):
    starts = period_starts(data, vdd)
    values = {"s3_min_v": sampling.active_min(data, "s3", vdd)}
    for name, periods in SEGMENTS.items():
        values[f"s3_min_{name}_v"] = segment_min(data, "s3", starts, periods)

    # the first period of a segment carries the step between segments, so it is left out
    for name, periods in SEGMENTS.items():
        outputs, changes = strobe_outputs(data, vdd, starts, periods)
        values[f"out_{name}_mv"] = float(np.mean(outputs[1:])) * 1e3
        values[f"settle_{name}_mv"] = float(np.max(np.abs(changes[1:]))) * 1e3
        _, drift = strobe_outputs(data, vdd, starts, periods, name="vcmi")
        values[f"vcmi_drift_{name}_mv"] = float(np.max(np.abs(drift[1:]))) * 1e3
    values["settle_full_mv"] = max(values["settle_first_mv"], values["settle_second_mv"])

    balances, leaks = island_balance(data, vdd, starts)
    for period, balance in zip(ISLAND_PERIODS, balances):
        values[f"island{period}_balance_pa"] = balance * 1e12
    values["island_balance_max_pa"] = float(np.max(np.abs(balances))) * 1e12
    values["island_leak_max_pa"] = float(np.max(np.abs(leaks))) * 1e12

    edges = sampling.periods(data, vdd)
    if edges.size < max(OFFSET_PERIODS):
        raise OutstageError(f"{edges.size} active periods, {max(OFFSET_PERIODS)} needed")
    chosen = [period - 1 for period in OFFSET_PERIODS]
    held = sampling.held_output(data, edges)[chosen]
    holders = sampling.level(data, "cfsel", edges, vdd)[chosen]
    cfa, cfb = trim.split_offsets(held, holders)
    # the output transferred in ph2 of one period is held by the sar load in ph1 of the next
    strobed, _ = strobe_outputs(data, vdd, starts, [period - 1 for period in OFFSET_PERIODS])
    before = edges[chosen] - GATE_LEAD
    kept = sampling.sample(data, "vout", before) - sampling.sample(data, "vcm", before)
    values.update({
        "offset_cfa_mv": cfa * 1e3,
        "offset_cfb_mv": cfb * 1e3,
        "offset_cf_diff_mv": (cfa - cfb) * 1e3,
        "offset_cf_mismatch_mv": abs(cfa - cfb) * 1e3,
        "strobe_to_held_mv": float(np.max(np.abs(strobed - held))) * 1e3,
        "hold_change_mv": float(np.max(np.abs(kept - strobed))) * 1e3,
    })
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "outstage.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
