"""Cost of a whole-filter period: the ngspice process's own CPU time beside its step statistics."""

import argparse
import math
import os
import re
from pathlib import Path

from . import sampling

# ngspice 45 as built here prints its rusage times from the wall clock ("Total elapsed time"),
# so the deck calls this module through `shell` after the transient, and it reads the user and
# system time of the ngspice process from /proc
FIELDS = {
    "user": r"^ngspice_user_s = (\S+)",
    "system": r"^ngspice_system_s = (\S+)",
    "elapsed": r"Total analysis time \(seconds\) = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
    "periods": r"^periods = (\S+)",
}
SIMULATOR = "ngspice"


class CpuError(ValueError):
    pass


def statistics(text):
    found = {}
    for name, pattern in FIELDS.items():
        matches = re.findall(pattern, text, flags=re.MULTILINE)
        if not matches:
            raise CpuError(f"the log has no line for {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise CpuError(f"unreadable {name}: {matches[-1]!r}")
    if found["periods"] <= 0 or found["points"] <= 0:
        raise CpuError("no periods or no time points")
    if found["user"] <= 0 or found["system"] < 0:
        raise CpuError("no CPU time")
    return found


def figures(text):
    found = statistics(text)
    periods = found["periods"]
    return {
        "cpu_s_per_period": (found["user"] + found["system"]) / periods,
        "user_s_per_period": found["user"] / periods,
        "elapsed_s_per_period": found["elapsed"] / periods,
        "points_per_period": found["points"] / periods,
        "rejected_per_period": found["rejected"] / periods,
        "iterations_per_period": found["iterations"] / periods,
        "iterations_per_point": found["iterations"] / found["points"],
    }


def process_times(stat, ticks_per_second):
    """User and system seconds from one line of /proc/PID/stat."""
    # the command name sits in parentheses and may hold spaces, so fields count from its end
    closing = stat.rfind(")")
    if closing < 0:
        raise CpuError("no command name in the process status")
    fields = stat[closing + 1:].split()
    if len(fields) < 13:
        raise CpuError("short process status")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise CpuError(f"unreadable process times: {fields[11]!r} {fields[12]!r}") from None
    return user / ticks_per_second, system / ticks_per_second


def simulator_pid(start, proc=Path("/proc")):
    """The nearest ancestor of process start that runs ngspice."""
    pid = start
    while pid > 1:
        status = (proc / str(pid) / "stat").read_text()
        name = status[status.find("(") + 1:status.rfind(")")]
        if name == SIMULATOR:
            return pid
        pid = int(status[status.rfind(")") + 1:].split()[1])
    raise CpuError(f"no {SIMULATOR} process above {start}")


def print_times():
    pid = simulator_pid(os.getppid())
    user, system = process_times(Path(f"/proc/{pid}/stat").read_text(), os.sysconf("SC_CLK_TCK"))
    print(f"ngspice_user_s = {user:.2f}")
    print(f"ngspice_system_s = {system:.2f}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--times", action="store_true", help="print the calling ngspice's CPU time")
    if parser.parse_args().times:
        print_times()
        return
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise CpuError(f"{log}: no simulator log")
    sampling.report(figures(log.read_text()))


if __name__ == "__main__":
    main()
