import pytest

from scalp import cpu

LOG = """\
periods = 20
Transient iterations = 14000
Transient timepoints = 3500
Accepted timepoints = 3300
Rejected timepoints = 200
Total analysis time (seconds) = 80.5
"""


def test_known_log():
    values = cpu.figures(LOG)
    assert values["cpu_s_per_period"] == pytest.approx(4.025)
    assert values["points_per_period"] == pytest.approx(175.0)
    assert values["rejected_per_period"] == pytest.approx(10.0)
    assert values["iterations_per_period"] == pytest.approx(700.0)
    assert values["iterations_per_point"] == pytest.approx(4.0)


def test_last_statistics_count():
    values = cpu.figures("Total analysis time (seconds) = 1\n" + LOG)
    assert values["cpu_s_per_period"] == pytest.approx(4.025)


def test_missing_line_fails():
    with pytest.raises(cpu.CpuError, match="seconds"):
        cpu.figures(LOG.replace("Total analysis time", "Total time"))


def test_garbled_number_fails():
    with pytest.raises(cpu.CpuError, match="unreadable"):
        cpu.figures(LOG.replace("= 3500", "= 3,500"))


def test_no_periods_fails():
    with pytest.raises(cpu.CpuError, match="no periods"):
        cpu.figures(LOG.replace("periods = 20", "periods = 0"))
