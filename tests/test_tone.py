import numpy as np
import pytest

import synthetic
from scalp import tone

CYCLE = 6


def sine(amplitude, count, phase=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * np.arange(count) / CYCLE + phase)


def test_known_ratio():
    atten, tone_in, tone_out = tone.attenuation_db(sine(0.2, 120), sine(0.002, 120, 1.0, 0.01), CYCLE)
    assert atten == pytest.approx(40.0, abs=1e-9)
    assert tone_in == pytest.approx(0.2)
    assert tone_out == pytest.approx(0.002)


def test_factor_of_two():
    atten, *_ = tone.attenuation_db(sine(0.2, 120), sine(0.004, 120), CYCLE)
    assert atten == pytest.approx(33.98, abs=0.01)


def test_swapped_input_and_output():
    atten, *_ = tone.attenuation_db(sine(0.002, 120), sine(0.2, 120), CYCLE)
    assert atten == pytest.approx(-40.0, abs=1e-9)


def test_part_period_is_dropped():
    atten, *_ = tone.attenuation_db(sine(0.2, 125), sine(0.002, 125), CYCLE)
    assert atten == pytest.approx(40.0, abs=1e-9)


def test_other_tone_is_ignored():
    output = sine(0.002, 120) + 0.05 * np.sin(2 * np.pi * np.arange(120) / 12)
    atten, *_ = tone.attenuation_db(sine(0.2, 120), output, CYCLE)
    assert atten == pytest.approx(40.0, abs=1e-6)


def test_too_short_fails():
    with pytest.raises(tone.ToneError, match="fewer than four"):
        tone.attenuation_db(sine(0.2, 18), sine(0.002, 18), CYCLE)


def test_silent_output_fails():
    with pytest.raises(tone.ToneError, match="no tone at the output"):
        tone.attenuation_db(sine(0.2, 120), np.zeros(120), CYCLE)


def test_bench_figures():
    count = 240
    vin = sine(0.2, count)
    vout = np.r_[0.0, -0.01 * vin[:-1]]
    values = synthetic.transient({"vout": vout, "vin": vin, "s3": np.full(count, 0.3)})
    right = {16: (0.003, 1), 17: (-0.003, 0), 18: (0.002, 1), 19: (0.0002, 0), 20: (-0.002, 0)}
    synthetic.strobed(values, *synthetic.decision_inputs(count, right), keep_vout=True)
    figures = tone.figures(values, 1.08)
    assert figures["atten_20k_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["s3_min_v"] == pytest.approx(0.3)
    assert figures["wrong_decisions"] == 0


def test_bench_too_short_fails():
    values = synthetic.transient({"vout": np.zeros(80), "vin": sine(0.2, 80), "s3": np.zeros(80)})
    with pytest.raises(tone.ToneError, match="90 needed"):
        tone.figures(values, 1.08)
