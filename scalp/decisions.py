"""Comparator decisions read against the input that each one judged."""

import numpy as np

from . import sampling


class DecisionError(ValueError):
    pass


def strobes(data, vdd, after):
    """ph2e falling edges after a time, each with the clk rising edge that registers its decision."""
    falls = sampling.edges(data, "ph2e", "fall", vdd, after=after)
    rises = sampling.edges(data, "clk", "rise", vdd, after=after)
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        pairs.append((fall, later[0]))
    if not pairs:
        raise DecisionError("no strobe followed by a clk rising edge")
    strobe, register = np.array(pairs).T
    return strobe, register


def read(data, vdd, signal, decision, strobe, register):
    """Input signal - vcm at each strobe and the decision (True for high) where it is registered."""
    inputs = sampling.sample(data, signal, strobe) - sampling.sample(data, "vcm", strobe)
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
# may go either way
SEARCH_PERIODS = range(30, 35)
CLEAR_INPUT = 1e-3


def search(data, vdd, periods=SEARCH_PERIODS):
    """Strobe instant, vout - vcm there and the decision of each listed active period (from 1)."""
    strobe, register = strobes(data, vdd, after=sampling.run_start(data, vdd))
    if strobe.size < max(periods):
        raise DecisionError(f"{strobe.size} strobes after run rises, {max(periods)} needed")
    chosen = [period - 1 for period in periods]
    inputs, decided = read(data, vdd, "vout", "cmp", strobe[chosen], register[chosen])
    return strobe[chosen], inputs, decided


def search_wrong(data, vdd):
    """Decisions of the calibration search against a clear input."""
    _, inputs, decided = search(data, vdd)
    return float(wrong(inputs, decided, CLEAR_INPUT))
