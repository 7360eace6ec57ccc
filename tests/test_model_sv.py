import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
CASES = Path(__file__).resolve().parent / "cases"
COMMANDS = {
    "icarus": ["vvp", "-n", str(BUILD / "scalp_model.vvp")],
    "verilator": [str(BUILD / "scalp_model_verilator")],
}
SIMULATORS = sorted(COMMANDS)

IDEAL = ["+ota_gain=1e12", "+tau1_ns=1", "+tau2_ns=1", "+tau3_ns=1"]
STEP_V = -0.3
SETTLED_PERIODS = 300
DAC_UNIT = 2.22
CF = 1200.0


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-C", str(ROOT / "model"), "all"], capture_output=True, text=True)
    assert result.returncode == 0, f"model build failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    return COMMANDS


def simulate(built, simulator, folder, *arguments, check=True):
    out = Path(folder) / f"{simulator}.dat"
    command = built[simulator] + [f"+out={out}"] + list(arguments)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if not check:
        return result
    assert result.returncode == 0, f"{simulator}: exit {result.returncode}\n{result.stdout}{result.stderr}"
    failures = re.findall(r"model_failures = (\d+)", result.stdout)
    assert failures == ["0"], f"{simulator}: {result.stdout}"
    return read(out)


def read(path):
    with open(path) as file:
        names = file.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    assert table.shape[1] == len(names)
    return {name: table[:, index] for index, name in enumerate(names)}


def calibrated(data):
    """Index of the first sample taken with the final trim code."""
    done = np.flatnonzero(data["cal_done"] > 0)
    assert done.size > 0, "calibration never finished"
    return done[0]


def before_step(data):
    """Index of the last sample before the step, a few periods after calibration, so that s3 has
    settled from the last trial code."""
    index = np.flatnonzero(data["vin"])[0] - 1
    assert index > calibrated(data) + 2
    return index


def step_gain(data):
    return (data["vout"][-1] - data["vout"][before_step(data)]) / STEP_V


def finite_gain(gain, g=400.0, c=400.0, a=800.0, f=800.0, cs=600.0, cf=CF):
    """DC gain of the charge equations with a linear ota of the given gain and no parasitics.

    Both halves hold opposite levels, so G sees twice the island voltage, and every trim dac unit
    stays on s3 whatever its code."""
    dac = DAC_UNIT * (1 + 2 + 4 + 8 + 16 + 16 + 1)
    v1_per_v2 = (a / gain + f * (1 + 1 / gain)) / a
    v2 = -g / ((2 * g + c) * v1_per_v2 / gain + c)
    return 2 * cs * v2 / (cf * (1 + (cf + cs + dac) / (gain * cf)))


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_follows_the_ideal_response(built, simulator, tmp_path):
    data = simulate(built, simulator, tmp_path, *IDEAL)
    first = before_step(data)
    ideal = lfilter([0, 0, -8 / 783], [1, -50 / 27, 25 / 29], data["vin"])
    error = data["vout"][first:] - data["vout"][first] - ideal[first:]
    assert np.max(np.abs(error)) < 1e-6 * abs(STEP_V)

    # a sample late or early is off by a full period's change
    for shift in (-1, 1):
        moved = np.roll(ideal, shift)[first:]
        assert np.max(np.abs(data["vout"][first:] - data["vout"][first] - moved)) > 1e-3


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_dc_gain_is_unity_and_inverting(built, simulator, tmp_path):
    data = simulate(built, simulator, tmp_path, *IDEAL, f"+periods={SETTLED_PERIODS}")
    assert step_gain(data) == pytest.approx(-1.0, abs=1e-6)


def test_half_cs_halves_the_gain(built, tmp_path):
    data = simulate(built, "icarus", tmp_path, *IDEAL, f"+periods={SETTLED_PERIODS}", "+cs=300")
    assert step_gain(data) == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("offset_mv", [13.3, -13.3, 4.6, -0.7])
def test_trim_cancels_the_offset(built, simulator, offset_mv, tmp_path):
    vdd = 1.08
    data = simulate(built, simulator, tmp_path, "+mode=hold", "+periods=42", f"+vdd={vdd}", f"+offset_mv={offset_mv}")
    step_mv = DAC_UNIT / CF * vdd * 1e3
    assert step_mv == pytest.approx(2.0, rel=1e-3)
    first = calibrated(data)
    code = data["trim"][first:]
    assert np.all(code == code[0])
    assert abs(code[0] - round(offset_mv / step_mv)) <= 1
    assert np.sign(code[0]) == np.sign(offset_mv)
    assert np.all(data["half"][first:] == 1)

    # each trial code of the five decisions, then the half step within half a step of vcm
    trials = slice(first - 5, first)
    assert data["vout"][trials] * 1e3 == pytest.approx(offset_mv - step_mv * data["trim"][trials], abs=1e-3)
    assert np.all(np.abs(data["vout"][first:]) * 1e3 <= step_mv / 2 + 1e-3)

    assert np.all(data["idd_ua"][:first] == 35.0)
    assert np.all(data["idd_ua"][first:] == 31.0)


def test_input_waits_for_calibration(built, tmp_path):
    vdd = 1.2
    data = simulate(built, "icarus", tmp_path, *IDEAL, "+step_at=10.25", "+periods=60", f"+vdd={vdd}")
    first = calibrated(data)
    assert data["vin"][12] == STEP_V
    trial = -DAC_UNIT / CF * vdd * data["trim"][:first]
    assert np.max(np.abs(data["vout"][:first] - trial)) < 1e-9
    assert data["vout"][-1] - data["vout"][first] > 0.1


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_lower_gain_curve(built, simulator, tmp_path):
    timing = ["+tau1_ns=1", "+tau2_ns=1", "+tau3_ns=1", f"+periods={SETTLED_PERIODS}"]
    curve = simulate(built, simulator, tmp_path, *timing, f"+ota_curve={CASES / 'model_curve_gain300.dat'}")
    expected = finite_gain(300.0)
    assert expected == pytest.approx(-0.98482, abs=1e-5)
    assert step_gain(curve) == pytest.approx(expected, abs=1e-6)

    linear = simulate(built, simulator, tmp_path, *timing, "+ota_gain=300")
    assert np.max(np.abs(curve["vout"] - linear["vout"])) < 1e-9


def test_simulators_agree(built, tmp_path):
    arguments = ["+mode=tone", "+periods=145", f"+ota_curve={CASES / 'model_curve_gain300.dat'}", "+d_ref_mv=3",
                 "+ota_offset_mv=1.5", "+offset_mv=7", "+par_s1=15", "+par_s2=12", "+par_s3=40", "+cs=580",
                 "+cf_b=1190", "+a_n1=805", "+cmp_offset_mv=0.4", "+cmp_resolution_mv=0.2", "+tau1_ns=400"]
    results = {simulator: simulate(built, simulator, tmp_path, *arguments) for simulator in SIMULATORS}
    icarus, verilator = results["icarus"], results["verilator"]
    assert icarus["vout"].size == verilator["vout"].size == 145
    assert np.max(np.abs(icarus["vout"] - verilator["vout"])) < 1e-9
    for name in ("time_s", "vin", "trim", "half", "cal_done", "cmp", "idd_ua"):
        assert np.array_equal(icarus[name], verilator[name]), name
    assert np.ptp(icarus["vout"][60:]) > 0.2


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_curve_stops_the_run(built, simulator, tmp_path):
    missing = tmp_path / "no_such_curve.dat"
    result = simulate(built, simulator, tmp_path, f"+ota_curve={missing}", "+periods=3", check=False)
    assert result.returncode != 0
    assert f"ota_curve {missing} cannot be opened" in result.stdout + result.stderr


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_garbled_curve_stops_the_run(built, simulator, tmp_path):
    path = CASES / "model_curve_garbled.dat"
    result = simulate(built, simulator, tmp_path, f"+ota_curve={path}", "+periods=3", check=False)
    assert result.returncode != 0
    assert f"{path}:6: expected" in result.stdout + result.stderr


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_diverging_balance_is_counted(built, simulator, tmp_path):
    path = CASES / "model_curve_unstable.dat"
    result = simulate(built, simulator, tmp_path, f"+ota_curve={path}", "+ota_offset_mv=1", "+periods=8", check=False)
    assert result.returncode == 0
    failures = re.findall(r"model_failures = (\d+)", result.stdout)
    assert failures and int(failures[-1]) > 0
    assert "did not converge" in result.stdout
