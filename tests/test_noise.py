import math

import numpy as np
import pytest

from scalp import noise

FREQUENCY = np.logspace(0, 9, 181)


def write_spectrum(path, density, frequency=FREQUENCY, header="frequency onoise_spectrum inoise_spectrum"):
    lines = [header] + [f"{f:.10e} {d:.10e} {d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def write_hold_gain(path, peak):
    frequency = np.logspace(3, 5, 11)
    gain = peak / (1 + 1j * frequency / 3e5) / (1 - 1j * 300 / frequency)
    path.write_text("".join(f"{f:.10e} {g.real:.10e} {g.imag:.10e}\n" for f, g in zip(frequency, gain)))


def filled_folder(folder, density=30e-9, hold_gain=2.3533):
    for node in noise.NODES:
        write_spectrum(folder / f"noise_{node}.dat", np.full(FREQUENCY.shape, density))
    write_hold_gain(folder / "hold_gain.dat", hold_gain)
    return folder


def hand_bandwidth():
    # noise bandwidth of H(z) from its printed coefficients, not from the capacitors
    frequency = np.linspace(10, 2000, 20001)
    x = np.exp(-2j * np.pi * frequency / 120e3)
    response = -(8 / 783) * x / (1 - (50 / 27) * x + (25 / 29) * x**2)
    return np.trapezoid(np.abs(response) ** 2, frequency)


# kT/C

def test_ktc_of_400_femtofarad_at_300_kelvin():
    assert noise.ktc_rms(400e-15, 300.0) == pytest.approx(101.7e-6, rel=2e-3)


def test_temperature_is_read_in_celsius(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.temperature_from_environment() == pytest.approx(300.15, abs=1e-9)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(noise.NoiseError):
        noise.temperature_from_environment()
    with pytest.raises(noise.NoiseError):
        noise.ktc_rms(400e-15, -10.0)


def test_transfer_matches_printed_coefficients():
    frequency = np.array([1.0, 500.0, 2000.0, 20e3])
    x = np.exp(-2j * np.pi * frequency / 120e3)
    printed = -(8 / 783) * x / (1 - (50 / 27) * x + (25 / 29) * x**2)
    assert np.allclose(noise.transfer(frequency), printed, rtol=1e-9)
    assert abs(noise.transfer(np.array([1e-3]))[0]) == pytest.approx(1.0, rel=1e-6)


def test_g_share_by_hand():
    # 2 kT/G at the input, white over the first Nyquist band, through the noise bandwidth of H(z)
    temperature = 300.15
    expected = math.sqrt(2 * noise.ktc_rms(400e-15, temperature) ** 2 * hand_bandwidth() / 60e3)
    parts = noise.ktc_parts(temperature)
    assert expected == pytest.approx(24.4e-6, rel=0.01)
    assert parts["g"] == pytest.approx(expected, rel=0.01)
    assert parts["c"] == pytest.approx(expected / math.sqrt(2), rel=0.01)


def test_ktc_scales_with_root_of_absolute_temperature():
    cold = noise.ktc_parts(233.15)["g"]
    hot = noise.ktc_parts(378.15)["g"]
    assert hot / cold == pytest.approx(math.sqrt(378.15 / 233.15), rel=1e-6)


def test_output_stage_share_by_hand():
    kt = noise.BOLTZMANN * 300.0
    variance = 2 * kt * noise.TRANSFER / noise.FEEDBACK**2 + kt / noise.FEEDBACK
    expected = math.sqrt(variance * 1990 / 60e3)
    assert noise.ktc_parts(300.0)["out"] == pytest.approx(expected, rel=1e-3)


# band integration and folding

def test_flat_density_over_the_band():
    frequency = np.linspace(0, 60e3, 601)
    density = np.full(frequency.shape, 1e-12)
    assert noise.band_rms(frequency, density) == pytest.approx(math.sqrt(1e-12 * 1990), rel=1e-9)


def test_band_must_be_covered():
    with pytest.raises(noise.NoiseError):
        noise.band_rms(np.linspace(100, 60e3, 100), np.ones(100))


def test_white_node_folds_to_its_variance():
    # a flat 30 nV/rtHz node up to 1 GHz holds 0.9e-6 V^2, spread over the 60 kHz Nyquist band
    density = np.full(FREQUENCY.shape, 30e-9)
    band = noise.band_grid()
    even, odd = noise.alias_sums(FREQUENCY, density, band)
    folded = noise.folded(even, odd, np.ones(band.shape), np.zeros(band.shape), band)
    variance = (30e-9) ** 2 * 1e9
    assert noise.band_rms(band, folded) == pytest.approx(math.sqrt(variance * 1990 / 60e3), rel=0.01)


def test_half_period_difference_cancels_baseband():
    band = noise.band_grid()
    ones = np.ones(band.shape)
    folded = noise.folded(ones, 0 * ones, ones, -ones, band)
    assert np.allclose(folded, 4 * np.sin(np.pi * band / 240e3) ** 2, rtol=1e-9)
    summed = noise.folded(0 * ones, ones, ones, -ones, band)
    assert np.allclose(summed, 4 * np.cos(np.pi * band / 240e3) ** 2, rtol=1e-9)


def test_streams_reproduce_the_half_period_folding():
    density = 30e-9 * (1 + 1e4 / FREQUENCY) / (1 + (FREQUENCY / 3e6) ** 2)
    band = noise.band_grid()
    x = noise.delay(band)
    whole = 1 + 0.3 * x
    half = -0.7 * x
    even, odd = noise.alias_sums(FREQUENCY, density, band)
    expected = noise.folded(even, odd, whole, half, band)
    streams = [(whole, 0.0), (half, 0.5 / noise.SAMPLE_RATE)]
    assert np.allclose(noise.aliased(FREQUENCY, density, band, streams), expected, rtol=1e-9, atol=0)


# output stage

def test_hold_gain_from_the_output_stage_capacitors():
    # cx 1.6 pF and about 20 fF of loads on s3 beside cf of 1.2 pF
    assert noise.HOLD_GAIN == pytest.approx(2.35, abs=0.01)


def output_stage_rms(density):
    spectra = {node: (FREQUENCY, np.full(FREQUENCY.shape, 1e-15)) for node in noise.NODES}
    spectra["s3"] = (FREQUENCY, density)
    return noise.ota_parts(spectra)["s3"]


def test_white_output_stage_noise_takes_the_hold_gain():
    # samples 25 ns apart on a 1 GHz white node are unrelated, so the held output, the swap and
    # the ph2 transfer add as powers: 2.35^2 + 1.35^2 + 0.589^2
    variance = (30e-9) ** 2 * 1e9
    expected = math.sqrt(variance * (2.35**2 + 1.35**2 + 0.589**2) * 1990 / 60e3)
    assert output_stage_rms(np.full(FREQUENCY.shape, 30e-9)) == pytest.approx(expected, rel=0.02)


def test_slow_output_stage_noise_reaches_vout_as_an_offset_would():
    # 1/f noise is the same at every sample, so the swap takes back the hold gain's excess and
    # vout moves by 1 + Cs/Cf, not by the hold gain
    density = 1e-6 / FREQUENCY
    expected = 1.589 * math.sqrt(1e-12 * (1 / 10 - 1 / 2000))
    assert output_stage_rms(density) == pytest.approx(expected, rel=0.02)


def integrator_parts(density):
    spectra = {node: (FREQUENCY, density) for node in noise.NODES}
    return noise.ota_parts(spectra), noise.single_ended_parts(spectra)


def test_flicker_noise_of_the_integrators_cancels_only_in_p2d():
    # 1/f power: the two halves' samples, half a period apart, leave about a quarter in band
    p2d, single = integrator_parts(1e-6 / np.sqrt(FREQUENCY))
    for node in ("s1", "s2"):
        assert single[node] > 3 * p2d[node]


def test_white_integrator_noise_is_not_cancelled():
    # unrelated samples add as powers, and p2d halves the gain of each of its two streams, so at s2
    # the single half has root 2 more; at s1 p2d's shared g carries each sample into both halves
    p2d, single = integrator_parts(np.full(FREQUENCY.shape, 30e-9))
    assert single["s2"] == pytest.approx(math.sqrt(2) * p2d["s2"], rel=0.05)
    assert single["s1"] == pytest.approx(p2d["s1"], rel=0.05)


# whole run and bad inputs

def test_main_prints_every_part(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(filled_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    total = float(figures["noise_uvrms"])
    parts = math.hypot(float(figures["noise_ktc_uvrms"]), float(figures["noise_ota_uvrms"]))
    assert total == pytest.approx(parts, rel=1e-3)
    assert float(figures["noise_ktc_uvrms"]) > 30


def test_hold_gain_is_read_at_its_peak(tmp_path):
    path = tmp_path / "hold_gain.dat"
    write_hold_gain(path, 2.3533)
    assert noise.read_hold_gain(path) == pytest.approx(2.3533, rel=2e-3)


@pytest.mark.parametrize("peak", [1.0, 1.17, 4.7])
def test_deck_without_the_hold_capacitors_fails(tmp_path, monkeypatch, peak):
    # a deck without cx reads 1.0, and 1.17 and 4.7 are half and twice the hold gain
    monkeypatch.setenv("SIGNOFF_DIR", str(filled_folder(tmp_path, hold_gain=peak)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(noise.NoiseError, match="hold gain"):
        noise.main()


@pytest.mark.parametrize("damage", ["missing", "columns", "number", "short"])
def test_garbled_hold_gain_fails(tmp_path, damage):
    path = tmp_path / "hold_gain.dat"
    write_hold_gain(path, 2.3533)
    if damage == "missing":
        path.unlink()
    elif damage == "columns":
        path.write_text(path.read_text() + "1e6 2.0\n")
    elif damage == "number":
        path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    else:
        path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_hold_gain(path)


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(filled_folder(tmp_path)))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(noise.NoiseError, match="SIGNOFF_TEMP"):
        noise.main()


def test_missing_file_fails(tmp_path, monkeypatch):
    filled_folder(tmp_path)
    (tmp_path / "noise_s3.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.main()


@pytest.mark.parametrize("damage", ["header", "number", "columns", "short", "negative", "low_top"])
def test_garbled_spectrum_fails(tmp_path, damage):
    path = tmp_path / "noise_s1.dat"
    density = np.full(FREQUENCY.shape, 30e-9)
    if damage == "header":
        write_spectrum(path, density, header="frequency v(s1)")
    elif damage == "number":
        write_spectrum(path, density)
        path.write_text(path.read_text().replace("3.0000000000e-08", "nan", 1))
    elif damage == "columns":
        write_spectrum(path, density)
        path.write_text(path.read_text() + "1e10 1e-9\n")
    elif damage == "short":
        write_spectrum(path, density[:5], frequency=FREQUENCY[:5])
    elif damage == "negative":
        write_spectrum(path, -density)
    else:
        write_spectrum(path, density[:100], frequency=FREQUENCY[:100])
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)
