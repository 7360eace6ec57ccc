import pytest

from scalp import island

CELLS = """* cells
.subckt pair inp inn out vdd vss
xm1 out inn tail vdd sg13_lv_pmos w=18u l=1u ng=3
xm2 out inp tail vdd sg13_lv_pmos w=18u l=1u ng=3
c1 tail vss 2f
.ends pair
.subckt core vin s1 top e1 vdd vss
xamp vin s1 out vdd vss pair
xsw top e1 s1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xcg s1 vin cap_cmim w=11.5u l=11.5u
cw0 e1 s1 3.9f
cw1 top
+ vss 1.5e-15
xrev vin top cap_cmim w=11.5u l=11.5u
.ends core
"""
DECK = """bench
.option method=gear sparse rshunt=1e12
xdut in s1x t e1 vdd 0 core
"""


def parts():
    subckts, _ = island.read_netlist(CELLS)
    return island.flatten(subckts, "core", "xdut", ["in", "s1x", "t", "e1", "vdd", "0"])


def test_numbers():
    assert island.number("3.9f") == pytest.approx(3.9e-15)
    assert island.number("1.5e-15") == pytest.approx(1.5e-15)
    assert island.number("2meg") == pytest.approx(2e6)
    assert island.number("11.5u") == pytest.approx(11.5e-6)
    for text in ("abc", "3.9q", ""):
        with pytest.raises(island.IslandError):
            island.number(text)


def test_flatten_names_nets_as_ngspice():
    found = parts()
    transistors = [part for part in found if isinstance(part, island.Transistor)]
    assert {part.path for part in transistors} == {"xdut.xamp.xm1", "xdut.xamp.xm2", "xdut.xsw"}
    switch = [part for part in transistors if part.path == "xdut.xsw"][0]
    assert switch.nodes == ("t", "e1", "s1x", "0")
    inner = [part for part in found if isinstance(part, island.Capacitor) and part.path == "xdut.xamp.c1"][0]
    assert (inner.plus, inner.minus) == ("xdut.xamp.tail", "0")


def test_scripts_signs_and_plates():
    save, charge = island.scripts(parts(), [{"s1x", "t"}])
    lines = charge.splitlines()
    # an nmos reports its currents into the device, a pmos out of it
    assert "let iisland0 = iisland0 - @n.xdut.xsw.nsg13_lv_nmos[ise]" in lines
    assert "let iisland0 = iisland0 - @n.xdut.xsw.nsg13_lv_nmos[ide]" in lines
    assert "let iisland0 = iisland0 + @n.xdut.xamp.xm1.nsg13_lv_pmos[ige]" in lines
    assert not any("xm2" in line for line in lines)
    # the island's own plate first, whichever end of the element it is
    assert "let qisland0 = qisland0 + @c.xdut.xcg.c1[capacitance] * (v(s1x) - v(in))" in lines
    assert "let qisland0 = qisland0 + @c.xdut.xrev.c1[capacitance] * (v(t) - v(in))" in lines
    assert "let qisland0 = qisland0 + 3.9e-15 * (v(s1x) - v(e1))" in lines
    assert "let qisland0 = qisland0 + 1.5e-15 * v(t)" in lines
    assert lines[-2] == "wrdata $island_file qisland0 iisland0"
    assert "@n.xdut.xsw.nsg13_lv_nmos[ide]" in save and "v(e1)" in save


def test_scripts_count_the_shunts():
    _, charge = island.scripts(parts(), [{"s1x", "t"}], 1e12)
    shunts = [line for line in charge.splitlines() if "/ 1e+12" in line]
    # two island nodes and the inner plate of xcg, whose plus end is on the island
    assert len(shunts) == 3
    assert "let iisland0 = iisland0 - v(xdut.xcg.1) / 1e+12" not in shunts


def test_shunt_from_the_options():
    _, top = island.read_netlist(DECK)
    assert island.shunt(top) == pytest.approx(1e12)
    _, bare = island.read_netlist("bench\n.option sparse\n")
    assert island.shunt(bare) is None


def test_element_of_other_kind_on_the_island_fails():
    text = CELLS.replace("cw0 e1 s1 3.9f", "rleak s1 vss 1g")
    subckts, _ = island.read_netlist(text)
    found = island.flatten(subckts, "core", "xdut", ["in", "s1x", "t", "e1", "vdd", "0"])
    with pytest.raises(island.IslandError):
        island.scripts(found, [{"s1x"}])


def test_island_that_nothing_touches_fails():
    with pytest.raises(island.IslandError):
        island.scripts(parts(), [{"nowhere"}])


def test_garbled_netlists_fail():
    subckts, _ = island.read_netlist(CELLS)
    with pytest.raises(island.IslandError):
        island.flatten(subckts, "core", "xdut", ["in", "s1x"])
    with pytest.raises(island.IslandError):
        island.flatten(subckts, "nokit_core", "xdut", [])
    with pytest.raises(island.IslandError):
        island.read_netlist(".subckt a x\nc1 x 0 1f\n")
    valueless, _ = island.read_netlist(".subckt a x\ncw x 0\n.ends a\n")
    with pytest.raises(island.IslandError):
        island.flatten(valueless, "a", "x", ["n"])


def test_main_writes_both_scripts(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    island.main(["--deck", str(tmp_path / "run.sp"), "--cells", str(tmp_path / "cells.spice"),
                 "--instance", "xdut", "--island", "s1:top", "--island", "s1", "--out", str(tmp_path)])
    assert (tmp_path / "island_saves.ng").read_text().startswith("*ng_script")
    charge = (tmp_path / "island_charge.ng").read_text()
    assert "wrdata $island_file qisland0 iisland0 qisland1 iisland1" in charge


def test_main_missing_inputs_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(island.IslandError):
        island.main(["--deck", str(tmp_path / "run.sp"), "--cells", str(tmp_path / "cells.spice"),
                     "--instance", "xdut", "--island", "s1"])
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(island.IslandError):
        island.main(["--deck", str(tmp_path / "run.sp"), "--cells", str(tmp_path / "cells.spice"),
                     "--instance", "xnone", "--island", "s1"])
