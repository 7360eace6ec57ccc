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


def test_park_delay_known_answer():
    data = bench()
    # e1 falls at 410 ns and park rises with ph1's fall at 450 ns, each period
    assert phasegen.park_delay(data, VDD) == pytest.approx(40e-9, abs=2e-9)


def test_park_closing_early_is_caught():
    data = bench()
    time = data["time"]
    # a park switch whose pmos closes 10 ns after e1 falls, ahead of its nmos
    early = phasegen.functions({"ph1": square(time, 50e-9, 420e-9) > 0.5,
                                "ph2": square(time, 550e-9, 920e-9) > 0.5,
                                "ph1e": data["ph1e"] > 0.6, "ph2e": data["ph2e"] > 0.6,
                                "run": data["run"] > 0.6, "selp": data["selp"] > 0.6,
                                "seln": data["seln"] > 0.6, "cfsel": data["cfsel"] > 0.6})
    data["park_b"] = VDD * early["park_b"].astype(float)
    assert phasegen.park_delay(data, VDD) == pytest.approx(10e-9, abs=2e-9)


def test_park_never_closing_fails():
    data = bench()
    data["park"] = np.zeros(data["time"].size)
    data["park_b"] = np.full(data["time"].size, VDD)
    with pytest.raises(phasegen.PhasegenError):
        phasegen.park_delay(data, VDD)
