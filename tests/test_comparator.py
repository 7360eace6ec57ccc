import numpy as np
import pytest

import synthetic
from scalp import comparator, decisions, waves

VDD = 1.2


def bench(inputs, kicked_decisions, quiet_decisions=None, release=1.25):
    """Inputs and decisions for each period from period 3 on; each decision is registered at the next clk rise."""
    period = synthetic.PERIOD
    count = len(inputs) + 4
    time = np.unique(np.concatenate([np.linspace(0, count * period, count * 400 + 1),
                                     (np.arange(count)[:, None] * period + np.linspace(-120e-9, 20e-9, 141)[None, :]).ravel()]))
    time = time[(time >= 0) & (time <= count * period)]
    vcm = VDD / 2
    index = np.floor((time - period / 2) / period).astype(int) - 3
    valid = (index >= 0) & (index < len(inputs))
    level = np.where(valid, np.asarray(inputs)[np.clip(index, 0, len(inputs) - 1)], 0.0)
    # the latch holds each decision from its strobe, 90 ns before the period ends
    held_index = np.floor((time + 90e-9) / period).astype(int) - 4

    def latched(values):
        values = np.asarray(values, dtype=float)
        ok = (held_index >= 0) & (held_index < values.size)
        return np.where(ok, values[np.clip(held_index, 0, values.size - 1)], 0.0) * VDD

    if quiet_decisions is None:
        quiet_decisions = kicked_decisions
    phase = np.mod(time, period)
    kick = np.where(phase < period / 2, -0.12, 0.0)
    return {
        "time": time,
        "vdd": np.full(time.shape, VDD),
        "clk": synthetic.square(time, 0.0, period / 2, VDD),
        "ph2e": synthetic.square(time, period / 2 + 50e-9, period - 90e-9, VDD),
        "rstn": np.where(time >= release * period, VDD, 0.0),
        "vcm": np.full(time.shape, vcm),
        "kicked": vcm + level + np.where(valid, kick, 0.0),
        "quiet": vcm + level,
        "kicked_cmp": latched(kicked_decisions),
        "quiet_cmp": latched(quiet_decisions),
    }


INPUTS = [0.001, -0.001, -0.001, 0.001, 0.03, -0.001, -0.03, 0.001]
RIGHT = [value > 0 for value in INPUTS]


def test_right_decisions():
    values = comparator.figures(bench(INPUTS, RIGHT), VDD)
    assert values["wrong_decisions"] == 0
    assert values["kicked_decisions"] == 8
    assert values["kicked_small_decisions"] == 6
    assert values["kicked_input2_mv"] == pytest.approx(1.0)
    assert values["kicked_input3_mv"] == pytest.approx(-1.0)


def test_wrong_decisions_counted_per_case():
    kicked = list(RIGHT)
    kicked[5] = not kicked[5]
    quiet = list(RIGHT)
    quiet[0] = not quiet[0]
    quiet[7] = not quiet[7]
    values = comparator.figures(bench(INPUTS, kicked, quiet), VDD)
    assert values["kicked_wrong_decisions"] == 1
    assert values["quiet_wrong_decisions"] == 2
    assert values["wrong_decisions"] == 3


def test_decisions_one_period_late_fail():
    late = [False] + RIGHT[:-1]
    assert comparator.figures(bench(INPUTS, late), VDD)["wrong_decisions"] >= 4


def test_inputs_below_the_threshold_are_not_judged():
    values = comparator.figures(bench([0.0002, -0.0002, 0.001], [False, True, True]), VDD)
    assert values["wrong_decisions"] == 0
    assert values["kicked_decisions"] == 1


def test_no_release_fails():
    data = bench(INPUTS, RIGHT, release=100)
    with pytest.raises(decisions.DecisionError, match="rst_n never rises"):
        comparator.figures(data, VDD)


def test_missing_column_fails(tmp_path):
    data = bench(INPUTS, RIGHT)
    del data["quiet_cmp"]
    path = synthetic.write(tmp_path / "comparator.dat", data)
    with pytest.raises(waves.WaveError, match="no column quiet_cmp"):
        waves.read(path, comparator.COLUMNS)
