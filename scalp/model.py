"""Model bench: the real-number model, parameterised from block simulations at the bench's corner,
against a transistor step run at the same corner."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, model_params, sampling, step, tone, waves

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
IMAGES = {"icarus": BUILD / "scalp_model.vvp", "verilator": BUILD / "scalp_model_verilator"}
LAUNCHERS = {"icarus": ["vvp", "-n"], "verilator": []}
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

RATE = 120e3
# 50 periods hold the rise, the overshoot and the first of the tail; on the transistor steps of a
# CI run they fit within 0.07% of the f3db from 70 periods, and the model's error within 0.08%
FIT_PERIODS = 50
BEFORE = 5
STEP_PERIODS = 145
TONE_HZ = 1e3
TONE_V = 0.2
TONE_FROM = 29.75
TONE_SETTLE = 600
TONE_CYCLES = 12
HARMONICS = range(2, 6)
MODEL_COLUMNS = ("time_s", "vin", "vout", "trim", "half", "cal_done", "cmp", "idd_ua")
TRANSISTOR_COLUMNS = ("time", "vdd", "clk", "ph1", "ph1e", "ph2", "ph2e", "run", "selp", "seln", "sar", "vout",
                      "cmp", "stb", "vin", "vcm", "s3")
STEP_DECK = "bench/model_step.spice"


class ModelError(RuntimeError):
    pass


# model runs

def step_volts(vdd):
    """The transistor step deck's own step: 0.25 V at 1.08 V, 0.3 V from 1.2 V, falling."""
    return -(0.25 if vdd < 1.19 else 0.3)


def plusargs(params, vdd):
    args = [f"+vdd={vdd:.10g}"]
    for name, value in sorted(params.items()):
        if name.startswith("note") or name == "ota_curve":
            continue
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"parameter {name} is not a number: {value!r}")
        args.append(f"+{name}={value:.10g}")
    if "ota_curve" in params:
        args.append(f"+ota_curve={params['ota_curve']}")
    return args


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no samples")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path}: empty sample file")
    names = lines[0].split()
    missing = [name for name in MODEL_COLUMNS if name not in names]
    if missing:
        raise ModelError(f"{path}: columns {', '.join(missing)} missing")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ModelError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: samples that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def run_model(simulator, params, vdd, folder, name, arguments):
    out = Path(folder) / f"{name}_{simulator}.dat"
    image = IMAGES[simulator]
    if not image.is_file():
        raise ModelError(f"{image} is not built (make model)")
    command = LAUNCHERS[simulator] + [str(image)] + plusargs(params, vdd) + [f"+out={out}"] + arguments
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}_{simulator}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{simulator} {name}: exit {result.returncode}: {result.stderr.strip()[-300:]}")
    found = re.findall(r"model_failures\s*=\s*(\d+)", result.stdout)
    if not found:
        raise ModelError(f"{simulator} {name}: no model_failures line in its output")
    if int(found[-1]) != 0:
        raise ModelError(f"{simulator} {name}: {found[-1]} model failures")
    return read_model(out)


# figures

def step_figures(drive, output, periods=FIT_PERIODS):
    """f3db and DC gain of a second-order fit over the periods after the step."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    first = step.step_index(drive)
    if first < BEFORE:
        raise fit.FitError(f"the step comes {first} periods into the run, before the output is steady")
    if drive.size - first < periods:
        raise fit.FitError(f"only {drive.size - first} periods after the step, {periods} needed")
    window = slice(first - BEFORE, first + periods)
    result = fit.fit_step(drive[window], output[window])
    gain = result.dc_gain()
    return result.f3db(RATE) / 1e3, 20.0 * np.log10(abs(gain)), float(np.sign(gain))


def thd_dbc(samples, cycle, harmonics=HARMONICS):
    """Total harmonic distortion of a tone that repeats every cycle samples, over whole periods."""
    samples = np.asarray(samples, dtype=float)
    whole = (samples.size // cycle) * cycle
    if whole < 4 * cycle:
        raise tone.ToneError(f"{samples.size} samples hold fewer than four tone periods")
    samples = samples[:whole] - np.mean(samples[:whole])
    count = np.arange(whole)

    def amplitude(order):
        if 2 * order >= cycle:
            raise tone.ToneError(f"harmonic {order} lies above half the sample rate")
        return 2.0 * abs(np.sum(samples * np.exp(-2j * np.pi * order * count / cycle))) / whole

    fundamental = amplitude(1)
    if fundamental <= 0:
        raise tone.ToneError("no tone at the output")
    power = sum(amplitude(order) ** 2 for order in harmonics)
    if power <= 0:
        return -400.0
    return 10.0 * np.log10(power / fundamental**2)


# transistor step

def assemble(deck, header, netlist, folder):
    """Deck with the header, the cells and every project include written out in place."""
    folder = Path(folder)
    link = folder / "cosim_rtl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build/rtl/scalp_ctrl.vvp")

    def expand(path, seen):
        text = []
        for line in (ROOT / path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                target = words[1].strip("\"'")
                if (ROOT / target).is_file() and target not in seen:
                    text += expand(target, seen | {target})
                    continue
                raise ModelError(f"{path}: include {target} is not a project file")
            text.append(line.replace("$ROOT/build/rtl/scalp_ctrl.vvp", "./cosim_rtl.vvp"))
        return text

    body = expand(deck, {deck})
    lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    lines[-1:-1] = missing_cells(lines, Path(netlist).read_text())
    return "\n".join(lines) + "\n"


def missing_cells(lines, netlist):
    """Kit standard cells that the deck instantiates and the netlist does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, flags=re.IGNORECASE | re.MULTILINE))
    for line in lines:
        match = re.match(r"\.subckt\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            defined.add(match.group(1))
    wanted = set()
    for line in lines:
        for name in re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", line):
            if name not in defined:
                wanted.add(name)
    if not wanted:
        return []
    library = STDCELLS.read_text()
    cells = []
    for name in sorted(wanted):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise ModelError(f"kit cell {name} is not in {STDCELLS}")
        cells += match.group(0).splitlines()
    return cells


def transistor_step(header, netlist, folder):
    folder = Path(folder)
    (folder / "step.sp").write_text(assemble(STEP_DECK, header, netlist, folder))
    with open(folder / "step.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "step.log").read_text(errors="replace")
    if result.returncode != 0 or "timestep too small" in text or "simulation(s) aborted" in text:
        raise ModelError(f"transistor step run failed (exit {result.returncode}), see step.log")
    data = waves.read(folder / "step.dat", TRANSISTOR_COLUMNS)
    vdd = sampling.supply(data)
    drive, output, _ = sampling.drive_and_output(data, vdd)
    return drive, output


# bench

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", action="store_true", help="also run the transistor step and compare")
    options = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: bench environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        params = model_params.measure(header, netlist, ROOT, folder, vdd)
        (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True))

        step_args = ["+mode=step", f"+periods={STEP_PERIODS}", f"+step_v={step_volts(vdd):.10g}"]
        runs = {name: run_model(name, params, vdd, folder, "step", step_args) for name in IMAGES}
        icarus, verilator = runs["icarus"], runs["verilator"]
        if icarus["vout"].size != verilator["vout"].size:
            raise ModelError("icarus and verilator wrote different sample counts")
        difference = float(np.max(np.abs(icarus["vout"] - verilator["vout"])))
        f3db, gain_db, sign = step_figures(icarus["vin"], icarus["vout"])

        periods = int(TONE_FROM + TONE_SETTLE + TONE_CYCLES * RATE / TONE_HZ) + 2
        tone_args = ["+mode=tone", f"+tone_v={TONE_V}", f"+tone_hz={TONE_HZ}", f"+tone_from={TONE_FROM}",
                     f"+periods={periods}"]
        tones = run_model("icarus", params, vdd, folder, "tone", tone_args)
        cycle = int(round(RATE / TONE_HZ))
        start = int(np.ceil(TONE_FROM)) + TONE_SETTLE
        thd = thd_dbc(tones["vout"][start:start + TONE_CYCLES * cycle], cycle)

        figures = {
            "f3db_khz": f3db,
            "dc_gain_db": gain_db,
            "dc_gain_sign": sign,
            "thd_dbc": thd,
            "simulator_difference_uv": difference * 1e6,
            "idd_ua": float(np.median(icarus["idd_ua"][-10:])),
            "cal_code": float(icarus["trim"][-1]),
        }
        if options.transistor:
            drive, output = transistor_step(header, netlist, folder)
            transistor_f3db, transistor_gain_db, _ = step_figures(drive, output)
            figures["transistor_f3db_khz"] = transistor_f3db
            figures["transistor_dc_gain_db"] = transistor_gain_db
            figures["model_error_pct"] = 100.0 * (f3db / transistor_f3db - 1.0)
    except (ModelError, model_params.ParameterError, fit.FitError, tone.ToneError, waves.WaveError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    sampling.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
