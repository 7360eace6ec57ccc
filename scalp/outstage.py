"""Output-stage bench figures: summing-node minimum, feedback-capacitor offsets, settling at the strobe."""

import os
from pathlib import Path

import numpy as np

from . import sampling, trim, waves

COLUMNS = ("time", "vdd", "clk", "ph1", "ph2e", "run", "cfsel", "vout", "sar", "vcm", "s3", "v2", "vcmi", "vret")
SEGMENTS = {"first": range(1, 9), "second": range(9, 17), "zero": range(17, 25)}
# offsets from the last six zero-input periods, three on each feedback capacitor
OFFSET_PERIODS = range(19, 25)
SETTLE_WINDOW = 1e-6
# vout is read this long before the sar load's gate opens, clear of the gate's own charge
GATE_LEAD = 10e-9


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
