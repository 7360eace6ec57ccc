import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.signal import lfilter

from scalp import plot, response

CASES = Path(__file__).resolve().parent / "cases"
TRIM_LOG = CASES / "response_trim_post.log"
STOPBAND_LOG = CASES / "response_stopband_post.log"
IDEAL_CORNER = 2001.997
SAMPLE_INSTANT = 4076165e-12


def sampled(periods, window, amplitude=1.0, phase=0.0, extra=0):
    """A tone of periods cycles in window samples, over window + extra samples."""
    return amplitude * np.cos(2 * np.pi * periods / window * np.arange(window + extra) + phase)


def fake_runner(gain=1.0, frequency_scale=1.0, cal_from=21, short=0, drive_scale=1.0):
    """Stands in for the model: the testbench's sampled tone through the ideal filter, times gain."""
    calls = []

    def run(simulator, params, vdd, folder, name, arguments):
        values = dict(argument[1:].split("=", 1) for argument in arguments)
        count = int(values["periods"]) - short
        times = np.arange(count) * response.PERIOD + SAMPLE_INSTANT
        omega = 2 * np.pi * float(values["tone_hz"]) * frequency_scale
        started = times / response.PERIOD >= float(values["tone_from"])
        drive = np.where(started, drive_scale * float(values["tone_v"]) * np.sin(omega * times), 0.0)
        output = gain * lfilter(response.IDEAL_NUMERATOR, response.IDEAL_DENOMINATOR, drive)
        calls.append((simulator, name, vdd, dict(params)))
        return {"vin": drive, "vout": output, "cal_done": (np.arange(count) >= cal_from).astype(float)}

    run.calls = calls
    return run


# coherent tones

@pytest.mark.parametrize("target", [10.0, 33.3, 271.0, 1e3, 2e3, 20e3, 44e3, 59.9e3, 60e3])
def test_coherent_tone_has_whole_periods(target):
    frequency, periods, window = response.coherent(target)
    assert frequency * window / response.RATE == pytest.approx(periods, abs=1e-9)
    assert frequency < response.RATE / 2
    assert 2 * periods < window
    assert periods >= response.CYCLES and window >= response.SAMPLES
    assert math.gcd(periods, window) == 1
    assert frequency == pytest.approx(target, rel=2e-3)


@pytest.mark.parametrize("target", [0.0, -5.0, response.RATE / 2, 61e3])
def test_coherent_tone_refuses_half_rate_and_above(target):
    with pytest.raises(response.ResponseError):
        response.coherent(target)


def test_sweep_stays_below_half_rate():
    tones = response.sweep()
    frequency = np.array([tone[0] for tone in tones])
    assert 30 <= len(tones) <= 32
    assert np.all(np.diff(frequency) > 0)
    assert frequency[0] == pytest.approx(10.0, rel=1e-3)
    assert 59.9e3 < frequency[-1] < response.RATE / 2
    for frequency_hz, periods, window in tones:
        assert frequency_hz * window / response.RATE == pytest.approx(periods, abs=1e-9)
    stopband = [tone for tone in tones if abs(tone[0] - 20e3) < 1.0]
    assert len(stopband) == 1 and stopband[0][2] == 6 * stopband[0][1]


# complex gain

def test_known_gain_and_phase():
    drive = sampled(20, 2400, 0.1, 0.3)
    output = sampled(20, 2400, 0.05, 0.3 + math.radians(30)) + 0.002
    gain = response.complex_gain(drive, output, 20)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(30.0, abs=1e-7)


def test_inverted_output_reads_180_degrees():
    drive = sampled(20, 2400, 0.1)
    gain = response.complex_gain(drive, -drive, 20)
    assert response.decibels(gain) == pytest.approx(0.0, abs=1e-9)
    assert response.degrees(gain) == pytest.approx(180.0, abs=1e-7)


def test_one_sample_delay_is_a_phase_lag():
    drive = sampled(100, 2400, 0.1, extra=1)
    gain = response.complex_gain(drive[1:], drive[:-1], 100)
    assert gain == pytest.approx(np.exp(-2j * np.pi * 100 / 2400), abs=1e-9)


def test_complex_gain_refuses_bad_records():
    with pytest.raises(response.ResponseError):
        response.complex_gain(np.zeros(100), np.zeros(100), 5)
    with pytest.raises(response.ResponseError):
        response.complex_gain(np.ones(100), np.ones(99), 5)
    with pytest.raises(response.ResponseError):
        response.complex_gain(np.ones(100), np.ones(100), 50)


# ideal response

def test_ideal_at_dc_is_minus_one():
    gain = response.ideal(0.0)[0]
    assert gain == pytest.approx(-1.0, abs=1e-12)
    assert response.decibels(gain) == pytest.approx(0.0, abs=1e-9)
    assert response.degrees(gain) == pytest.approx(180.0, abs=1e-9)


def test_ideal_corner():
    assert response.decibels(response.ideal(2004.0))[0] == pytest.approx(-3.0, abs=0.05)


def test_ideal_matches_the_filter_that_the_testbench_follows():
    frequency, periods, window = response.coherent(3e3)
    drive = sampled(periods, window, 0.1, extra=1000)
    output = lfilter(response.IDEAL_NUMERATOR, response.IDEAL_DENOMINATOR, drive)
    gain = response.complex_gain(drive[1000:], output[1000:], periods)
    assert gain == pytest.approx(response.ideal(frequency)[0], abs=1e-9)


# -3 dB frequency

def test_corner_on_a_straight_line():
    frequency = np.array([100.0, 1e3, 1e4])
    assert response.corner(frequency, [1.0, 1.0, -19.0]) == pytest.approx(1e3 * 10 ** 0.15, rel=1e-12)


def test_corner_of_a_first_order_curve():
    frequency = np.geomspace(10, 1e5, 5000)
    gain_db = -10 * np.log10(1 + (frequency / 1e3) ** 2)
    expected = 1e3 * math.sqrt(10 ** 0.3 - 1)
    assert response.corner(frequency, gain_db) == pytest.approx(expected, rel=1e-4)


def test_corner_is_taken_from_the_low_frequency_gain():
    frequency = np.geomspace(10, 1e5, 5000)
    gain_db = -10 * np.log10(1 + (frequency / 1e3) ** 4) - 0.5
    expected = 1e3 * (10 ** 0.3 - 1) ** 0.25
    assert response.corner(frequency, gain_db) == pytest.approx(expected, rel=1e-4)


def test_corner_refuses_a_flat_curve():
    with pytest.raises(response.ResponseError, match="never falls"):
        response.corner([10.0, 100.0, 1e3], [0.0, -1.0, -2.9])


def test_model_corner_on_the_sweep():
    frequency = np.array([tone[0] for tone in response.sweep()])
    assert response.model_corner(frequency, np.zeros(frequency.size)) == pytest.approx(IDEAL_CORNER, abs=0.05)
    assert response.model_corner(frequency, np.full(frequency.size, -0.3)) == pytest.approx(IDEAL_CORNER, abs=0.05)

    # a pole at 10 kHz on top of the ideal moves the corner down by a known amount
    def droop(f):
        return -10 * np.log10(1 + (f / 10e3) ** 2)

    expected = brentq(lambda f: response.decibels(response.ideal(f))[0] + droop(f) + 3.0, 1e3, 3e3)
    assert response.model_corner(frequency, droop(frequency)) == pytest.approx(expected, abs=0.1)
    assert expected < IDEAL_CORNER - 30


# record with the model mocked

def test_record_of_the_ideal_filter(tmp_path):
    runner = fake_runner()
    table = response.record({"g": 400.0}, 1.2, tmp_path, runner)
    assert len(runner.calls) == len(response.sweep())
    assert {call[0] for call in runner.calls} == {"icarus"}
    assert np.max(np.abs(table["difference_db"])) < 1e-6
    assert np.max(np.abs(table["model_phase_deg"] - table["ideal_phase_deg"])) < 1e-4
    values = response.figures(table)
    assert values["f3db_khz"] == pytest.approx(IDEAL_CORNER / 1e3, abs=1e-4)
    assert values["atten_20k_db"] == pytest.approx(39.169, abs=0.001)
    assert values["gain_low_db"] == pytest.approx(0.0, abs=1e-6)


def test_record_with_a_gain_error(tmp_path):
    table = response.record({}, 1.2, tmp_path, fake_runner(gain=10 ** (-0.2 / 20)))
    assert np.allclose(table["difference_db"], -0.2, atol=1e-6)
    values = response.figures(table)
    assert values["difference_passband_db"] == pytest.approx(-0.2, abs=1e-6)
    assert values["atten_20k_db"] == pytest.approx(39.369, abs=0.001)
    assert values["f3db_khz"] == pytest.approx(IDEAL_CORNER / 1e3, abs=1e-4)


def test_record_csv_round_trip(tmp_path):
    tones = [response.coherent(1e3), response.stopband_tone()]
    table = response.record({}, 1.2, tmp_path, fake_runner(), tones)
    response.write_csv(table, tmp_path / "response.csv")
    again = response.read_csv(tmp_path / "response.csv")
    for name in response.COLUMNS:
        assert np.allclose(again[name], table[name], rtol=1e-9, atol=1e-12)


def test_incoherent_tone_fails(tmp_path):
    with pytest.raises(response.ResponseError, match="not coherent"):
        response.measure_tone(response.coherent(5e3), {}, 1.2, tmp_path, fake_runner(frequency_scale=1.0001))


def test_wrong_input_amplitude_fails(tmp_path):
    with pytest.raises(response.ResponseError, match="input tone is 200 mV"):
        response.measure_tone(response.coherent(5e3), {}, 1.2, tmp_path, fake_runner(drive_scale=2.0))


def test_calibration_still_running_fails(tmp_path):
    with pytest.raises(response.ResponseError, match="calibration"):
        response.measure_tone(response.coherent(5e3), {}, 1.2, tmp_path, fake_runner(cal_from=100))


def test_short_record_fails(tmp_path):
    with pytest.raises(response.ResponseError, match="samples written"):
        response.measure_tone(response.coherent(5e3), {}, 1.2, tmp_path, fake_runner(short=10))


def test_main_without_params(tmp_path, monkeypatch, capsys):
    runner = fake_runner()
    monkeypatch.setattr(response.model, "run_model", runner)
    assert response.main(["--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "model runs on its own defaults" in output
    assert "vdd = 1.2" in output
    assert "f3db_khz = 2.002" in output
    assert all(call[3] == {} for call in runner.calls)
    assert response.read_csv(tmp_path / "response.csv")["frequency_hz"].size == len(response.sweep())


# parameters

def test_moved_curve_is_found_beside_the_parameters(tmp_path):
    (tmp_path / "ota_curve.dat").write_text("-0.1 1e-4\n0.1 -1e-4\n")
    (tmp_path / "model_params.json").write_text('{"g": 400.0, "ota_curve": "/elsewhere/ota_curve.dat"}')
    params = response.load_params(tmp_path / "model_params.json")
    assert params["ota_curve"] == str((tmp_path / "ota_curve.dat").resolve())


def test_missing_curve_fails(tmp_path):
    (tmp_path / "model_params.json").write_text('{"ota_curve": "/elsewhere/ota_curve.dat"}')
    with pytest.raises(response.ResponseError, match="ota_curve"):
        response.load_params(tmp_path / "model_params.json")


def test_supply_from_the_corner_note():
    assert response.supply({"note_corner": "slow corner at 1.08 V and -40 C"}, None) == 1.08
    assert response.supply({}, None) == response.DEFAULT_VDD
    assert response.supply({"note_corner": "slow corner at 1.08 V and -40 C"}, 1.32) == 1.32


# transistor runs

def run_folder(root, bench, names, log):
    for name in names:
        (root / bench / name).mkdir(parents=True)
        shutil.copy(log, root / bench / name / "post.log")
    return root


def test_stopband_runs(tmp_path):
    run_folder(tmp_path, "stopband", ["tt", "slow"], STOPBAND_LOG)
    assert response.stopband_runs(tmp_path) == {"tt": 39.1298, "slow": 39.1298}
    assert response.stopband_runs(tmp_path / "stopband") == {"tt": 39.1298, "slow": 39.1298}


def test_runs_without_stopband_figure_fail(tmp_path):
    run_folder(tmp_path, "trim", ["tt"], TRIM_LOG)
    with pytest.raises(response.ResponseError, match="no stopband"):
        response.stopband_runs(tmp_path)


def test_stopband_log_without_figure_fails(tmp_path):
    run_folder(tmp_path, "stopband", ["tt"], TRIM_LOG)
    with pytest.raises(response.ResponseError, match="no atten_20k_db line"):
        response.stopband_runs(tmp_path)


def test_main_with_empty_runs_fails_before_the_model(tmp_path, monkeypatch, capsys):
    runner = fake_runner()
    monkeypatch.setattr(response.model, "run_model", runner)
    (tmp_path / "spec").mkdir()
    assert response.main(["--out", str(tmp_path / "out"), "--runs", str(tmp_path / "spec")]) == 1
    assert "no stopband" in capsys.readouterr().err
    assert runner.calls == []


# trim offsets

def test_trim_offsets(tmp_path):
    run_folder(tmp_path, "trim", ["slow_temp_-40_sample_1", "slow_temp_105_sample_1", "tt"], TRIM_LOG)
    (tmp_path / "trim" / "slow_temp_105_sample_2").mkdir()
    text = TRIM_LOG.read_text().replace("offset_pretrim_mv = 1.8308", "offset_pretrim_mv = -7.25")
    (tmp_path / "trim" / "slow_temp_105_sample_2" / "post.log").write_text(text)

    offsets = plot.trim_offsets(tmp_path)
    assert offsets["slow_temp_105_sample_2"] == (-7.25, -1.09552)
    assert offsets["tt"] == (1.8308, -1.09552)
    samples, nominal = plot.group_offsets(offsets)
    assert sorted(samples) == [-40.0, 105.0]
    assert sorted(samples[105.0]) == [(-7.25, -1.09552), (1.8308, -1.09552)]
    assert list(nominal) == ["tt"]


@pytest.mark.parametrize("change", [
    ("offset_trimmed_mv = -1.09552\n", ""),
    ("offset_pretrim_mv = 1.8308", "offset_pretrim_mv = 1.8.308"),
    ("offset_trimmed_mv = -1.09552", "offset_trimmed_mv = nan"),
])
def test_trim_offsets_refuse_a_bad_log(tmp_path, change):
    run_folder(tmp_path, "trim", ["slow_temp_-40_sample_1"], TRIM_LOG)
    log = tmp_path / "trim" / "slow_temp_-40_sample_1" / "post.log"
    text = log.read_text()
    assert change[0] in text
    log.write_text(text.replace(*change))
    with pytest.raises(response.ResponseError, match="offset_"):
        plot.trim_offsets(tmp_path)


def test_trim_offsets_refuse_an_empty_folder(tmp_path):
    with pytest.raises(response.ResponseError, match="no trim"):
        plot.trim_offsets(tmp_path)


# plots

def test_plots_are_written(tmp_path):
    tones = [response.coherent(target) for target in (100.0, 1e3, 3e3, 10e3)] + [response.stopband_tone()]
    table = response.record({}, 1.2, tmp_path, fake_runner(), tones)
    response.write_csv(table, tmp_path / "response.csv")
    run_folder(tmp_path / "spec", "stopband", ["tt"], STOPBAND_LOG)
    run_folder(tmp_path / "spec", "trim", ["slow_temp_-40_sample_1", "tt"], TRIM_LOG)

    plot.plot_response(tmp_path / "response.csv", tmp_path / "response.png", tmp_path / "spec")
    plot.plot_offsets(tmp_path / "spec", tmp_path / "offsets.png")
    for name in ("response.png", "offsets.png"):
        assert (tmp_path / name).stat().st_size > 1000
