import numpy as np
import pytest

from scalp import integ, waves

VDD = 1.08
VCM = VDD / 2
PERIOD = 1e-6
STEP = 1e-9
PLATE = 5.4e-12


def phase(time, start, stop):
    """A phase input held high from start to stop in every period, with 1 ns edges."""
    local = np.mod(time, PERIOD)
    rise = np.clip((local - start) / STEP, 0.0, 1.0)
    fall = np.clip((stop - local) / STEP, 0.0, 1.0)
    return VDD * np.minimum(rise, fall)


def bench(periods=16, drift=0.0, level=0.25, losses=None, dip=None, peak=None, bump=None):
    """Waves of a balanced integrator; the positive half's output moves by drift each period.

    In each gap the output is parked at vcm, so a reading taken at the main phase's end rather
    than before the early phase falls finds vcm instead of the held level.
    """
    time = np.arange(0.0, (periods + 1) * PERIOD, STEP)
    data = {
        "time": time,
        "vdd": np.full(time.size, VDD),
        "ph1": phase(time, 50e-9, PERIOD / 2 - 50e-9),
        "ph1e": phase(time, 50e-9, PERIOD / 2 - 90e-9),
        "ph2": phase(time, PERIOD / 2 + 50e-9, PERIOD - 50e-9),
        "ph2e": phase(time, PERIOD / 2 + 50e-9, PERIOD - 90e-9),
        "run": np.where(time > PERIOD - 20e-9, VDD, 0.0),
        "vcm": np.full(time.size, VCM),
        "vcmi": np.full(time.size, 0.324),
        "vret": np.full(time.size, 0.323),
    }
    index = np.floor(time / PERIOD)
    local = np.mod(time, PERIOD)
    in_first = (local > 40e-9) & (local < PERIOD / 2 - 60e-9)
    in_second = (local > PERIOD / 2 + 40e-9) & (local < PERIOD - 60e-9)
    data["x"] = np.where(local < PERIOD / 2, VCM - level, VCM + level)
    output = np.full(time.size, VCM)
    output[in_first] = (VCM - level + drift * index)[in_first]
    output[in_second] = VCM + level
    data["y"] = output
    data["s"] = np.full(time.size, 0.324)
    data["tp"] = np.full(time.size, 0.324)
    data["bp"] = np.full(time.size, 0.8)
    data["tn"] = np.full(time.size, 0.324)
    data["bn"] = np.full(time.size, 0.3)
    for when, volts in (losses or []):
        data["tp"] = data["tp"] - np.where(time > when, volts, 0.0)
    if dip:
        when, volts = dip
        data["s"] = np.where(np.abs(time - when) < 5e-9, volts, data["s"])
    if peak:
        when, volts = peak
        data["s"] = np.where(np.abs(time - when) < 5e-9, volts, data["s"])
    if bump:
        when, volts = bump
        data["vcmi"] = data["vcmi"] + np.where(np.abs(time - when) < 30e-9, volts, 0.0)
    return data


def ph2_middle(period):
    return period * PERIOD + 0.75 * PERIOD


def ph1e_end(period):
    return period * PERIOD + PERIOD / 2 - 90e-9 - 2e-9


def test_drift_known_answer():
    mean, count = integ.drift(bench(drift=50e-6), VDD, PLATE, first=5)
    assert mean == pytest.approx(50e-6, rel=1e-3)
    assert count == 12


def test_drift_windows_apart():
    data = bench(periods=20)
    # the positive half steps by 0.1 mV a period from period 11 on
    index = np.floor(data["time"] / PERIOD)
    first_half = np.mod(data["time"], PERIOD) < PERIOD / 2
    parked = data["y"] == VCM
    extra = np.where(first_half & ~parked, 100e-6 * np.clip(index - 10, 0, None), 0.0)
    data["y"] = data["y"] + extra
    values = integ.figures(data, VDD, PLATE, windows={"early": (2, 10), "late": (12, 19)})
    assert values["early_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["late_mv"] == pytest.approx(0.1, rel=1e-3)
    assert values["early_periods"] == 9
    assert values["late_periods"] == 8


def test_drift_window_past_the_run_fails():
    with pytest.raises(integ.IntegError):
        integ.drift(bench(periods=10), VDD, PLATE, first=2, last=30)


def test_window_argument():
    assert integ.window("drift:2:8") == ("drift", (2, 8))
    assert integ.window("late:12:") == ("late", (12, None))
    for text in ("drift:2", "drift:a:8", "2x:2:8"):
        with pytest.raises(Exception):
            integ.window(text)


def test_drift_share_of_the_signal_charge():
    # 50 uV a period against 0.4 pF x 0.5 V / 5.4 pF = 37 mV of signal
    values = integ.figures(bench(drift=50e-6), VDD, PLATE, signal_plate=0.4e-12)
    assert values["drift_pct"] == pytest.approx(100 * 50e-6 / (0.4e-12 * 0.5 / PLATE), rel=1e-3)
    half = integ.figures(bench(drift=50e-6, level=0.125), VDD, PLATE, signal_plate=0.4e-12)
    assert half["drift_pct"] == pytest.approx(2 * values["drift_pct"], rel=1e-3)


def test_drift_without_signal_fails():
    with pytest.raises(integ.IntegError):
        integ.figures(bench(level=0.0), VDD, PLATE)


def test_drift_sign_and_factor_of_two():
    small = integ.figures(bench(drift=-50e-6), VDD, PLATE)
    large = integ.figures(bench(drift=100e-6), VDD, PLATE)
    assert small["drift_signed_mv"] == pytest.approx(-0.05, rel=1e-3)
    assert small["drift_mv"] == pytest.approx(0.05, rel=1e-3)
    assert large["drift_mv"] == pytest.approx(0.1, rel=1e-3)


def test_drift_read_before_the_early_phase_falls():
    data = bench(drift=50e-6)
    # read at the main phase's end, the output is already parked at vcm
    swapped = dict(data, ph1e=data["ph1"], ph2e=data["ph2"])
    mean, _ = integ.drift(swapped, VDD, PLATE)
    assert abs(mean - 50e-6) > 25e-6


def test_damped_residual_zero_when_settled():
    data = bench()
    # v2 equal to a settled a/f = 1 stage of its own input leaves no residual
    data["x"] = np.where(np.mod(data["time"], PERIOD) < PERIOD / 2, VCM - 0.25, VCM + 0.25)
    mean, _ = integ.drift(data, VDD, 5e-12, damping=0.8e-12, input_plate=0.8e-12)
    assert abs(mean) < 1e-9
    shifted, _ = integ.drift(data, VDD, 5e-12, damping=0.8e-12, input_plate=0.4e-12)
    assert shifted == pytest.approx(-0.4e-12 * 0.5 / 5e-12, rel=1e-3)


def test_idle_loss_known_answer():
    loss = integ.idle_loss(bench(losses=[(ph2_middle(5), 0.2e-3)]), VDD, PLATE)
    assert loss == pytest.approx((PLATE + integ.TOP_PARASITIC) * 0.2e-3, rel=1e-3)


def test_idle_loss_worst_in_both_orders():
    early = bench(losses=[(ph2_middle(3), 0.4e-3), (ph2_middle(9), 0.1e-3)])
    late = bench(losses=[(ph2_middle(3), 0.1e-3), (ph2_middle(9), 0.4e-3)])
    expected = (PLATE + integ.TOP_PARASITIC) * 0.4e-3
    assert integ.idle_loss(early, VDD, PLATE) == pytest.approx(expected, rel=1e-3)
    assert integ.idle_loss(late, VDD, PLATE) == pytest.approx(expected, rel=1e-3)


def test_range_from_skips_earlier_periods():
    data = bench(dip=(3.3e-6, -0.05))
    assert integ.figures(data, VDD, PLATE)["s_min_v"] == pytest.approx(-0.05)
    assert integ.figures(data, VDD, PLATE, range_from=6)["s_min_v"] == pytest.approx(0.324)
    late = bench(losses=[(ph2_middle(3), 0.4e-3), (ph2_middle(9), 0.1e-3)])
    assert integ.figures(late, VDD, PLATE, range_from=6)["idle_loss_fc"] == pytest.approx(
        (PLATE + integ.TOP_PARASITIC) * 0.1e-3 * 1e15, rel=1e-3)


def test_summing_node_extremes_in_both_orders():
    first = integ.figures(bench(dip=(3.3e-6, -0.05), peak=(9.3e-6, 0.71)), VDD, PLATE)
    second = integ.figures(bench(dip=(9.3e-6, -0.05), peak=(3.3e-6, 0.71)), VDD, PLATE)
    for values in (first, second):
        assert values["s_min_v"] == pytest.approx(-0.05)
        assert values["s_max_v"] == pytest.approx(0.71)
        assert values["s_rail_margin_v"] == pytest.approx(-0.05)


def test_reference_error_at_phase_end_in_both_orders():
    early = integ.figures(bench(bump=(ph1e_end(3), 2e-3)), VDD, PLATE)
    late = integ.figures(bench(bump=(ph1e_end(11), -3e-3)), VDD, PLATE)
    assert early["vcmi_v"] == pytest.approx(0.324)
    assert early["vcmi_err_mv"] == pytest.approx(2.0, rel=1e-3)
    assert late["vcmi_err_mv"] == pytest.approx(-3.0, rel=1e-3)
    assert early["vx_mv"] == pytest.approx(-1.0 - 2.0, rel=1e-3)
    assert late["vx_mv"] == pytest.approx(-1.0 + 3.0, rel=1e-3)


def test_largest_keeps_sign_in_both_orders():
    assert integ.largest([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert integ.largest([-0.3, 0.1, 0.2]) == pytest.approx(-0.3)
    assert integ.largest([0.3, -0.1]) == pytest.approx(0.3)


def test_no_run_fails():
    data = bench()
    data["run"] = np.zeros_like(data["time"])
    with pytest.raises(integ.IntegError):
        integ.figures(data, VDD, PLATE)


def test_too_few_periods_fails():
    with pytest.raises(integ.IntegError):
        integ.drift(bench(periods=6), VDD, PLATE, first=5)


def test_bad_plate_fails():
    with pytest.raises(integ.IntegError):
        integ.drift(bench(), VDD, 0.0)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        integ.main(["--plate-pf", "5.4", "--signal-pf", "0.4"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header = " ".join(integ.COLUMNS)
    (tmp_path / "integ.dat").write_text(f"{header}\n0 1.08 oops\n")
    with pytest.raises(waves.WaveError):
        integ.main(["--plate-pf", "5.4", "--signal-pf", "0.4"])


def test_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = [name for name in integ.COLUMNS if name != "tn"]
    rows = "\n".join(" ".join(["0.5"] * len(names)) for _ in range(3))
    (tmp_path / "integ.dat").write_text(" ".join(names) + "\n" + rows + "\n")
    with pytest.raises(waves.WaveError):
        integ.main(["--plate-pf", "5.4", "--signal-pf", "0.4"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    data = bench(drift=50e-6)
    table = np.column_stack([data[name] for name in integ.COLUMNS])
    np.savetxt(tmp_path / "integ.dat", table, header=" ".join(integ.COLUMNS), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    integ.main(["--plate-pf", "5.4", "--signal-pf", "0.4"])
    out = capsys.readouterr().out
    assert "drift_mv = 0.05" in out
    assert "idle_loss_fc = " in out


SETTLE = 100e-9


def island(data, rates, currents):
    """Island charges that grow at rates[k] in the phase of island k, with device currents."""
    time = data["time"]
    columns = {"time": time}
    for index, (rate, current) in enumerate(zip(rates, currents)):
        columns[f"qisland{index}"] = -2.7e-12 + rate * time
        columns[f"iisland{index}"] = np.full(time.size, current)
    return columns


def test_island_balance_known_answer():
    data = bench()
    balanced = integ.island_balance(data, island(data, (50e-12, 50e-12), (50e-12, 50e-12)), VDD, PERIOD, SETTLE)
    assert np.max(np.abs(balanced)) < 1e-15
    lost = integ.island_balance(data, island(data, (50e-12, 50e-12), (76e-12, 50e-12)), VDD, PERIOD, SETTLE)
    # ph1e windows come first and read island 0, short of 26 pA
    assert lost[0] == pytest.approx(-26e-12, rel=1e-3)
    assert lost[-1] == pytest.approx(0.0, abs=1e-15)
    assert lost.size == 2 * 16


def test_island_balance_reads_each_island_in_its_own_phase():
    data = bench()
    first = integ.island_balance(data, island(data, (80e-12, 0.0), (0.0, 0.0)), VDD, PERIOD, SETTLE)
    second = integ.island_balance(data, island(data, (0.0, 80e-12), (0.0, 0.0)), VDD, PERIOD, SETTLE)
    half = first.size // 2
    assert np.all(first[:half] == pytest.approx(80e-12, rel=1e-3))
    assert np.max(np.abs(first[half:])) < 1e-15
    assert np.all(second[half:] == pytest.approx(80e-12, rel=1e-3))


def test_island_balance_with_no_phase_fails():
    data = bench()
    with pytest.raises(integ.IntegError):
        integ.island_balance(data, island(data, (0.0, 0.0), (0.0, 0.0)), VDD, 100 * PERIOD, SETTLE)


def test_combine_signs_in_both_orders():
    one = {"drift_mv": 0.1, "drift_signed_mv": 0.1, "drift_pct": 0.2, "drift_periods": 7.0,
           "s_min_v": 0.3, "s_max_v": 0.4, "s_rail_margin_v": 0.3, "idle_loss_fc": 0.2,
           "vcmi_v": 0.36, "vcmi_err_mv": 0.01, "vret_err_mv": -0.03, "vx_mv": -0.7,
           "s1_balance_max_pa": 5.0}
    other = {"drift_mv": 0.3, "drift_signed_mv": -0.3, "drift_pct": 0.6, "drift_periods": 6.0,
             "s_min_v": 0.25, "s_max_v": 0.45, "s_rail_margin_v": 0.25, "idle_loss_fc": 0.1,
             "vcmi_v": 0.362, "vcmi_err_mv": -0.02, "vret_err_mv": 0.01, "vx_mv": -0.8,
             "s1_balance_max_pa": 9.0}
    for pos, neg in ((one, other), (other, one)):
        merged = integ.combine({"pos": pos, "neg": neg})
        assert merged["drift_mv"] == pytest.approx(0.3)
        assert merged["drift_pct"] == pytest.approx(0.6)
        assert merged["drift_periods"] == 6
        assert merged["s_min_v"] == pytest.approx(0.25)
        assert merged["s_max_v"] == pytest.approx(0.45)
        assert merged["s_rail_margin_v"] == pytest.approx(0.25)
        assert merged["idle_loss_fc"] == pytest.approx(0.2)
        assert merged["vcmi_v"] == pytest.approx(0.361)
        assert merged["vcmi_err_mv"] == pytest.approx(-0.02)
        assert merged["vret_err_mv"] == pytest.approx(-0.03)
        assert merged["vx_mv"] == pytest.approx(-0.8)
        assert merged["s1_balance_max_pa"] == pytest.approx(9.0)
        assert merged["drift_mv_pos"] == pos["drift_mv"]
        assert merged["drift_mv_neg"] == neg["drift_mv"]
    merged = integ.combine({"pos": one, "neg": other})
    # +0.1 and -0.3 mV: -0.1 mV whatever the sign, 0.2 mV that follows it
    assert merged["drift_alpha_mv"] == pytest.approx(-0.1)
    assert merged["drift_beta_mv"] == pytest.approx(0.2)
    swapped = integ.combine({"pos": other, "neg": one})
    assert swapped["drift_alpha_mv"] == pytest.approx(-0.1)
    assert swapped["drift_beta_mv"] == pytest.approx(-0.2)


def test_combine_unknown_or_unequal_figures_fail():
    with pytest.raises(integ.IntegError):
        integ.combine({"pos": {"gain_db": 1.0}, "neg": {"gain_db": 2.0}})
    with pytest.raises(integ.IntegError):
        integ.combine({"pos": {"drift_mv": 1.0}, "neg": {"drift_pct": 2.0}})
