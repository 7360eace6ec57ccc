"""Comparator decisions read against the input that each one judged."""

import numpy as np

from . import sampling


class DecisionError(ValueError):
    pass


# the input is averaged over READ_WINDOW ending READ_LEAD before ph2e falls, clear of the step that
# the edge puts on vcm (up to -0.3 mV). The window spans the 100 ns steps of trapezoidal ringing on
# vcm (+/-0.2 mV from point to point in the comparator bench), which a single point would read.
READ_LEAD = 5e-9
READ_WINDOW = 200e-9
# a strobe that rises later than this after a ph2e fall was not given by that fall
STROBE_DELAY = 5e-9


def strobe_rises(data, vdd, node="stb", after=None):
    """Every rising edge of the latch's strobe node."""
    return sampling.edges(data, node, "rise", vdd, after=after)


def off_edge(data, vdd, node="stb", after=None):
    """Strobe rises that no ph2e fall gave, such as one fired by an enable changing on a clk edge."""
    falls = sampling.edges(data, "ph2e", "fall", vdd)
    count = 0
    for rise in strobe_rises(data, vdd, node, after):
        count += not np.any((falls <= rise) & (falls > rise - STROBE_DELAY))
    return count


def strobes(data, vdd, after, node="stb"):
    """ph2e fall of each strobe after a time, with the clk rising edge that registers its decision.

    Strobe rises that no ph2e fall gave are left out here and counted by off_edge.
    """
    falls = sampling.edges(data, "ph2e", "fall", vdd, after=after - STROBE_DELAY)
    rises = sampling.edges(data, "clk", "rise", vdd, after=after)
    pairs = []
    for rise in strobe_rises(data, vdd, node, after):
        given = falls[(falls <= rise) & (falls > rise - STROBE_DELAY)]
        if given.size == 0:
            continue
        later = rises[rises > rise]
        if later.size == 0:
            break
        pairs.append((given[-1], later[0]))
    if not pairs:
        raise DecisionError(f"no strobe of {node} on a ph2e fall followed by a clk rising edge")
    strobe, register = np.array(pairs).T
    return strobe, register


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise DecisionError(f"read window {start * 1e6:.3f} to {stop * 1e6:.3f} us is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def read(data, vdd, signal, decision, strobe, register):
    """Input signal - vcm before each strobe and the decision (True for high) where it is registered."""
    time = data["time"]
    difference = data[signal] - data["vcm"]
    stops = np.asarray(strobe, dtype=float) - READ_LEAD
    inputs = np.array([window_mean(time, difference, stop - READ_WINDOW, stop) for stop in stops])
    return inputs, sampling.level(data, decision, register, vdd)


def wrong(inputs, decided, threshold):
    """Decisions against the sign of an input larger than threshold in magnitude."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if inputs.shape != decided.shape:
        raise DecisionError(f"{inputs.size} inputs against {decided.size} decisions")
    clear = np.abs(inputs) > threshold
    return int(np.count_nonzero(clear & ((inputs > 0) != decided)))


# the search's decision periods, counted from run rising, and the input below which a decision
# may go either way (a quarter of the 2 mV step)
SEARCH_PERIODS = range(16, 21)
CLEAR_INPUT = 0.5e-3


def search(data, vdd, periods=SEARCH_PERIODS):
    """Strobe instant, vout - vcm before it and the decision of each listed active period (from 1).

    The latch must be strobed exactly once in each listed period and in no other after run rises.
    """
    periods = list(periods)
    strobe, register = strobes(data, vdd, after=sampling.run_start(data, vdd))
    if strobe.size != len(periods):
        raise DecisionError(f"{strobe.size} strobes after run rises, {len(periods)} expected")
    ends = sampling.periods(data, vdd)
    for period, instant in zip(periods, strobe):
        if ends.size < period or instant < ends[period - 1] or period < ends.size and instant > ends[period]:
            raise DecisionError(f"strobe at {instant * 1e6:.3f} us is outside active period {period}")
    inputs, decided = read(data, vdd, "vout", "cmp", strobe, register)
    return strobe, inputs, decided


def search_wrong(data, vdd):
    """Decisions of the calibration search against a clear input."""
    _, inputs, decided = search(data, vdd)
    return float(wrong(inputs, decided, CLEAR_INPUT))
