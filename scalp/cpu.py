"""Cost of a whole-filter period, read from the statistics that ngspice's rusage prints."""

import os
import re
from pathlib import Path

from . import sampling

FIELDS = {
    "seconds": r"Total analysis time \(seconds\) = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
    "periods": r"^periods = (\S+)",
}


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
            raise CpuError(f"unreadable {name}: {matches[-1]!r}") from None
    if found["periods"] <= 0 or found["points"] <= 0:
        raise CpuError("no periods or no time points")
    return found


def figures(text):
    found = statistics(text)
    periods = found["periods"]
    return {
        "cpu_s_per_period": found["seconds"] / periods,
        "points_per_period": found["points"] / periods,
        "rejected_per_period": found["rejected"] / periods,
        "iterations_per_period": found["iterations"] / periods,
        "iterations_per_point": found["iterations"] / found["points"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise CpuError(f"{log}: no simulator log")
    sampling.report(figures(log.read_text()))


if __name__ == "__main__":
    main()
