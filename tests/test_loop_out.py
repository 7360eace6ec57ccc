import numpy as np
import pytest

import loops
from scalp import loop, loop_out


def write_break(folder, name, gain):
    frequency = np.logspace(3, 9, 241)
    tv, ti = loops.injections(gain(frequency), 20e3, 1 / (2j * np.pi * frequency * 8e-12))
    loops.write(folder / f"loop_{name}_v.dat", frequency, tv)
    loops.write(folder / f"loop_{name}_i.dat", frequency, ti)


def test_worse_loop_is_reported_in_both_orders(tmp_path):
    wide = lambda f: loops.two_pole(f, 1000, 1e3, 20e6)
    narrow = lambda f: loops.two_pole(f, 1000, 1e3, 1e6)
    _, expected = loops.unity_and_margin(1000, 1e3, 1e6)
    for first, second in ((wide, narrow), (narrow, wide)):
        write_break(tmp_path, "out_xfer", first)
        write_break(tmp_path, "out_hold", second)
        values = loop_out.figures(tmp_path)
        assert values["pm_out_deg"] == pytest.approx(expected, abs=0.5)
        assert values["pm_out_deg"] == min(values["pm_out_xfer_deg"], values["pm_out_hold_deg"])


def test_missing_hold_loop_fails(tmp_path):
    write_break(tmp_path, "out_xfer", lambda f: loops.two_pole(f, 1000, 1e3, 1e6))
    with pytest.raises(loop.LoopError, match="no loop-gain data"):
        loop_out.figures(tmp_path)
