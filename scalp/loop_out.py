"""Phase margins of the output stage's OTA in its transfer and hold loops."""

import os
from pathlib import Path

from . import loop

LOOPS = ("out_xfer", "out_hold")


def figures(folder):
    results = {name: loop.margin(*loop.read_break(folder, name)) for name in LOOPS}
    values = {}
    for name, (phase_margin, unity) in results.items():
        values[f"pm_{name}_deg"] = phase_margin
        values[f"ugf_{name}_mhz"] = unity / 1e6
    values["pm_out_deg"] = loop.worst({name: results[name][0] for name in LOOPS})[1]
    return values


def main():
    for name, value in figures(Path(os.environ.get("SIGNOFF_DIR", "."))).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
