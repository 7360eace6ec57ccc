"""Stopband bench figure: attenuation of a 20 kHz tone from the sampled input and output."""

import os
from pathlib import Path

import numpy as np

from . import decisions, sampling, waves

RATE = 120e3
TONE = 20e3
# the input mux passes the tone from period 22, so 45 periods of settling before the window;
# 100 periods and eight tone cycles read within 0.03 dB of this on the same waveforms
SETTLE_PERIODS = 66
TONE_CYCLES = 4
COLUMNS = ("time", "vdd", "clk", "ph1", "ph1e", "ph2e", "run", "sar", "vout", "cmp", "stb", "vin", "vcm", "s3")


class ToneError(ValueError):
    pass


def component(samples, cycle):
    """Amplitude of the tone that repeats every cycle samples, over whole tone periods."""
    samples = np.asarray(samples, dtype=float)
    whole = (samples.size // cycle) * cycle
    if whole < 4 * cycle:
        raise ToneError(f"{samples.size} samples hold fewer than four tone periods")
    samples = samples[:whole]
    phase = np.exp(-2j * np.pi * np.arange(whole) / cycle)
    return 2.0 * abs(np.sum((samples - samples.mean()) * phase)) / whole


def attenuation_db(drive, output, cycle):
    tone_in = component(drive, cycle)
    tone_out = component(output, cycle)
    if tone_in <= 0:
        raise ToneError("no tone at the input")
    if tone_out <= 0:
        raise ToneError("no tone at the output")
    return 20.0 * np.log10(tone_in / tone_out), tone_in, tone_out


def figures(data, vdd):
    cycle = RATE / TONE
    if abs(cycle - round(cycle)) > 1e-9:
        raise ToneError("the tone is no whole fraction of the sample rate")
    cycle = int(round(cycle))
    edges = sampling.periods(data, vdd)
    early = sampling.edges(data, "ph1e", "fall", vdd, after=sampling.run_start(data, vdd))
    count = min(edges.size, early.size)
    if count < SETTLE_PERIODS + TONE_CYCLES * cycle:
        raise ToneError(f"{count} periods, {SETTLE_PERIODS + TONE_CYCLES * cycle} needed")
    edges, early = edges[SETTLE_PERIODS:count], early[SETTLE_PERIODS:count]
    drive = sampling.sample(data, "vin", early) - sampling.sample(data, "vcm", early)
    output = sampling.held_output(data, edges)
    atten, tone_in, tone_out = attenuation_db(drive, output, cycle)
    return {
        "atten_20k_db": atten,
        "tone_in_mv": tone_in * 1e3,
        "tone_out_mv": tone_out * 1e3,
        "s3_min_v": sampling.active_min(data, "s3", vdd),
        "wrong_decisions": decisions.search_wrong(data, vdd),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "stopband.dat", COLUMNS)
    sampling.report(figures(data, sampling.supply(data)))


if __name__ == "__main__":
    main()
