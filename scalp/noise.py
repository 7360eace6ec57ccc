"""In-band output noise from 10 Hz to 2 kHz, an estimate from kT/C and the noise bench's .noise runs.

ngspice has no periodic noise analysis, so the sampled noise is worked out here. Every switch that
opens on a capacitor leaves kT C of charge variance, and every packet carries two such samples.
G's packet enters the halves with opposite signs, so their difference holds 2 q1[n] - q2[n] - q2[n-1]
and G gives 2 kT/G at the input in band, while the two C (one in each half) give kT/C together, and the
difference is halved by Cs/Cf and filtered by H(z). A and F enter at the second summing node through
D (1 - z^-1) / den, and Cs with the trim dac and Cf add 2 kT Cs / Cf^2 + kT / Cf to vout unfiltered.

The OTA part assumes that each summing node carries its OTA's noise as the bench's .noise run sees
it in that OTA's loop, and that every packet takes the node's value at the end of its phase. The
two halves sample the same OTA half a period apart, so the P2D subtraction removes only what is
common to both samples: the 1/f noise of OTA1 and OTA2 is taken as cancelled exactly that far and
no further. Their wideband noise folds from every alias of the 120 kHz sampling.

OTA3's noise is never subtracted. While vout is held, s3 carries Cx and its own loads beside Cf,
so vout moves by 1 + (Cx + loads) / Cf times the noise on s3. That excess stays on Cx when the
cleared Cf is switched in after the SAR sample, and leaves vout one period later, so it is
high-passed in band and only the part of the noise that changes between the two instants gets
through. The ph2 sample is carried with Cs/Cf, so 1/f noise and offset reach vout with 1 + Cs/Cf.
OTA3's ph2 sample is taken with its ph1 (hold) loop's spectrum.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from scalp.loop import LoopError, read_loop_gain

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 120e3
BAND = (10.0, 2000.0)

# capacitors of one half
D = 5.4e-12
B = 5.0e-12
A = 0.8e-12
C = 0.4e-12
G = 0.4e-12
F = 0.8e-12

# output stage, with the trim dac's 48 units of 2.22 fF beside Cs on the transfer node
FEEDBACK = 1.2e-12
TRANSFER = 0.6e-12 + 48 * 2.22e-15

# s3 while vout is held: cx, wire and cfa's top plate, and about 10 fF of switch junctions
SUMMING_LOAD = 1.6e-12 + 14e-15 + 10e-15
HOLD_GAIN = 1 + SUMMING_LOAD / FEEDBACK

# the cleared cf meets s3 this long after the sar sample: clk falls 19 ns after ph1 and cfsel
# then passes the logic and the select gates. From 15 to 35 ns ota3's part moves by 1%.
SWAP_DELAY = 25e-9

COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")
NODES = ("s1", "s2", "s3")
POINTS = 400


class NoiseError(RuntimeError):
    pass


def delay(frequency):
    """z^-1 on the unit circle at the 120 kHz sampling rate."""
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / SAMPLE_RATE)


def denominator(frequency):
    x = delay(frequency)
    return D * (F + B) - (2 * D * B + D * F - A * C) * x + D * B * x**2


def transfer(frequency):
    """H(z) of the filter, from the capacitors."""
    return -A * G * delay(frequency) / denominator(frequency)


def ktc_rms(capacitance, temperature):
    """Total kT/C noise in V rms of one sample on capacitance (F) at temperature (K)."""
    if capacitance <= 0 or temperature <= 0:
        raise NoiseError("capacitance and temperature must be positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def band_rms(frequency, density):
    """rms over the band of a one-sided power density (V^2/Hz) given on a frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density grids differ or are too short")
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
        raise NoiseError(f"grid from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("density is negative or not finite")
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    grid = np.concatenate(([BAND[0]], frequency[inside], [BAND[1]]))
    values = np.interp(grid, frequency, density)
    return math.sqrt(np.trapezoid(values, grid))


def band_grid():
    return np.linspace(BAND[0], BAND[1], POINTS)


def sampled_density(variance):
    """One-sided density of a white sequence of the given variance per sample."""
    return variance / (SAMPLE_RATE / 2)


def ktc_parts(temperature):
    """In-band output rms (V) of each capacitor group's kT/C noise."""
    frequency = band_grid()
    x = delay(frequency)
    kt = BOLTZMANN * temperature
    gain = np.abs(transfer(frequency)) ** 2 / (4 * G**2)
    second = np.abs(D * (1 - x) / (2 * denominator(frequency))) ** 2

    # halves subtracted: G as 2 q1[n] - q2[n] - q2[n-1], each C twice in its own half
    g_variance = kt * G * (4 + np.abs(1 + x) ** 2) * gain
    c_variance = 2 * (2 * kt * C) * gain
    af_variance = 2 * (2 * kt * (A + F)) * second
    out_variance = np.full(frequency.shape, 2 * kt * TRANSFER / FEEDBACK**2 + kt / FEEDBACK)

    return {
        "g": band_rms(frequency, sampled_density(g_variance)),
        "c": band_rms(frequency, sampled_density(c_variance)),
        "af": band_rms(frequency, sampled_density(af_variance)),
        "out": band_rms(frequency, sampled_density(out_variance)),
    }


def read_spectrum(path):
    """Frequency and summing-node noise density (V/sqrt(Hz)) from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty noise spectrum")
    names = tuple(name.lower() for name in lines[0].split())
    if names != COLUMNS:
        raise NoiseError(f"{path}: header must be {' '.join(COLUMNS)}, not {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise NoiseError(f"{path}:{number}: {len(fields)} columns where the header has {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise NoiseError(f"{path}: fewer than ten frequency points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: value that is not finite")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: noise density that is not positive")
    if frequency[0] > BAND[0]:
        raise NoiseError(f"{path}: starts at {frequency[0]:g} Hz, above the band")
    # aliases are summed up to the top of the sweep, so it must reach far past the loops' bandwidth
    if frequency[-1] < 1000 * SAMPLE_RATE:
        raise NoiseError(f"{path}: ends at {frequency[-1]:g} Hz, too low to sum the aliases")
    return frequency, density


def read_hold_gain(path):
    """Largest closed-loop gain magnitude from OTA3's input to vout in the deck's hold loop.

    The file holds frequency, real and imaginary parts, as the loop bench's. The largest value lies
    between the fixture's corner below and the loop's roll-off above, where the gain is the
    capacitor ratio.
    """
    try:
        frequency, gain = read_loop_gain(path)
    except LoopError as error:
        raise NoiseError(f"hold gain: {error}") from None
    if len(frequency) < 3:
        raise NoiseError(f"{path}: fewer than three frequency points in the hold gain")
    return float(np.max(np.abs(gain)))


def check_hold_gain(measured):
    """The deck's hold gain must agree with HOLD_GAIN, which the estimate takes, within 1%."""
    if not abs(measured / HOLD_GAIN - 1) <= 0.01:
        raise NoiseError(f"the deck's hold gain is {measured:.4f} where the estimate takes {HOLD_GAIN:.4f}")


def alias_sums(frequency, density, band):
    """Power density of a node (one-sided V^2/Hz) folded onto band, over even and odd aliases.

    Returns (even, odd): the sums of the density at |f - m fs| over even m (m = 0 included) and
    over odd m, up to the top of the sweep, which is taken as silent above.
    """
    log_frequency = np.log(frequency)
    log_power = np.log(density**2)
    count = int(frequency[-1] // SAMPLE_RATE) + 1
    multiple = np.arange(-count, count + 1)
    alias = np.abs(band[:, None] - multiple[None, :] * SAMPLE_RATE)
    inside = (alias >= frequency[0]) & (alias <= frequency[-1])
    power = np.zeros(alias.shape)
    power[inside] = np.exp(np.interp(np.log(alias[inside]), log_frequency, log_power))
    even = multiple % 2 == 0
    return power[:, even].sum(axis=1), power[:, ~even].sum(axis=1)


def folded(even, odd, whole, half, frequency):
    """Output density of one OTA sampled at the end of ph1 (whole) and half a period later (half).

    whole and half are the transfers from each sample stream to the output. The half-period offset
    turns the half stream's alias phase by (-1)^m.
    """
    turn = np.exp(1j * np.pi * np.asarray(frequency) / SAMPLE_RATE)
    return even * np.abs(whole + half * turn) ** 2 + odd * np.abs(whole - half * turn) ** 2


def aliased(frequency, density, band, streams):
    """Output density (one-sided V^2/Hz) on band of a node read by several sample streams.

    streams holds (transfer, offset) pairs: each stream's transfer to the output on band, and how
    long after the output's own sample it reads the node (s). A stream read later turns alias m,
    at f - m fs, by exp(j 2 pi (f - m fs) offset). The sweep is taken as silent above its top.
    """
    band = np.asarray(band, dtype=float)
    log_frequency = np.log(frequency)
    log_power = np.log(np.asarray(density, dtype=float) ** 2)
    count = int(frequency[-1] // SAMPLE_RATE) + 1
    multiple = np.arange(-count, count + 1)
    result = np.zeros(band.shape)

    # a few band points at a time, to keep the alias matrix small
    for start in range(0, band.size, 25):
        rows = slice(start, start + 25)
        signed = band[rows, None] - multiple[None, :] * SAMPLE_RATE
        alias = np.abs(signed)
        inside = (alias >= frequency[0]) & (alias <= frequency[-1])
        power = np.zeros(alias.shape)
        power[inside] = np.exp(np.interp(np.log(alias[inside]), log_frequency, log_power))
        gain = np.zeros(alias.shape, dtype=complex)
        for transfer, offset in streams:
            transfer = np.broadcast_to(np.asarray(transfer, dtype=complex), band.shape)
            gain += transfer[rows, None] * np.exp(2j * np.pi * signed * offset)
        result[rows] = (power * np.abs(gain) ** 2).sum(axis=1)
    return result


def output_stage_streams(frequency):
    """OTA3's sample streams: the held output, the swap that follows it, and the ph2 transfer."""
    x = delay(frequency)
    return [
        (np.full(np.shape(frequency), HOLD_GAIN, dtype=complex), 0.0),
        (-(HOLD_GAIN - 1) * x, SWAP_DELAY),
        (TRANSFER / FEEDBACK * x, 0.5 / SAMPLE_RATE),
    ]


def ota_parts(spectra):
    """In-band output rms (V) of each OTA, from its summing node's (frequency, density)."""
    frequency = band_grid()
    x = delay(frequency)
    den = denominator(frequency)

    # ota1 at the first summing node, with its direct share of v1 as sampled by a
    first_whole = A * x * (2 * G + C + D * (1 - x)) / (2 * den)
    first_half = -A * x * (G + C + G * x + D * (1 - x)) / (2 * den)

    # ota2 at the second summing node, through d (1 - z^-1) / den
    second_whole = D * (1 - x) * (B * (1 - x) + F + A) / (2 * den)

    transfers = {
        "s1": (first_whole, first_half),
        "s2": (second_whole, -second_whole),
    }
    parts = {}
    for node, (whole, half) in transfers.items():
        even, odd = alias_sums(*spectra[node], frequency)
        parts[node] = band_rms(frequency, folded(even, odd, whole, half, frequency))

    # ota3 through the hold gain, the swap and its ph2 transfer
    third = aliased(*spectra["s3"], frequency, output_stage_streams(frequency))
    parts["s3"] = band_rms(frequency, third)
    return parts


def single_ended_parts(spectra):
    """In-band output rms (V) of OTA1 and OTA2 in a plain single-ended filter of the same capacitors.

    One half alone, read with Cs/Cf = 1 for the same DC gain, takes each OTA's sample once a period
    and subtracts nothing, so its flicker noise passes. G is not shared there, so it joins s1 like C.
    """
    frequency = band_grid()
    x = delay(frequency)
    den = denominator(frequency)
    transfers = {
        "s1": A * x * (G + C + D * (1 - x)) / den,
        "s2": D * (1 - x) * (B * (1 - x) + F + A) / den,
    }
    parts = {}
    for node, whole in transfers.items():
        even, odd = alias_sums(*spectra[node], frequency)
        parts[node] = band_rms(frequency, folded(even, odd, whole, 0.0, frequency))
    return parts


def temperature_from_environment():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise NoiseError("SIGNOFF_TEMP is not set, so the kT/C temperature is unknown")
    try:
        celsius = float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not -60 <= celsius <= 200:
        raise NoiseError(f"SIGNOFF_TEMP of {celsius:g} C is outside any corner")
    return celsius + 273.15


def main():
    temperature = temperature_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spectra = {node: read_spectrum(folder / f"noise_{node}.dat") for node in NODES}
    hold_gain = read_hold_gain(folder / "hold_gain.dat")
    check_hold_gain(hold_gain)

    ktc = ktc_parts(temperature)
    ota = ota_parts(spectra)
    single = single_ended_parts(spectra)
    ktc_total = math.sqrt(sum(value**2 for value in ktc.values()))
    ota_total = math.sqrt(sum(value**2 for value in ota.values()))
    total = math.hypot(ktc_total, ota_total)
    if not total > 0:
        raise NoiseError("total noise came out as zero")

    for name, value in ktc.items():
        print(f"noise_ktc_{name}_uvrms = {value * 1e6:.3f}")
    for index, node in enumerate(NODES, start=1):
        print(f"noise_ota{index}_uvrms = {ota[node] * 1e6:.3f}")
    for index, node in enumerate(("s1", "s2"), start=1):
        print(f"noise_ota{index}_single_ended_uvrms = {single[node] * 1e6:.3f}")
    print(f"noise_ktc_uvrms = {ktc_total * 1e6:.3f}")
    print(f"noise_ota_uvrms = {ota_total * 1e6:.3f}")
    print(f"noise_hold_gain = {hold_gain:.4f}")
    print(f"noise_uvrms = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        sys.exit(f"scalp.noise: {error}")
