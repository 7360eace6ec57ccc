import pytest

import synthetic
from scalp import cpu


def test_known_log():
    values = cpu.figures(synthetic.cpu_log())
    assert values["cpu_s_per_period"] == pytest.approx(185.2 / 40)
    assert values["user_s_per_period"] == pytest.approx(181.5 / 40)
    assert values["elapsed_s_per_period"] == pytest.approx(290.2 / 40)
    assert values["points_per_period"] == pytest.approx(480.0)
    assert values["rejected_per_period"] == pytest.approx(75.0)
    assert values["iterations_per_period"] == pytest.approx(2053.0)
    assert values["iterations_per_point"] == pytest.approx(82120 / 19200)


def test_user_and_system_both_count():
    values = cpu.figures(synthetic.cpu_log(user=10.0, system=30.0, periods=10))
    assert values["cpu_s_per_period"] == pytest.approx(4.0)
    assert values["user_s_per_period"] == pytest.approx(1.0)


def test_last_statistics_count():
    values = cpu.figures(synthetic.cpu_log(user=1.0, periods=1) + synthetic.cpu_log())
    assert values["cpu_s_per_period"] == pytest.approx(185.2 / 40)


@pytest.mark.parametrize("line", ["ngspice_user_s", "ngspice_system_s", "Transient timepoints",
                                  "Rejected timepoints", "Transient iterations", "periods"])
def test_missing_line_fails(line):
    text = "\n".join(row for row in synthetic.cpu_log().splitlines() if not row.startswith(line))
    with pytest.raises(cpu.CpuError, match="no line"):
        cpu.figures(text)


def test_elapsed_time_alone_fails():
    text = synthetic.cpu_log().replace("ngspice_user_s", "user").replace("ngspice_system_s", "system")
    with pytest.raises(cpu.CpuError, match="no line for user"):
        cpu.figures(text)


@pytest.mark.parametrize("old, new", [("= 19200", "= 19,200"), ("= 181.50", "= 181.5s"),
                                      ("= 3.70", "= nan"), ("= 82120", "= inf")])
def test_garbled_number_fails(old, new):
    with pytest.raises(cpu.CpuError, match="unreadable"):
        cpu.figures(synthetic.cpu_log().replace(old, new))


def test_no_periods_fails():
    with pytest.raises(cpu.CpuError, match="no periods"):
        cpu.figures(synthetic.cpu_log(periods=0))


def test_no_cpu_time_fails():
    with pytest.raises(cpu.CpuError, match="no CPU time"):
        cpu.figures(synthetic.cpu_log(user=0.0))


def test_process_times():
    line = synthetic.process_status(4711, "ngspice", 4700, 18150, 370)
    assert cpu.process_times(line, 100) == pytest.approx((181.5, 3.7))


def test_process_name_with_spaces():
    line = synthetic.process_status(4711, "ng spice) x", 4700, 200, 1000)
    assert cpu.process_times(line, 100) == pytest.approx((2.0, 10.0))


def test_garbled_process_status_fails():
    with pytest.raises(cpu.CpuError, match="unreadable"):
        cpu.process_times(synthetic.process_status(4711, "ngspice", 4700, "18x", 370), 100)
    with pytest.raises(cpu.CpuError, match="short"):
        cpu.process_times("4711 (ngspice) R 4700 4711", 100)
    with pytest.raises(cpu.CpuError, match="no command name"):
        cpu.process_times("4711 ngspice R 4700", 100)


def fake_processes(folder, rows):
    for pid, name, parent in rows:
        (folder / str(pid)).mkdir()
        (folder / str(pid) / "stat").write_text(synthetic.process_status(pid, name, parent, 5, 1))
    return folder


def test_simulator_found_above_shell(tmp_path):
    proc = fake_processes(tmp_path, [(300, "python3", 250), (250, "sh", 200), (200, "ngspice", 100),
                                     (100, "ngspice", 1)])
    assert cpu.simulator_pid(300, proc) == 200


def test_no_simulator_fails(tmp_path):
    proc = fake_processes(tmp_path, [(300, "python3", 250), (250, "sh", 1)])
    with pytest.raises(cpu.CpuError, match="no ngspice"):
        cpu.simulator_pid(300, proc)
