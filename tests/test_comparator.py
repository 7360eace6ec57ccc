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
    strobe = synthetic.strobe(time, [(index + 4) * period - 90e-9 for index in range(len(inputs))], VDD)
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
        "kicked_stb": strobe,
        "quiet_stb": strobe.copy(),
    }


# the bench's order, +/-0.3 mV inputs at 14, 16, 18 and 20, each after a clear input of the other sign
INPUTS = [-0.001, 0.001, -0.001, -0.001, 0.001, 0.03, -0.001, -0.03, 0.001, 0.06, -0.001, -0.06, 0.001, -0.001,
          0.0003, 0.001, -0.0003, 0.03, -0.0003, -0.03, 0.0003, 0.001]
RIGHT = [value > 0 for value in INPUTS]


def test_right_decisions():
    values = comparator.figures(bench(INPUTS, RIGHT), VDD)
    assert values["wrong_decisions"] == 0
    assert values["after_opposite_wrong_decisions"] == 0
    assert values["off_edge_strobes"] == 0
    assert values["kicked_decisions"] == 18
    assert values["kicked_small_decisions"] == 12
    assert values["kicked_input1_mv"] == pytest.approx(1.0)
    assert values["kicked_input2_mv"] == pytest.approx(-1.0)
    assert values["quiet_input14_mv"] == pytest.approx(0.3)
    assert values["quiet_input16_mv"] == pytest.approx(-0.3)


def test_wrong_decisions_counted_per_case():
    kicked = list(RIGHT)
    kicked[5] = not kicked[5]
    quiet = list(RIGHT)
    quiet[1] = not quiet[1]
    quiet[7] = not quiet[7]
    values = comparator.figures(bench(INPUTS, kicked, quiet), VDD)
    assert values["kicked_wrong_decisions"] == 1
    assert values["quiet_wrong_decisions"] == 2
    assert values["wrong_decisions"] == 3


def test_decisions_one_period_late_fail():
    late = [False] + RIGHT[:-1]
    values = comparator.figures(bench(INPUTS, late), VDD)
    assert values["wrong_decisions"] >= 4
    assert values["after_opposite_wrong_decisions"] == 8


def test_inputs_below_the_threshold_are_not_judged():
    inputs = [0.0002, -0.0002, 0.001] + INPUTS[3:]
    decided = [False, True, True] + RIGHT[3:]
    values = comparator.figures(bench(inputs, decided), VDD)
    assert values["wrong_decisions"] == 0
    assert values["kicked_decisions"] == 16


def test_after_opposite_decisions_counted_per_case():
    kicked = list(RIGHT)
    kicked[14] = not kicked[14]
    quiet = list(RIGHT)
    quiet[16] = not quiet[16]
    quiet[20] = not quiet[20]
    values = comparator.figures(bench(INPUTS, kicked, quiet), VDD)
    assert values["kicked_after_opposite_wrong_decisions"] == 1
    assert values["quiet_after_opposite_wrong_decisions"] == 2
    assert values["after_opposite_wrong_decisions"] == 3
    assert values["wrong_decisions"] == 0


def test_after_opposite_judged_against_the_input_as_read():
    # a -0.25 mV shift on the kicked input turns +0.3 mV into +0.05 mV, still judged by its sign
    data = bench(INPUTS, RIGHT)
    data["kicked"] = data["kicked"] - 0.25e-3
    values = comparator.figures(data, VDD)
    assert values["kicked_input14_mv"] == pytest.approx(0.05)
    assert values["kicked_input16_mv"] == pytest.approx(-0.55)
    assert values["kicked_after_opposite_wrong_decisions"] == 0


def test_short_run_fails():
    inputs = INPUTS[:-2]
    with pytest.raises(decisions.DecisionError, match="20 decisions on kicked, 21 needed"):
        comparator.figures(bench(inputs, [value > 0 for value in inputs]), VDD)


def test_strobe_on_a_clk_edge_is_counted():
    data = bench(INPUTS, RIGHT)
    extra = synthetic.strobe(data["time"], [2 * synthetic.PERIOD + 20e-9], VDD)
    data["kicked_stb"] = np.maximum(data["kicked_stb"], extra)
    values = comparator.figures(data, VDD)
    assert values["off_edge_strobes"] == 1
    assert values["wrong_decisions"] == 0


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


def test_missing_strobe_column_fails(tmp_path):
    data = bench(INPUTS, RIGHT)
    del data["kicked_stb"]
    path = synthetic.write(tmp_path / "comparator.dat", data)
    with pytest.raises(waves.WaveError, match="no column kicked_stb"):
        waves.read(path, comparator.COLUMNS)
