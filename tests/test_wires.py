import pytest

from scalp import island, wires

CELL = """* extracted
.subckt integ1 vin v1 vss
X0 v1 p1 dpb vss sg13_lv_nmos w=1u l=0.5u
X1 dpt dpb cap_cmim l=11.5u w=11.5u
Cw0 s1 vss 60f
Cw1 s1 e1 8.7f
Cw2 s1 v1 0.3f
Cw3 v1 s1 0.2f
Cw4 dpt dpb 45f
Cw5 e1 p1 2f
.ends integ1
"""


def totals(nets):
    subckts, _ = island.read_netlist(CELL)
    parts = island.flatten(subckts, "integ1", "top", ["top.vin", "top.v1", "top.vss"])
    return wires.lumped(parts, nets, "top")


def test_lumps_outside_nets_and_keeps_couplings():
    found = totals(["s1", "v1", "dpt", "dpb"])
    assert found[("s1", "0")] == pytest.approx(68.7e-15)
    # both orders of one coupling add up, and the MIM itself is left out
    assert found[("s1", "v1")] == pytest.approx(0.5e-15)
    assert found[("dpb", "dpt")] == pytest.approx(45e-15)
    assert ("e1", "0") not in found


def test_net_without_wiring_fails():
    with pytest.raises(island.IslandError):
        totals(["s1", "nowhere"])


def test_include_lines():
    text = wires.include({("s1", "0"): 68.7e-15, ("s1", "v1"): 0.5e-15}, "x.spice", "integ1")
    lines = text.splitlines()
    assert lines[0].startswith("* wiring of integ1")
    assert "cx_s1_gnd s1 0 68.7f" in lines
    assert "cx_s1_v1 s1 v1 0.5f" in lines


def test_main(tmp_path):
    (tmp_path / "integ1.spice").write_text(CELL)
    out = tmp_path / "wires.spice"
    wires.main([str(tmp_path / "integ1.spice"), "--nets", "s1:v1", "--out", str(out)])
    assert "cx_s1_gnd s1 0 68.7f" in out.read_text()
    with pytest.raises(island.IslandError):
        wires.main([str(tmp_path / "none.spice"), "--nets", "s1", "--out", str(out)])
    with pytest.raises(island.IslandError):
        wires.main([str(tmp_path / "integ1.spice"), "--cell", "nokit_cell", "--nets", "s1", "--out", str(out)])
