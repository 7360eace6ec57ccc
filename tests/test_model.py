import math

import numpy as np
import pytest
from scipy.signal import lfilter

from scalp import fit, model, tone

IDEAL_B = [0.0, 0.0, -8 / 783]
IDEAL_A = [1.0, -50 / 27, 25 / 29]


def ideal_step(periods=145, at=44, size=-0.3, gain=1.0):
    drive = np.where(np.arange(periods) >= at, size, 0.0)
    return drive, gain * lfilter(IDEAL_B, IDEAL_A, drive)


def write_samples(path, rows, names=model.MODEL_COLUMNS):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# step fit

def test_ideal_step_gives_the_ideal_corner_and_unity_gain():
    f3db, gain_db, sign = model.step_figures(*ideal_step())
    assert f3db == pytest.approx(2.002, abs=0.003)
    assert gain_db == pytest.approx(0.0, abs=1e-3)
    assert sign == -1.0


def test_doubled_output_reads_six_db():
    _, gain_db, _ = model.step_figures(*ideal_step(gain=2.0))
    assert gain_db == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_rising_step_keeps_the_inverting_sign():
    _, _, sign = model.step_figures(*ideal_step(size=0.3))
    assert sign == -1.0


def test_too_few_periods_after_the_step_fail():
    with pytest.raises(fit.FitError, match="periods after the step"):
        model.step_figures(*ideal_step(periods=90))


def test_step_too_early_fails():
    with pytest.raises(fit.FitError, match="before the output is steady"):
        model.step_figures(*ideal_step(at=2))


# distortion

def tone_samples(second=0.0, third=0.0, cycle=120, periods=12):
    phase = 2 * np.pi * np.arange(cycle * periods) / cycle
    return 0.2 * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase)


def test_second_harmonic_at_minus_sixty_dbc():
    assert model.thd_dbc(tone_samples(second=0.2e-3), 120) == pytest.approx(-60.0, abs=0.05)


def test_harmonics_add_as_powers():
    expected = 10 * math.log10((0.2e-3**2 + 0.4e-3**2) / 0.2**2)
    assert model.thd_dbc(tone_samples(second=0.2e-3, third=0.4e-3), 120) == pytest.approx(expected, abs=0.05)


def test_pure_tone_reads_far_below_the_limit():
    assert model.thd_dbc(tone_samples(), 120) < -200


def test_short_tone_record_fails():
    with pytest.raises(tone.ToneError, match="fewer than four"):
        model.thd_dbc(tone_samples(periods=3), 120)


def test_silent_output_fails():
    with pytest.raises(tone.ToneError, match="no tone"):
        model.thd_dbc(np.zeros(1200), 120)


# sample files

def test_samples_are_read_by_column(tmp_path):
    path = tmp_path / "model.dat"
    write_samples(path, [[1e-6, 0.0, 0.001, 0, 0, 0, 0, 35.0], [2e-6, -0.3, 0.002, -1, 1, 1, 1, 31.0]])
    samples = model.read_model(path)
    assert samples["vout"].tolist() == [0.001, 0.002]
    assert samples["trim"][-1] == -1


@pytest.mark.parametrize("damage", ["column", "number", "header", "missing"])
def test_damaged_sample_file_fails(tmp_path, damage):
    path = tmp_path / "model.dat"
    rows = [[1e-6, 0.0, 0.001, 0, 0, 0, 0, 35.0], [2e-6, -0.3, 0.002, -1, 1, 1, 1, 31.0]]
    write_samples(path, rows)
    text = path.read_text()
    if damage == "column":
        path.write_text(text.rstrip("\n") + " 7\n")
    elif damage == "number":
        path.write_text(text.replace("2.000000000000e-03", "2.0e-O3"))
    elif damage == "header":
        path.write_text(text.replace("vout", "vdut", 1))
    else:
        path.unlink()
    with pytest.raises(model.ModelError):
        model.read_model(path)


# plusargs

def test_plusargs_skip_notes_and_pass_the_curve_last():
    args = model.plusargs({"d_p": 5405.8, "note_idd": "text", "ota_curve": "/tmp/curve.dat", "g": 400.4}, 1.08)
    assert args == ["+vdd=1.08", "+d_p=5405.8", "+g=400.4", "+ota_curve=/tmp/curve.dat"]


@pytest.mark.parametrize("value", [float("nan"), "400f", None])
def test_plusargs_refuse_a_value_that_is_no_number(value):
    with pytest.raises(model.ModelError, match="not a number"):
        model.plusargs({"g": value}, 1.2)


def test_model_step_follows_the_transistor_deck_at_each_supply():
    assert model.step_volts(1.08) == -0.25
    assert model.step_volts(1.2) == -0.3
    assert model.step_volts(1.32) == -0.3


# transistor deck

def test_missing_kit_cells_come_from_the_kit():
    lines = ["title", "xa y a vdd 0 sg13g2_inv_4", "xb z a vdd 0 sg13g2_inv_1"]
    cells = model.missing_cells(lines, ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = "\n".join(cells)
    assert text.lower().startswith(".subckt sg13g2_inv_4")
    assert "sg13g2_inv_1 " not in text


def test_unknown_kit_cell_fails():
    with pytest.raises(model.ModelError, match="sg13g2_nokit_1"):
        model.missing_cells(["xa y a vdd 0 sg13g2_nokit_1"], "")


def test_step_deck_is_written_out_with_header_cells_and_logic_link(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n")
    text = model.assemble(model.STEP_DECK, "/x/header.spice", str(netlist), tmp_path)
    lines = text.splitlines()
    assert lines[1] == ".include /x/header.spice"
    assert lines[2] == f".include {netlist}"
    assert not any(line.split()[:1] == [".include"] for line in lines[3:])
    assert "./cosim_rtl.vvp" in text and "$ROOT" not in text
    assert (tmp_path / "cosim_rtl.vvp").is_symlink()
    assert text.lower().count(".subckt sg13g2_inv_4 ") == 1
