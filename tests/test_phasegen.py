import numpy as np
import pytest

from scalp import phasegen

VDD = 1.2
PERIOD = 1e-6


def square(time, start, stop, every=PERIOD):
    local = np.mod(time, every)
    return ((local >= start) & (local < stop)).astype(float)


def bench(periods=4):
    time = np.arange(0.0, periods * PERIOD, 1e-9)
    inputs = {
        "ph1": square(time, 50e-9, 450e-9),
        "ph1e": square(time, 50e-9, 410e-9),
        "ph2": square(time, 550e-9, 950e-9),
        "ph2e": square(time, 550e-9, 910e-9),
        "run": (time >= PERIOD).astype(float),
        "selp": square(time, 0.0, PERIOD, 2 * PERIOD),
        "seln": square(time, 500e-9, 1500e-9, 2 * PERIOD),
        "cfsel": square(time, 500e-9, 1500e-9, 2 * PERIOD),
    }
    level = {name: value > 0.5 for name, value in inputs.items()}
    data = {"time": time, "vdd": np.full(time.size, VDD)}
    data.update({name: VDD * value for name, value in inputs.items()})
    data.update({name: VDD * value.astype(float)
                 for name, value in phasegen.functions(level).items()})
    return data


def test_right_outputs_pass():
    wrong, count = phasegen.check(bench(), VDD)
    assert wrong == 0
    assert count > 500


def test_swapped_copies_fail():
    data = bench()
    data["ap0s"], data["ap1s"] = data["ap1s"], data["ap0s"]
    wrong, _ = phasegen.check(data, VDD)
    assert wrong > 0


def test_early_phase_in_place_of_main_fails():
    data = bench()
    data["p1"] = data["e1"]
    wrong, _ = phasegen.check(data, VDD)
    assert wrong > 0


def test_reset_term_missing_fails():
    data = bench()
    data["ap1se"] = np.where(data["run"] > VDD / 2, data["ap1se"], 0.0)
    wrong, _ = phasegen.check(data, VDD)
    assert wrong > 0


def test_output_between_levels_fails():
    data = bench()
    data["park"] = np.full(data["time"].size, VDD / 2)
    wrong, _ = phasegen.check(data, VDD)
    assert wrong > 0


def test_missing_output_fails():
    data = bench()
    del data["cfbclr_b"]
    with pytest.raises(phasegen.PhasegenError):
        phasegen.check(data, VDD)


def test_never_in_reset_fails():
    data = bench()
    data["run"] = np.full(data["time"].size, VDD)
    with pytest.raises(phasegen.PhasegenError):
        phasegen.check(data, VDD)


def test_read_strips_vector_names(tmp_path):
    (tmp_path / "phasegen.dat").write_text("time v(vdd) v(ph1)\n0 1.2 0\n1e-9 1.2 1.2\n")
    data = phasegen.read(tmp_path / "phasegen.dat")
    assert set(data) == {"time", "vdd", "ph1"}
