import numpy as np
import pytest

import synthetic
from scalp import outstage, waves

VDD = 1.2
PERIODS = 26


def bench(cfa=0.002, cfb=-0.001, dips=None, settle=0.0, held_shift=0.0):
    """Output stage run: +0.3 V for periods 1 to 8, -0.3 V for 9 to 16, then the offsets.

    out[p] is transferred in ph2 of period p and held by the sar load in ph1 of period p + 1.
    """
    period = np.arange(1, PERIODS + 1)
    holders = (period % 2).astype(float)
    receiver = ((period + 1) % 2).astype(bool)
    out = np.where(period <= 8, 0.3, np.where(period <= 16, -0.3, np.where(receiver, cfb, cfa)))
    held = np.concatenate([[0.0], out[:-1]]) + held_shift
    data = synthetic.transient({"vout": held, "cfsel": holders}, vdd=VDD)
    data["cfsel"] = data["cfsel"] * VDD
    time = data["time"]
    index = np.floor(time / synthetic.PERIOD).astype(int) - 3
    phase = np.mod(time, synthetic.PERIOD)
    active = (index >= 0) & (index < PERIODS)
    current = np.where(active, out[np.clip(index, 0, PERIODS - 1)], 0.0)
    previous = np.where(active, held[np.clip(index, 0, PERIODS - 1)], 0.0)
    level = np.where(phase >= synthetic.PERIOD / 2, current, previous)
    # a settling error is a ramp through the microsecond before the strobe
    data["vout"] = data["vcm"] + level + settle * np.clip((phase - (synthetic.PERIOD - 90e-9)) / 1e-6, -1, 0)
    data["ph2e"] = synthetic.square(time, synthetic.PERIOD / 2 + 50e-9, synthetic.PERIOD - 90e-9, VDD)
    data["v2"] = data["vcm"]
    data["vcmi"] = np.full(time.shape, 0.3)
    s3 = np.full(time.shape, 0.3)
    for active_period, value in (dips or {}).items():
        at = (active_period + 2 + 0.6) * synthetic.PERIOD
        s3[np.argmin(np.abs(time - at))] = value
    data["s3"] = s3
    island(data)
    return data


def island(data, ramp=20e-12, leak_s3=5e-12, leak_cfa=3e-12, leak_cfb=3e-12, steps=None):
    """Island charges rising at ramp amperes with constant device currents, and a charge step of
    steps[p] coulombs on the held plate halfway through ph1 of active period p."""
    time = data["time"]
    data["qs3"] = 0.4e-12 + ramp * time
    for name in ("qcfa", "qcfb"):
        data[name] = np.full(time.shape, 0.1e-12)
    for period, step in (steps or {}).items():
        name = "qcfb" if period % 2 else "qcfa"
        data[name] = data[name] + np.where(time > (period + 2 + 0.25) * synthetic.PERIOD, step, 0.0)
    data["ileaks3"] = np.full(time.shape, leak_s3)
    data["ileakcfa"] = np.full(time.shape, leak_cfa)
    data["ileakcfb"] = np.full(time.shape, leak_cfb)
    return data


def test_figures():
    values = outstage.figures(bench(dips={3: 0.2, 12: 0.12, 20: 0.25}), VDD)
    assert values["s3_min_v"] == pytest.approx(0.12)
    assert values["s3_min_first_v"] == pytest.approx(0.2)
    assert values["s3_min_second_v"] == pytest.approx(0.12)
    assert values["s3_min_zero_v"] == pytest.approx(0.25)
    assert values["out_first_mv"] == pytest.approx(300.0)
    assert values["out_second_mv"] == pytest.approx(-300.0)
    assert values["offset_cfa_mv"] == pytest.approx(2.0)
    assert values["offset_cfb_mv"] == pytest.approx(-1.0)
    assert values["offset_cf_diff_mv"] == pytest.approx(3.0)
    assert values["offset_cf_mismatch_mv"] == pytest.approx(3.0)
    assert values["settle_zero_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["strobe_to_held_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["hold_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_held_output_against_the_strobe_of_the_period_before():
    for shift in (0.0004, -0.0008):
        values = outstage.figures(bench(held_shift=shift), VDD)
        assert values["strobe_to_held_mv"] == pytest.approx(abs(shift) * 1e3)
        assert values["hold_change_mv"] == pytest.approx(abs(shift) * 1e3)


def test_sar_gate_step_is_no_hold_change():
    data = bench()
    data["sar"] = np.where(data["sar"] > 0.1, data["sar"] + 0.0004, data["sar"])
    values = outstage.figures(data, VDD)
    assert values["strobe_to_held_mv"] == pytest.approx(0.4)
    assert values["hold_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_capacitors_in_both_orders():
    values = outstage.figures(bench(cfa=-0.001, cfb=0.002), VDD)
    assert values["offset_cfa_mv"] == pytest.approx(-1.0)
    assert values["offset_cfb_mv"] == pytest.approx(2.0)
    assert values["offset_cf_diff_mv"] == pytest.approx(-3.0)
    assert values["offset_cf_mismatch_mv"] == pytest.approx(3.0)


def test_settling_error_is_the_change_before_the_strobe():
    values = outstage.figures(bench(settle=0.5e-3), VDD)
    for name in ("first", "second", "zero", "full"):
        assert values[f"settle_{name}_mv"] == pytest.approx(0.5, rel=0.05)


def test_short_run_fails():
    data = bench()
    cut = data["time"] < 20 * synthetic.PERIOD
    data = {name: column[cut] for name, column in data.items()}
    with pytest.raises(outstage.OutstageError, match="needed"):
        outstage.figures(data, VDD)


def test_island_balance_is_the_charge_not_carried_by_the_devices():
    values = outstage.figures(bench(), VDD)
    for period in outstage.ISLAND_PERIODS:
        assert values[f"island{period}_balance_pa"] == pytest.approx(12.0)
    assert values["island_balance_max_pa"] == pytest.approx(12.0)
    assert values["island_leak_max_pa"] == pytest.approx(8.0)


def test_island_takes_the_plate_of_the_holding_capacitor():
    # odd periods are held by cfb
    values = outstage.figures(island(bench(), leak_cfa=0.0, leak_cfb=30e-12), VDD)
    assert values["island3_balance_pa"] == pytest.approx(-15.0)
    assert values["island4_balance_pa"] == pytest.approx(15.0)
    assert values["island_balance_max_pa"] == pytest.approx(15.0)
    assert values["island_leak_max_pa"] == pytest.approx(35.0)


def test_island_charge_lost_in_one_hold_in_both_orders():
    hold = synthetic.PERIOD / 2 - 100e-9
    for steps in ({6: -0.4e-15, 11: 0.2e-15}, {6: 0.2e-15, 11: -0.4e-15}):
        values = outstage.figures(island(bench(), ramp=8e-12, steps=steps), VDD)
        for period, step in steps.items():
            assert values[f"island{period}_balance_pa"] == pytest.approx(step / hold * 1e12, rel=0.03)
        assert values["island7_balance_pa"] == pytest.approx(0.0, abs=1e-6)
        assert values["island_balance_max_pa"] == pytest.approx(0.4e-15 / hold * 1e12, rel=0.03)


def test_missing_island_column_fails(tmp_path):
    data = bench()
    data["vret"] = np.full(data["time"].shape, 0.3)
    waves.read(synthetic.write(tmp_path / "whole.dat", data), outstage.COLUMNS)
    del data["ileakcfb"]
    path = synthetic.write(tmp_path / "outstage.dat", data)
    with pytest.raises(waves.WaveError, match="ileakcfb"):
        waves.read(path, outstage.COLUMNS)
    with pytest.raises(KeyError):
        outstage.figures(data, VDD)
