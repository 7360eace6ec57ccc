"""Trim bench figures: offsets before and after trim, decisions, calibration time, idle current."""

import os
from pathlib import Path

import numpy as np

from . import decisions, sampling, waves

PRETRIM_PERIOD = 15
DECISION_PERIODS = decisions.SEARCH_PERIODS
# the first four periods that hold the final code and the half step, two on each feedback
# capacitor; the integrator-path part still to settle there is under 0.1 mV
TRIMMED_PERIODS = range(22, 26)
TRIM_BITS = ("trim0", "trim1", "trim2", "trim3", "trim4")
COLUMNS = ("time", "vdd", "clk", "ph1", "ph2e", "run", "rstn", "caldone", "cfsel", "sar", "vout", "cmp", "stb",
           "vcm", "idd") + TRIM_BITS


class TrimError(ValueError):
    pass


def cycles_to_done(data, vdd):
    release = sampling.edges(data, "rstn", "rise", vdd)
    if release.size == 0:
        raise TrimError("rst_n never rises")
    done = sampling.edges(data, "caldone", "rise", vdd, after=release[0])
    if done.size == 0:
        raise TrimError("cal_done never rises")
    clocks = sampling.edges(data, "clk", "rise", vdd, after=release[0])
    return int(np.count_nonzero(clocks <= done[0] + 1e-9)), done[0]


def larger(first, second):
    """The value of larger magnitude; the first one on a tie."""
    return second if abs(second) > abs(first) else first


def split_offsets(offsets, holders):
    """Mean offset of the periods held by each feedback capacitor (holder 0 is Cfa)."""
    offsets = np.asarray(offsets, dtype=float)
    holders = np.asarray(holders, dtype=bool)
    if not holders.any() or holders.all():
        raise TrimError("the trimmed periods are all held by one feedback capacitor")
    return float(offsets[~holders].mean()), float(offsets[holders].mean())


def mean_current(data, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise TrimError("too few points to average the supply current")
    return float(np.trapezoid(data["idd"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def strobe_counts(data, vdd):
    """Latch strobes of the whole run, and those that no ph2e fall gave."""
    return {
        "strobes": float(decisions.strobe_rises(data, vdd).size),
        "off_edge_strobes": float(decisions.off_edge(data, vdd)),
    }


def search(data, vdd):
    """vout - vcm before the strobe of each decision period, the trial code there and the decision."""
    values = strobe_counts(data, vdd)
    strobe, inputs, decided = decisions.search(data, vdd, DECISION_PERIODS)
    codes = sampling.code(data, TRIM_BITS, strobe, vdd)
    for period, value, code, high in zip(DECISION_PERIODS, inputs, codes, decided):
        values[f"decision{period}_vout_mv"] = value * 1e3
        values[f"decision{period}_code"] = float(code)
        values[f"decision{period}"] = float(high)
    values["wrong_decisions"] = float(decisions.wrong(inputs, decided, decisions.CLEAR_INPUT))
    return values


def figures(data, vdd):
    edges = sampling.periods(data, vdd)
    last = max(TRIMMED_PERIODS)
    if edges.size < last:
        raise TrimError(f"{edges.size} active periods, {last} needed")
    offsets = sampling.sampled_output(data, edges)
    pedestals = sampling.pedestal(data, edges)
    codes = sampling.code(data, TRIM_BITS, edges, vdd)
    holders = sampling.level(data, "cfsel", edges, vdd)

    values = {"offset_pretrim_mv": offsets[PRETRIM_PERIOD - 1] * 1e3}
    values.update(search(data, vdd))

    trimmed = [period - 1 for period in TRIMMED_PERIODS]
    cfa, cfb = split_offsets(offsets[trimmed], holders[trimmed])
    values.update({
        "offset_cfa_mv": cfa * 1e3,
        "offset_cfb_mv": cfb * 1e3,
        "offset_cf_diff_mv": (cfa - cfb) * 1e3,
        "offset_trimmed_mv": larger(cfa, cfb) * 1e3,
        "sar_pedestal_mv": float(np.mean(pedestals[trimmed])) * 1e3,
        "final_code": float(codes[last - 1]),
    })

    cycles, done = cycles_to_done(data, vdd)
    clocks = sampling.edges(data, "clk", "rise", vdd, after=done)
    if clocks.size < 4:
        raise TrimError("fewer than three whole periods after cal_done")
    values["cal_cycles"] = float(cycles)
    values["idd_ua"] = mean_current(data, clocks[1], clocks[-1]) * 1e6
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "trim.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
