import numpy as np
import pytest
from scipy.signal import lfilter

import synthetic
from scalp import fit, step, waves

IDEAL_B = [0.0, 0.0, -8 / 783]
IDEAL_A = [1.0, -50 / 27, 25 / 29]


SEARCH = {16: (0.004, 1), 17: (-0.002, 0), 18: (0.0015, 1), 19: (-0.0004, 1), 20: (0.0003, 0)}


def bench(gain=1.0, step_at=40, periods=145, size=-0.25, held=None, search=SEARCH):
    drive = np.where(np.arange(periods) >= step_at, size, 0.0)
    output = gain * lfilter(IDEAL_B, IDEAL_A, drive)
    values = {"vout": output, "vin": drive, "s3": np.full(periods, 0.25),
              "selp": np.arange(periods) % 2, "seln": np.arange(periods) % 2}
    for name in ("ap0", "ap1", "an0", "an1"):
        values[name] = np.zeros(periods)
    data = synthetic.transient(values)
    synthetic.strobed(data, *synthetic.decision_inputs(periods, search), keep_vout=True)
    if held is not None:
        held(data)
    return data


def test_ideal_filter_figures():
    values = step.figures(bench(), 1.08)
    assert values["f3db_khz"] == pytest.approx(2.004, abs=0.002)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert values["dc_gain_sign"] == -1
    assert values["step_mv"] == pytest.approx(-250.0, abs=0.01)
    assert values["vout_final_mv"] == pytest.approx(250.0, abs=1.0)
    assert values["s3_min_v"] == pytest.approx(0.25)
    assert values["a_held_change_mv"] == pytest.approx(0.0)


def test_calibration_decisions_are_checked():
    assert step.figures(bench(), 1.08)["wrong_decisions"] == 0
    wrong = dict(SEARCH)
    wrong[17] = (-0.002, 1)
    assert step.figures(bench(search=wrong), 1.08)["wrong_decisions"] == 1


def test_half_gain_reads_minus_six_db():
    assert step.figures(bench(gain=0.5), 1.08)["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_rising_step_keeps_the_corner():
    values = step.figures(bench(size=0.3), 1.2)
    assert values["f3db_khz"] == pytest.approx(2.004, abs=0.002)
    assert values["step_mv"] == pytest.approx(300.0, abs=0.01)


def test_short_record_fails():
    with pytest.raises(fit.FitError, match="100 needed"):
        step.figures(bench(periods=139), 1.08)


def test_step_too_early_fails():
    with pytest.raises(fit.FitError, match="before the output is steady"):
        step.figures(bench(step_at=2), 1.08)


def test_held_change_catches_a_droop():
    def droop(data):
        # copy 0 of the positive half loses 3 mV while it holds, in one period only
        period = synthetic.PERIOD
        window = (data["time"] > 21.6 * period) & (data["time"] < 22.02 * period)
        data["ap0"][window] = -0.003

    values = step.figures(bench(held=droop), 1.08)
    assert values["a_held_change_mv"] == pytest.approx(3.0, abs=1e-6)


def test_missing_column_fails(tmp_path):
    data = bench()
    del data["s3"]
    path = synthetic.write(tmp_path / "step.dat", data)
    with pytest.raises(waves.WaveError, match="no column s3"):
        waves.read(path, step.COLUMNS)
