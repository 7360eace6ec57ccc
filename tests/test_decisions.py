import numpy as np
import pytest

import synthetic
from scalp import decisions

VDD = 1.2
PERIODS = 22
SEARCH = {16: (0.004, 1), 17: (-0.002, 0), 18: (0.0003, 0), 19: (-0.0007, 0), 20: (0.0012, 1)}


def run(search=SEARCH, strobe_periods=range(16, 21), **options):
    inputs, decided = synthetic.decision_inputs(PERIODS, search)
    return synthetic.decision_run(inputs, decided, strobe_periods, VDD, **options)


def test_search_reads_each_decision_period():
    strobe, inputs, decided = decisions.search(run(), VDD)
    assert strobe.size == 5
    assert inputs == pytest.approx([0.004, -0.002, 0.0003, -0.0007, 0.0012], abs=1e-9)
    assert list(decided) == [True, False, False, False, True]
    assert decisions.search_wrong(run(), VDD) == 0


def test_quarter_step_is_the_threshold():
    search = dict(SEARCH)
    search[19] = (-0.0004, 0)
    assert decisions.search_wrong(run(search), VDD) == 0
    search[18] = (0.0006, 0)
    assert decisions.search_wrong(run(search), VDD) == 1


def test_input_is_read_before_the_edge():
    # a -0.3 mV step on vcm at the edge would turn -0.6 mV into -0.3 mV and hide the wrong decision
    search = {16: (0.004, 1), 17: (-0.0006, 1), 18: (0.002, 1), 19: (-0.002, 0), 20: (0.002, 1)}
    data = run(search, vcm_edge_step=-0.3e-3)
    _, inputs, _ = decisions.search(data, VDD)
    assert inputs[1] == pytest.approx(-0.0006, abs=1e-9)
    assert decisions.search_wrong(data, VDD) == 1


def test_ringing_on_vcm_is_averaged():
    data = run(vcm_ringing=0.2e-3)
    _, inputs, _ = decisions.search(data, VDD)
    assert inputs == pytest.approx([0.004, -0.002, 0.0003, -0.0007, 0.0012], abs=0.03e-3)


def test_extra_strobe_fails():
    with pytest.raises(decisions.DecisionError, match="6 strobes after run rises, 5 expected"):
        decisions.search(run(strobe_periods=range(16, 22)), VDD)


def test_missing_strobe_fails():
    with pytest.raises(decisions.DecisionError, match="4 strobes after run rises, 5 expected"):
        decisions.search(run(strobe_periods=range(16, 20)), VDD)


def test_strobes_a_period_early_fail():
    with pytest.raises(decisions.DecisionError, match="outside active period 16"):
        decisions.search(run(strobe_periods=range(15, 20)), VDD)


def test_strobes_a_period_late_fail():
    with pytest.raises(decisions.DecisionError, match="outside active period"):
        decisions.search(run(strobe_periods=range(17, 22)), VDD)


def test_strobe_on_a_clk_edge_is_off_edge():
    data = run()
    data["stb"] = np.maximum(data["stb"], synthetic.strobe(data["time"], [24 * synthetic.PERIOD + 20e-9], VDD))
    assert decisions.strobe_rises(data, VDD).size == 6
    assert decisions.off_edge(data, VDD) == 1
    assert decisions.search(data, VDD)[0].size == 5


def test_no_strobe_fails():
    with pytest.raises(decisions.DecisionError, match="no strobe"):
        decisions.search(run(strobe_periods=[]), VDD)


def test_window_outside_the_record_fails():
    data = run()
    with pytest.raises(decisions.DecisionError, match="outside the record"):
        decisions.window_mean(data["time"], data["vout"], -1e-6, 1e-6)
