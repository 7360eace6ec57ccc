"""Per-period samples of a whole-filter transient."""

import numpy as np

from . import waves


def supply(data):
    vdd = float(np.median(data["vdd"]))
    if not 0.9 < vdd < 1.5:
        raise waves.WaveError(f"supply of {vdd:.3f} V is outside the range of the design")
    return vdd


def edges(data, name, edge, vdd, after=None):
    times = waves.crossings(data["time"], data[name], vdd / 2.0, edge)
    if after is not None:
        times = times[times > after]
    return times


def run_start(data, vdd):
    """Time at which the logic leaves reset; active period 1 holds the next ph1."""
    rises = edges(data, "run", "rise", vdd)
    if rises.size == 0:
        raise waves.WaveError("run never rises")
    return rises[0]


def sample(data, name, instants):
    return waves.at(data["time"], data[name], instants)


def periods(data, vdd):
    """ph1 falling edge of every active period; element 0 is period 1."""
    return edges(data, "ph1", "fall", vdd, after=run_start(data, vdd))


# the load's gate opens when ph1 falls and the bench resets the load 20 ns later; the sample is
# read between the two, clear of the gate's own edge
SAR_DELAY = 10e-9
# the filter's switches kick vcm through its 1 kOhm source as ph1 falls (about +2 mV for 100 ns
# at slow), so the reference is read before the gate opens, where it has settled through ph1
VCM_LEAD = 5e-9


def held_output(data, edges):
    """Held sample minus vcm: the SAR load SAR_DELAY after its gate opens at each edge, against
    vcm VCM_LEAD before the edge."""
    edges = np.asarray(edges)
    return sample(data, "sar", edges + SAR_DELAY) - sample(data, "vcm", edges - VCM_LEAD)


# the gate's own edge reaches vout in the last nanosecond before the ph1 crossing, so the output
# that the load samples is read just ahead of it
OPEN_LEAD = 2e-9


def sampled_output(data, edges):
    """vout minus vcm as the SAR load's gate opens at each edge: vout OPEN_LEAD and vcm VCM_LEAD
    before the edge."""
    edges = np.asarray(edges)
    return sample(data, "vout", edges - OPEN_LEAD) - sample(data, "vcm", edges - VCM_LEAD)


def pedestal(data, edges):
    """The SAR load's own step: its held sample SAR_DELAY after the gate opens, less vout as the
    gate opens."""
    edges = np.asarray(edges)
    return sample(data, "sar", edges + SAR_DELAY) - sample(data, "vout", edges - OPEN_LEAD)


def drive_and_output(data, vdd):
    """Input as sampled at each ph1e fall and output as held at each ph1 fall, per active period."""
    edges = periods(data, vdd)
    early = edges_after_run(data, "ph1e", "fall", vdd)
    count = min(edges.size, early.size)
    edges, early = edges[:count], early[:count]
    drive = sample(data, "vin", early) - sample(data, "vcm", early)
    return drive, held_output(data, edges), edges


def edges_after_run(data, name, edge, vdd):
    return edges(data, name, edge, vdd, after=run_start(data, vdd))


def level(data, name, instants, vdd):
    return sample(data, name, instants) > vdd / 2.0


def held_change(data, vdd, held, phase, select, copy, settle=20e-9):
    """Largest change of a capacitor's held voltage between its sampling and its delivery.

    The copy samples in each pulse of phase where select equals copy, and delivers in the
    next pulse of the same phase.
    """
    start = run_start(data, vdd)
    rises = edges(data, phase, "rise", vdd, after=start)
    falls = edges(data, phase, "fall", vdd, after=start)
    worst = 0.0
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        if level(data, select, [fall - settle], vdd)[0] != bool(copy):
            continue
        sampled = sample(data, held, [fall + settle])[0]
        delivered = sample(data, held, [later[0] - settle])[0]
        worst = max(worst, abs(delivered - sampled))
    return worst


def code(data, names, instants, vdd):
    """Two's-complement code read from bit waveforms, least significant first."""
    value = sum(level(data, name, instants, vdd).astype(int) << index for index, name in enumerate(names))
    sign = 1 << (len(names) - 1)
    return np.where(value >= sign, value - 2 * sign, value)


def active_min(data, name, vdd):
    return float(data[name][data["time"] > run_start(data, vdd)].min())


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
