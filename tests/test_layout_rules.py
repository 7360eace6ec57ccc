import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"


def run(script, path):
    result = subprocess.run([sys.executable, str(LAYOUT / script), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return int(lines[0].split("=")[1])


def write(tmp_path, boxes, name="case.gds"):
    cell = gdstk.Cell("top")
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


# latch-up

def tie(x):
    return [(1, (x, 0, x + 1, 1)), (14, (x - 0.1, -0.1, x + 1.1, 1.1)), (6, (x + 0.42, 0.42, x + 0.58, 0.58))]


def n_plus(x0, x1):
    return [(1, (x0, 0, x1, 1))]


@pytest.mark.parametrize("edge, count", [(19.0, 0), (21.0, 1)])
def test_n_plus_near_and_far_from_a_tie(tmp_path, edge, count):
    code, output = run("latchup.py", write(tmp_path, tie(0) + n_plus(edge, 1 + edge)))
    assert code == 0, output
    assert figure(output, "lu_b_violations") == count


def test_every_part_of_a_long_n_plus_area_counts(tmp_path):
    code, output = run("latchup.py", write(tmp_path, tie(0) + n_plus(5, 40)))
    assert figure(output, "lu_b_violations") == 1


def test_a_tie_in_a_well_ties_nothing(tmp_path):
    boxes = tie(0) + [(31, (-1, -1, 2, 2))] + n_plus(5, 6)
    code, output = run("latchup.py", write(tmp_path, boxes + tie(60)))
    assert figure(output, "lu_b_violations") == 1


def test_n_plus_in_a_well_is_not_counted(tmp_path):
    boxes = tie(0) + n_plus(5, 6) + n_plus(50, 51) + [(31, (49, -1, 52, 2))]
    code, output = run("latchup.py", write(tmp_path, boxes))
    assert figure(output, "lu_b_violations") == 0


def test_latchup_missing_and_garbled_files_fail(tmp_path):
    assert run("latchup.py", tmp_path / "absent.gds")[0] != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds at all" * 10)
    code, output = run("latchup.py", garbled)
    assert code != 0 and "lu_b_violations" not in output


def test_latchup_without_n_plus_fails(tmp_path):
    assert run("latchup.py", write(tmp_path, tie(0)))[0] != 0


# wide-metal spacing

def pair(layer, width, space, run, other=0.2):
    """A wide line, and beside it a narrow one over the given run."""
    return [(layer, (0, 0, run + 20, width)), (layer, (10, width + space, 10 + run, width + space + other))]


@pytest.mark.parametrize("boxes, count", [
    (pair(10, 1.0, 0.22, 5), 1),
    (pair(10, 1.0, 0.24, 5), 0),
    (pair(10, 0.38, 0.22, 5), 0),
    (pair(10, 1.0, 0.22, 0.8), 0),
    (pair(8, 0.35, 0.20, 5), 1),
    (pair(8, 0.35, 0.22, 5), 0),
    (pair(30, 12.0, 0.5, 12, other=0.5), 1),
    (pair(30, 12.0, 0.6, 12, other=0.5), 0),
    (pair(134, 6.0, 4.0, 60, other=2.0), 1),
    (pair(134, 6.0, 5.0, 60, other=2.0), 0),
    (pair(134, 4.0, 2.0, 60, other=2.0), 0),
])
def test_space_beside_wide_lines(tmp_path, boxes, count):
    code, output = run("widemetal.py", write(tmp_path, boxes))
    assert code == 0, output
    assert figure(output, "wide_space_violations") == count


def test_long_run_rule_needs_the_run(tmp_path):
    code, output = run("widemetal.py", write(tmp_path, pair(134, 6.0, 4.0, 40, other=2.0)))
    assert figure(output, "wide_space_violations") == 0


def test_widemetal_missing_and_garbled_files_fail(tmp_path):
    assert run("widemetal.py", tmp_path / "absent.gds")[0] != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nthis is no stream file\n")
    code, output = run("widemetal.py", garbled)
    assert code != 0 and "wide_space_violations" not in output


def test_widemetal_without_metal_fails(tmp_path):
    assert run("widemetal.py", write(tmp_path, [(1, (0, 0, 1, 1))]))[0] != 0


def test_ports_of_the_netlist_must_be_labelled(tmp_path):
    cell = gdstk.Cell("top")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    cell.add(gdstk.Label("a", (0.5, 0.5), layer=8, texttype=25))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "labelled.gds"
    library.write_gds(str(path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a\n+ b\n.ends\n")
    result = subprocess.run([sys.executable, str(LAYOUT / "widemetal.py"), str(path), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "b" in result.stderr
    netlist.write_text(".subckt top a\n.ends\n")
    result = subprocess.run([sys.executable, str(LAYOUT / "widemetal.py"), str(path), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "wide_space_violations = 0" in result.stdout
