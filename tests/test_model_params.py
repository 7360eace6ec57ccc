import math
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_params_waves as waves
from scalp import model_params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = CASES / "model_params_cells.spice"
VDD = 1.2

# fake kit: 1.5 fF/um2 and 0.04 fF/um of perimeter
AREA = 1.5e-15
PERIMETER = 0.04e-15


def kit_capacitance(width_um, length_um):
    return AREA * width_um * length_um + PERIMETER * 2 * (width_um + length_um)


UNIT = kit_capacitance(10, 10) * 1e15
SMALL = kit_capacitance(5, 5) * 1e15
DAC_UNIT = kit_capacitance(1.2, 1.2) * 1e15


def settle_tau(deck):
    """The fake's time constant, 20 ns for each feedback unit, so a wrong loop shows."""
    return 20e-9 * len(re.findall(r"^xfeedback\d+ ", deck, re.MULTILINE))


class FakeNgspice:
    """Stands in for ngspice: answers each model deck with synthetic results."""

    def __init__(self, vcm=VDD / 2, code=0, extra="", skip=(), held=None):
        self.vcm = vcm
        self.code = code
        self.extra = extra
        self.skip = skip
        self.held = vcm if held is None else held
        self.decks = {}

    def __call__(self, deck, folder):
        text = deck.read_text()
        name = deck.stem
        self.decks[name] = text
        printed = []
        if name == "model_cap":
            for index, width, length in re.findall(r"^xsize(\d+) \S+ 0 cap_cmim w=([\d.]+)u l=([\d.]+)u",
                                                   text, re.MULTILINE):
                current = kit_capacitance(float(width), float(length)) * 1e6
                printed.append(f"size{index}             =  {current:e} from=  2e-07 to=  9e-07")
        elif name == "model_ota":
            target, out, inn, vcmi = waves.ota_sweep(self.vcm, gain=800.0, offset=0.4e-3)
            waves.write(Path(folder) / "model_ota.dat", {"v-sweep": target, "v(tgt)": target,
                                                          "v(out)": out, "v(inn)": inn, "v(vcmi)": vcmi})
            printed.append("ota_gbw_hz          =  4.500000e+06")
        elif name == "model_settle":
            time, out = waves.step_response(settle_tau(text))
            step = self.vcm + np.where(time > waves.STEP_TIME, 10e-3, 0.0)
            reference = np.full(time.shape, 0.6) + 1e-6 * time / 1e-6
            waves.write(Path(folder) / "model_settle.dat", {"time": time, "v(out)": out + reference - 0.6,
                                                             "v(out0)": reference, "v(step)": step})
        elif name == "model_idd":
            printed += ["idd                 =  -3.100000e-05 from= 5e-06 to= 1e-05",
                        "vret_avg            =  3.593000e-01", "vcmi_avg            =  3.600000e-01"]
            printed += [f"out{index}_avg            =  {self.held:e}" for index in (1, 2, 3)]
        elif name == "model_preamp":
            printed.append("idd_cal             =  -1.400000e-06 from= 8.3e-06 to= 2.5e-05")
        printed = [line for line in printed if not line.startswith(self.skip)]
        return self.code, "\n".join(printed + [self.extra]) + "\n"


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text())
    return header, netlist, tmp_path / "run"


def cap_values(netlist, header, folder, monkeypatch, text=None):
    if text is not None:
        netlist.write_text(text)
    monkeypatch.setattr(model_params, "ngspice", FakeNgspice())
    folder.mkdir(exist_ok=True)
    cells = model_params.load_cells(netlist, ROOT)
    values, _ = model_params.capacitor_values(cells, ROOT, header, netlist, folder)
    return values


# values and netlists

@pytest.mark.parametrize("text, expected", [
    ("2.44e-15", 2.44e-15), ("3f", 3e-15), ("10pF", 10e-12), ("1.5meg", 1.5e6), ("2n", 2e-9),
    ("4u", 4e-6), ("7m", 7e-3), ("3k", 3e3), (".5", 0.5),
])
def test_spice_values(text, expected):
    assert model_params.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    ("1.2.3f", "unreadable"), ("3x", "unknown unit"), ("{c}", "unreadable"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(model_params.ParameterError, match=message):
        model_params.value(text)


def test_capacitance_by_role(files, monkeypatch):
    header, netlist, folder = files
    values = cap_values(netlist, header, folder, monkeypatch)
    expected = {
        "d_p": 5 * UNIT + SMALL, "d_n": 6 * UNIT, "g": 2 * UNIT, "c_p": 2 * UNIT, "c_n": 2 * UNIT,
        "a_p0": 4 * UNIT, "a_n1": 4 * UNIT, "b_p": 20 * UNIT, "b_n": 20 * UNIT, "f_p": 4 * UNIT,
        "cs": 3 * UNIT, "cf_a": 6 * UNIT, "cf_b": 6 * UNIT, "cx": 8 * UNIT,
        "dac_b0": DAC_UNIT, "dac_b1": 2 * DAC_UNIT, "dac_b2": 4 * DAC_UNIT, "dac_b3": 8 * DAC_UNIT,
        "dac_s": 16 * DAC_UNIT, "dac_f": 16 * DAC_UNIT, "dac_h": DAC_UNIT,
        "par_s1": 14.0, "par_s2": 11.0, "par_s3": 28.0,
    }
    for key, farads in expected.items():
        assert values[key] == pytest.approx(farads, rel=1e-6), key


def test_one_unit_less_is_seen(files, monkeypatch):
    header, netlist, folder = files
    full = cap_values(netlist, header, folder, monkeypatch)
    text = CELLS.read_text().replace("xcdp3 dpt dpb cap_cmim w=10u l=10u\n", "")
    fewer = cap_values(netlist, header, folder, monkeypatch, text)
    assert full["d_p"] - fewer["d_p"] == pytest.approx(UNIT)
    assert fewer["d_n"] == pytest.approx(full["d_n"])


def test_continuation_lines_joined():
    cells = model_params.read_cells(CELLS.read_text(), "cells")
    units = model_params.role_units(cells, model_params.ROLES["g"])
    assert units == {(10e-6, 10e-6): 2}


def test_dummies_are_not_measured(files, monkeypatch):
    header, netlist, folder = files
    cap_values(netlist, header, folder, monkeypatch)
    deck = (folder / "model_cap.spice").read_text()
    assert "w=25u" not in deck
    assert "w=36.5u" in deck


def test_missing_role_fails(files, monkeypatch):
    header, netlist, folder = files
    text = re.sub(r"^xccfb\d .*\n", "", CELLS.read_text(), flags=re.MULTILINE)
    with pytest.raises(model_params.ParameterError, match="no cap_cmim between cfbt and cfbb"):
        cap_values(netlist, header, folder, monkeypatch, text)


def test_garbled_capacitor_fails(files, monkeypatch):
    header, netlist, folder = files
    text = CELLS.read_text().replace("cws2 s2 vss 10f", "cws2 s2 vss 10q")
    with pytest.raises(model_params.ParameterError, match=r"cws2: unknown unit"):
        cap_values(netlist, header, folder, monkeypatch, text)


def test_garbled_size_fails(files, monkeypatch):
    header, netlist, folder = files
    text = CELLS.read_text().replace("xcdp2 dpt dpb cap_cmim w=10u", "xcdp2 dpt dpb cap_cmim w=1O.u")
    with pytest.raises(model_params.ParameterError, match=r":\d+: xcdp2: unreadable value"):
        cap_values(netlist, header, folder, monkeypatch, text)


def test_netlist_without_integ1_fails(files, monkeypatch):
    header, netlist, folder = files
    text = CELLS.read_text().replace(".subckt integ1", ".subckt other").replace(".ends integ1", ".ends other")
    with pytest.raises(model_params.ParameterError, match="holds no .subckt integ1"):
        cap_values(netlist, header, folder, monkeypatch, text)


def test_cells_missing_from_netlist_come_from_ip(tmp_path):
    text = CELLS.read_text()
    starts = [text.index(f".subckt {name}") for name in ("integ2", "outstage", "trimdac")] + [len(text)]
    (tmp_path / "ip").mkdir()
    for name, start, end in zip(("integ2", "outstage", "trimdac"), starts, starts[1:]):
        (tmp_path / "ip" / f"{name}.spice").write_text(text[start:end])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[:starts[0]])
    cells = model_params.load_cells(netlist, tmp_path)
    assert cells["integ2"].source.endswith("ip/integ2.spice")
    (tmp_path / "ip" / "trimdac.spice").unlink()
    with pytest.raises(model_params.ParameterError, match="trimdac.spice: no such cell file"):
        model_params.load_cells(netlist, tmp_path)


# settling fit

# the synthetic output is kicked to three times its step, so it leaves the 0.1% band at
# tau ln(3000), and the equivalent time constant from vcm is tau ln(3000) / ln(1000)
KICKED = math.log(3000) / math.log(1000)


@pytest.mark.parametrize("tau", [25e-9, 120e-9, 500e-9])
def test_tau_of_exponential(tau):
    time, out = waves.step_response(tau)
    assert model_params.settling_tau(time, out, waves.STEP_TIME) == pytest.approx(tau * KICKED, rel=0.01)


def test_late_tail_sets_the_settling_time():
    # a fast approach through the band, then a slow tail of 0.5% (vcmi recovering)
    time, out = waves.step_response(20e-9, kick=1.0)
    after = time > waves.STEP_TIME
    tail = np.where(after, 5e-3 * np.exp(-(time - waves.STEP_TIME) / 400e-9), 0.0)
    out = out + (-1.5e-3) * tail
    expected = 400e-9 * math.log(5e-3 / 1e-3) / math.log(1000)
    assert model_params.settling_tau(time, out, waves.STEP_TIME) == pytest.approx(expected, rel=0.02)


def test_tau_of_rising_step_without_kick():
    time, out = waves.step_response(80e-9, amplitude=2e-3, kick=1.0)
    assert model_params.settling_tau(time, out, waves.STEP_TIME) == pytest.approx(80e-9, rel=0.01)


def test_ramp_never_settles():
    time, out = waves.ramp()
    with pytest.raises(model_params.ParameterError, match="still moves"):
        model_params.settling_tau(time, out, waves.STEP_TIME)


def test_slow_approach_is_not_settled():
    time, out = waves.step_response(3e-6)
    with pytest.raises(model_params.ParameterError, match="still moves"):
        model_params.settling_tau(time, out, waves.STEP_TIME)


def test_no_step_fails():
    time = np.linspace(0.0, 18e-6, 1000)
    with pytest.raises(model_params.ParameterError, match="no step"):
        model_params.settling_tau(time, np.full(time.shape, 0.6), waves.STEP_TIME)


# ota curve

def test_curve_of_known_gain():
    vcm = 0.54
    target, out, inn, vcmi = waves.ota_sweep(vcm, gain=800.0, offset=0.4e-3)
    swing, error, offset, gain = model_params.ota_curve(target, out, inn, vcmi, vcm)
    assert gain == pytest.approx(800.0, rel=0.005)
    assert offset == pytest.approx(0.4e-3, abs=1e-7)
    assert np.interp(0.0, swing, error) == pytest.approx(0.0, abs=1e-9)
    assert swing[0] == pytest.approx(-0.35, abs=1e-3)
    # the output sticks 0.3 V above vcm, so the curve stops there
    assert swing[-1] == pytest.approx(0.3, abs=2e-3)
    assert np.interp(0.2, swing, error) == pytest.approx(-0.2 / 800 - 0.02 * 0.2**3, rel=0.01)


def test_curve_with_wrong_sign_fails():
    vcm = 0.6
    target, out, inn, vcmi = waves.ota_sweep(vcm, gain=-800.0, offset=0.0)
    with pytest.raises(model_params.ParameterError, match="does not fall"):
        model_params.ota_curve(target, out, inn, vcmi, vcm)


def test_curve_not_held_at_vcm_fails():
    vcm = 0.6
    target, out, inn, vcmi = waves.ota_sweep(vcm, gain=800.0, offset=0.0, ceiling=-0.1)
    with pytest.raises(model_params.ParameterError, match="not held at vcm"):
        model_params.ota_curve(target, out, inn, vcmi, vcm)


# whole measurement with ngspice faked

def test_measure(files, monkeypatch):
    header, netlist, folder = files
    fake = FakeNgspice()
    monkeypatch.setattr(model_params, "ngspice", fake)
    values = model_params.measure(header, netlist, ROOT, folder, VDD)

    assert values["d_p"] == pytest.approx(5 * UNIT + SMALL)
    assert values["ota_gain"] == pytest.approx(800.0, rel=0.005)
    assert values["ota_gain_db"] == pytest.approx(58.06, abs=0.05)
    assert values["ota_offset_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["ota_gbw_mhz"] == pytest.approx(4.5)
    # d_p has six units, b_p and f_p 24, cf_a six
    assert values["tau1_ns"] == pytest.approx(120.0 * KICKED, rel=0.01)
    assert values["tau2_ns"] == pytest.approx(480.0 * KICKED, rel=0.01)
    assert values["tau3_ns"] == pytest.approx(120.0 * KICKED, rel=0.01)
    assert values["idd_ua"] == pytest.approx(31.0)
    assert values["d_ref_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert values["idd_cal_ua"] == pytest.approx(1.4)
    assert values["cmp_offset_mv"] == 0 and values["cmp_resolution_mv"] == 0
    assert "note_idd" in values and "note_cmp" in values
    assert all(isinstance(number, float) for key, number in values.items()
               if not key.startswith("note") and key != "ota_curve")

    assert Path(values["ota_curve"]) == (folder / "ota_curve.dat").resolve()
    curve = np.loadtxt(values["ota_curve"], comments="#")
    assert np.all(np.diff(curve[:, 0]) > 0)
    assert curve.shape[1] == 2
    assert np.interp(0.0, curve[:, 0], curve[:, 1]) == pytest.approx(0.0, abs=1e-8)
    assert (folder / "model_settle_tau3.dat").is_file()


def test_settling_loops_place_their_capacitors(files, monkeypatch):
    header, netlist, folder = files
    fake = FakeNgspice()
    decks = []

    def keep(deck, where):
        if deck.stem == "model_settle":
            decks.append(deck.read_text())
        return fake(deck, where)

    monkeypatch.setattr(model_params, "ngspice", keep)
    model_params.measure(header, netlist, ROOT, folder, VDD)
    first, second, third = decks
    assert len(re.findall(r"^xinput\d+ s step ", first, re.MULTILINE)) == 4
    assert len(re.findall(r"^xload\d+ out vss ", first, re.MULTILINE)) == 4
    assert "csumming s vss 14f" in first
    # v1 and dpb wiring of integ1
    assert "cwiring out vss 120f" in first
    assert len(re.findall(r"^xfeedback\d+ out s ", second, re.MULTILINE)) == 24
    assert len(re.findall(r"^xgrounded\d+ s vss ", third, re.MULTILINE)) == 8 + 48
    assert len(re.findall(r"^xload\d+ out vss cap_cmim w=36.5u", third, re.MULTILINE)) == 1


@pytest.mark.parametrize("fake, message", [
    (FakeNgspice(code=1), "ngspice exited with 1"),
    (FakeNgspice(extra="Error: unknown subckt: ota"), "reported 'Error"),
    (FakeNgspice(extra="warning, timestep too small"), "timestep too small"),
    (FakeNgspice(skip=("size1",)), "no value for size1"),
    (FakeNgspice(skip=("idd_cal",)), "no value for idd_cal"),
    (FakeNgspice(held=0.2), "servo did not hold"),
])
def test_failed_simulation_fails(files, monkeypatch, fake, message):
    header, netlist, folder = files
    monkeypatch.setattr(model_params, "ngspice", fake)
    with pytest.raises(model_params.ParameterError, match=message):
        model_params.measure(header, netlist, ROOT, folder, VDD)


def test_command_line(files, monkeypatch, capsys):
    header, netlist, folder = files
    monkeypatch.setattr(model_params, "ngspice", FakeNgspice())
    for name, text in (("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist)),
                       ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_CORNER", "slow"),
                       ("SPICE_USERINIT_DIR", str(folder))):
        monkeypatch.setenv(name, text)
    model_params.main(["--out", str(folder)])

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(model_params.FIGURES)
    assert float(printed["tau2_ns"]) == pytest.approx(480.0 * KICKED, rel=0.01)
    record = json.loads((folder / "model_params.json").read_text())
    assert record["note_corner"] == "slow corner at 1.2 V and -40 C"
    assert record["idd_ua"] == pytest.approx(31.0)
    assert (folder / "ota_curve.dat").is_file()


def test_command_line_without_environment_fails(tmp_path):
    environment = {name: text for name, text in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "scalp.model_params", "--out", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_missing_data_file_fails(files, monkeypatch):
    header, netlist, folder = files
    fake = FakeNgspice()

    def forget(deck, where):
        code, output = fake(deck, where)
        Path(where, "model_ota.dat").unlink(missing_ok=True)
        return code, output

    monkeypatch.setattr(model_params, "ngspice", forget)
    with pytest.raises(model_params.ParameterError, match="no model_ota.dat written"):
        model_params.measure(header, netlist, ROOT, folder, VDD)
