"""Synthetic runs for the model parameter tests, in the layout of the model decks' wrdata files."""

import numpy as np

STEP_TIME = 3e-6


def step_response(tau, amplitude=-1.5e-3, kick=-3.0, end=18e-6, level=0.6):
    """Output after a step at STEP_TIME: a jump of kick times the step, then a decay with tau.

    The grid is fine around the step and coarse later, as the solver's is.
    """
    time = np.unique(np.concatenate([
        np.linspace(0.0, STEP_TIME, 301),
        STEP_TIME + np.geomspace(1e-10, end - STEP_TIME, 4000),
    ]))
    left = np.where(time > STEP_TIME, kick * np.exp(-(time - STEP_TIME) / tau), 1.0)
    return time, level + amplitude * (1.0 - left)


def ramp(rate=-1e3, end=18e-6, level=0.6):
    """An output that starts moving at STEP_TIME and never stops."""
    time = np.linspace(0.0, end, 18001)
    return time, level + rate * np.clip(time - STEP_TIME, 0.0, None)


def ota_sweep(vcm, gain, offset, ceiling=0.3, span=0.35, pitch=1e-3):
    """Target, output, inverting input and vcmi of a held-output sweep.

    The error is offset - x / gain with a cubic bend, and above vcm + ceiling the output
    sticks, as an ota that runs out of headroom.
    """
    target = vcm + np.arange(-span, span + pitch / 2, pitch)
    out = np.minimum(target, vcm + ceiling) + 2e-5
    swing = out - vcm
    vcmi = np.full(target.shape, 0.36)
    inn = vcmi + offset - swing / gain - 0.02 * swing**3
    return target, out, inn, vcmi


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{number:.12e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
