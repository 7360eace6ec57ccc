import numpy as np
import pytest

import synthetic
from scalp import sampling, waves

VDD = 1.08


def run(held, pedestal):
    data = synthetic.transient({"vout": np.asarray(held) + pedestal}, vdd=VDD)
    return synthetic.sampled(data, np.asarray(held) + pedestal, pedestal, vdd=VDD)


def test_vout_at_the_opening_and_the_pedestal_of_both_signs():
    held = np.array([0.004, -0.002, 0.25, -0.25, 0.0])
    for pedestal in (0.0009, -0.0013):
        data = run(held, pedestal)
        edges = sampling.periods(data, VDD)
        assert edges.size == held.size
        assert sampling.sampled_output(data, edges) == pytest.approx(held, abs=1e-9)
        assert sampling.pedestal(data, edges) == pytest.approx(np.full(held.size, pedestal), abs=1e-9)
        assert sampling.held_output(data, edges) == pytest.approx(held + pedestal, abs=1e-9)


def test_vout_is_read_ahead_of_the_gate_edge():
    data = run(np.zeros(4), 0.0)
    # the edge pulls vout 3 mV down from 1 ns before each ph1 fall
    phase = np.mod(data["time"], synthetic.PERIOD)
    data["vout"] = data["vout"] - np.where(phase > synthetic.PERIOD / 2 - 51e-9, 0.003, 0.0)
    edges = sampling.periods(data, VDD)
    assert sampling.sampled_output(data, edges) == pytest.approx(np.zeros(4), abs=1e-9)
    assert sampling.pedestal(data, edges) == pytest.approx(np.zeros(4), abs=1e-9)
    # a step 10 ns ahead of the edge is part of the sampled output
    data["vout"] = data["vout"] - np.where(phase > synthetic.PERIOD / 2 - 60e-9, 0.002, 0.0)
    assert sampling.sampled_output(data, edges) == pytest.approx(np.full(4, -0.002), abs=1e-9)


def test_missing_vout_fails(tmp_path):
    data = run(np.zeros(4), 0.0)
    del data["vout"]
    edges = sampling.periods(data, VDD)
    with pytest.raises(KeyError):
        sampling.sampled_output(data, edges)
    path = synthetic.write(tmp_path / "run.dat", data)
    with pytest.raises(waves.WaveError, match="no column vout"):
        waves.read(path, ("vout",))
