import numpy as np
import pytest

import synthetic
from scalp import trim, waves

PERIODS = 36


RIGHT = {16: (0.005, 1), 17: (-0.003, 0), 18: (0.0004, 0), 19: (-0.0004, 1), 20: (0.002, 1)}


def bench(cfa=0.0015, cfb=-0.0005, pretrim=0.012, done_period=21, code=-6, idd=30e-6, search=RIGHT, pedestal=0.0):
    count = PERIODS
    period = np.arange(1, count + 1)
    holders = (period % 2).astype(float)
    vout = np.where(period < 16, pretrim, np.where(holders > 0, cfb, cfa))
    vout[period - 1 == 15 - 1] = pretrim
    codes = np.where(period >= 21, code, 0)
    codes[(period >= 16) & (period < 21)] = np.arange(5) - 2
    values = {"vout": vout + pedestal, "cfsel": holders, "caldone": (period >= done_period).astype(float),
              "idd": np.full(count, idd)}
    for bit in range(5):
        values[f"trim{bit}"] = ((codes & 31) >> bit) & 1
    data = synthetic.transient(values)
    for name in ("cfsel", "caldone") + trim.TRIM_BITS:
        data[name] = data[name] * 1.08
    data = synthetic.strobed(data, *synthetic.decision_inputs(count, search))
    return synthetic.sampled(data, vout + pedestal, pedestal)


def test_figures():
    values = trim.figures(bench(), 1.08)
    assert values["offset_pretrim_mv"] == pytest.approx(12.0)
    assert values["offset_cfa_mv"] == pytest.approx(1.5)
    assert values["offset_cfb_mv"] == pytest.approx(-0.5)
    assert values["offset_cf_diff_mv"] == pytest.approx(2.0)
    assert values["offset_trimmed_mv"] == pytest.approx(1.5)
    assert values["final_code"] == -6
    assert [values[f"decision{period}_code"] for period in range(16, 21)] == [-2, -1, 0, 1, 2]
    assert values["idd_ua"] == pytest.approx(30.0)


def test_offsets_on_vout_with_the_pedestal_apart():
    for pedestal in (0.0008, -0.0011):
        values = trim.figures(bench(pedestal=pedestal), 1.08)
        assert values["sar_pedestal_mv"] == pytest.approx(pedestal * 1e3)
        assert values["offset_pretrim_mv"] == pytest.approx(12.0)
        assert values["offset_cfa_mv"] == pytest.approx(1.5)
        assert values["offset_cfb_mv"] == pytest.approx(-0.5)
        assert values["offset_trimmed_mv"] == pytest.approx(1.5)


def test_offsets_do_not_read_the_sar_sample():
    data = bench()
    data["sar"] = np.where(data["sar"] > 0.1, data["sar"] + 0.002, data["sar"])
    values = trim.figures(data, 1.08)
    assert values["offset_cfa_mv"] == pytest.approx(1.5)
    assert values["sar_pedestal_mv"] == pytest.approx(2.0)


def test_missing_vout_fails(tmp_path):
    data = bench()
    del data["vout"]
    path = synthetic.write(tmp_path / "trim.dat", data)
    with pytest.raises(waves.WaveError, match="vout"):
        waves.read(path, trim.COLUMNS)
    with pytest.raises(KeyError):
        trim.figures(data, 1.08)


def test_worst_capacitor_in_both_orders():
    assert trim.figures(bench(cfa=0.0005, cfb=-0.0035), 1.08)["offset_trimmed_mv"] == pytest.approx(-3.5)
    assert trim.figures(bench(cfa=-0.0035, cfb=0.0005), 1.08)["offset_trimmed_mv"] == pytest.approx(-3.5)


def test_cycles_count_from_reset_release():
    # rst_n rises at 1.25 periods and active period 1 starts at 3, so cal_done at the start of
    # active period 21 (23 periods) follows the clk rising edges at 2, 3, ... 23: 22 of them
    early = trim.figures(bench(done_period=21), 1.08)["cal_cycles"]
    late = trim.figures(bench(done_period=24), 1.08)["cal_cycles"]
    assert late - early == 3
    assert early == 22


def test_larger_on_a_tie_keeps_the_first():
    assert trim.larger(2.0, -2.0) == 2.0
    assert trim.larger(-1.0, 3.0) == 3.0


def test_one_capacitor_only_fails():
    with pytest.raises(trim.TrimError, match="one feedback capacitor"):
        trim.split_offsets([1.0, 2.0], [True, True])


def test_no_calibration_done_fails():
    data = bench()
    data["caldone"][:] = 0.0
    with pytest.raises(trim.TrimError, match="cal_done never rises"):
        trim.figures(data, 1.08)


def test_short_record_fails():
    data = bench()
    cut = data["time"] < 24 * synthetic.PERIOD
    data = {name: column[cut] for name, column in data.items()}
    with pytest.raises(trim.TrimError, match="25 needed"):
        trim.figures(data, 1.08)


def test_decisions_at_the_strobe():
    values = trim.figures(bench(), 1.08)
    assert [values[f"decision{period}_vout_mv"] for period in range(16, 21)] == pytest.approx(
        [5.0, -3.0, 0.4, -0.4, 2.0])
    assert [values[f"decision{period}"] for period in range(16, 21)] == [1, 0, 0, 1, 1]
    assert values["wrong_decisions"] == 0


def test_decision_against_a_clear_input_counts():
    wrong = dict(RIGHT)
    wrong[20] = (0.002, 0)
    wrong[17] = (-0.0015, 1)
    assert trim.figures(bench(search=wrong), 1.08)["wrong_decisions"] == 2


def test_decision_is_read_after_its_own_strobe():
    # alternating decisions, so a read one period early or late disagrees everywhere
    alternating = {period: ((-1) ** period * 0.004, period % 2 == 0) for period in range(14, 23)}
    assert trim.figures(bench(search=alternating), 1.08)["wrong_decisions"] == 0
    shifted = {period: ((-1) ** period * 0.004, period % 2 == 1) for period in range(14, 23)}
    assert trim.figures(bench(search=shifted), 1.08)["wrong_decisions"] == 5


def test_decision_against_a_quarter_step_counts():
    wrong = dict(RIGHT)
    wrong[19] = (-0.0006, 1)
    assert trim.figures(bench(search=wrong), 1.08)["wrong_decisions"] == 1


def test_strobes_are_counted():
    values = trim.figures(bench(), 1.08)
    assert values["strobes"] == 5
    assert values["off_edge_strobes"] == 0


def test_strobe_on_a_clk_edge_is_counted():
    data = bench()
    extra = synthetic.strobe(data["time"], [25 * synthetic.PERIOD + 20e-9], 1.08)
    data["stb"] = np.maximum(data["stb"], extra)
    values = trim.figures(data, 1.08)
    assert values["strobes"] == 6
    assert values["off_edge_strobes"] == 1


def test_missing_strobe_column_fails(tmp_path):
    from scalp import waves
    data = bench()
    del data["stb"]
    path = synthetic.write(tmp_path / "trim.dat", data)
    with pytest.raises(waves.WaveError, match="no column stb"):
        waves.read(path, trim.COLUMNS)


def test_wrong_counts_a_sign_flip_only_above_the_threshold():
    from scalp import decisions
    assert decisions.wrong([0.002, -0.002, 0.0009], [False, True, False], 1e-3) == 2
    assert decisions.wrong([-0.002, 0.002], [False, True], 1e-3) == 0
    with pytest.raises(decisions.DecisionError):
        decisions.wrong([0.002], [True, False], 1e-3)
