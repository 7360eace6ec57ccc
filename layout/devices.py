"""Writes the device-only netlist of integ1 that LVS compares with the layout.

The schematics carry estimated plate and wire capacitors (plain C elements) for simulation before
layout. Extraction replaces them, so they are left out here and every other line is kept.
"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["ip/integ1.spice", "ip/ota.spice", "ip/tgate.spice"]


def devices_only(text):
    kept, dropped = [], 0
    for line in text.splitlines():
        if re.match(r"\s*c\S*\s", line, re.I):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/integ1_devices.spice")
    args = parser.parse_args()
    parts = ["* integ1 devices for LVS, written by layout/devices.py without the estimated C loads"]
    for source in SOURCES:
        text, dropped = devices_only((ROOT / source).read_text())
        parts.append(f"* {source}, {dropped} estimated capacitors left out\n{text}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(parts))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
