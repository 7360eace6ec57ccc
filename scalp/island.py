"""ngspice scripts that total the charge on a set of a cell's nets, and the static device currents
into them, from the netlist that a run simulates (schematic or extracted).

The island's charge is the sum of C (v_island - v_other) over every capacitor with one plate on
the island. The device currents are the kit transistors' static terminal currents (conduction,
junction and tunnelling), which PSP reports as ide, ige, ise and ibe: into the device for the
nmos and out of it for the pmos. Where no switch of the island changes state, the change of the
charge over a window, less the integral of those currents, is the charge that the solver lost.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOS = {"sg13_lv_nmos": -1.0, "sg13_lv_pmos": 1.0}
MIM = "cap_cmim"
TERMINALS = ("d", "g", "s", "b")
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))


class IslandError(ValueError):
    pass


@dataclass
class Subckt:
    ports: list
    lines: list


@dataclass
class Capacitor:
    path: str
    plus: str
    minus: str
    value: float = None       # None for a kit MIM, whose capacitance the simulator gives


@dataclass
class Transistor:
    path: str
    model: str
    nodes: tuple


def number(text):
    """A SPICE value such as 2.44e-15, 3f or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise IslandError(f"unreadable value {text!r}")
    value, unit = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    if unit:
        raise IslandError(f"unknown unit in {text!r}")
    return value


def logical_lines(text):
    """Lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise IslandError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text):
    """The subcircuits of a netlist, and its top-level lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise IslandError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            subckts[current] = Subckt(ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise IslandError(".ends with no .subckt")
            current = None
        elif current is not None:
            subckts[current].lines.append(words)
        else:
            top.append(words)
    if current is not None:
        raise IslandError(f".subckt {current} has no .ends")
    return subckts, top


def instance_line(words):
    """Nodes and model of an x line: the model is the last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise IslandError(f"{words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def flatten(subckts, model, path, nodes):
    """Capacitors and transistors of one instance, with nets named as ngspice names them."""
    if model not in subckts:
        raise IslandError(f"no .subckt {model}")
    cell = subckts[model]
    if len(nodes) != len(cell.ports):
        raise IslandError(f"{path}: {len(nodes)} nodes for the {len(cell.ports)} ports of {model}")
    ports = dict(zip(cell.ports, nodes))

    def net(name):
        if name in ports:
            return ports[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    parts = []
    for words in cell.lines:
        name = words[0]
        kind = name[0]
        if kind == "c":
            if len(words) < 4:
                raise IslandError(f"{path}.{name}: capacitor with no value")
            parts.append(Capacitor(f"{path}.{name}", net(words[1]), net(words[2]), number(words[3])))
        elif kind == "x":
            inner, sub = instance_line(words)
            inner = [net(node) for node in inner]
            if sub == MIM:
                parts.append(Capacitor(f"{path}.{name}", inner[0], inner[1]))
            elif sub in MOS:
                parts.append(Transistor(f"{path}.{name}", sub, tuple(inner)))
            else:
                parts.extend(flatten(subckts, sub, f"{path}.{name}", inner))
        elif kind in "rlvieghbfkd":
            nodes_of = [net(node) for node in words[1:3]]
            parts.append(("other", f"{path}.{name}", nodes_of))
        elif kind == ".":
            continue
        else:
            raise IslandError(f"{path}.{name}: element of unknown kind")
    return parts


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def shunt(deck_lines):
    """The rshunt of the deck's options, or None."""
    value = None
    for words in deck_lines:
        if words[0] not in (".option", ".options"):
            continue
        for word in words[1:]:
            if word.startswith("rshunt="):
                value = number(word.split("=", 1)[1])
    return value


def scripts(parts, islands, rshunt=None):
    """The save list, and the script that writes each island's charge and device current.

    With rshunt, the current that the simulator's shunt resistors draw from the island's nodes
    and from the inner plate node of each kit MIM on it is counted with the device currents.
    """
    saves = set()
    lines = []
    for index, island in enumerate(islands):
        charge, current = f"qisland{index}", f"iisland{index}"
        lines += [f"let {charge} = 0 * time", f"let {current} = 0 * time"]
        touched = 0
        if rshunt is not None:
            shunted = sorted(island) + sorted(part.plus for part in parts if isinstance(part, Capacitor)
                                              and part.value is None and part.plus in island)
            for node in shunted:
                lines.append(f"let {current} = {current} - {voltage(node)} / {rshunt:.6g}")
                saves.add(voltage(node))
        for part in parts:
            if isinstance(part, tuple):
                _, path, nodes = part
                if any(node in island for node in nodes):
                    raise IslandError(f"{path} touches the island and is neither a capacitor nor a kit transistor")
                continue
            if isinstance(part, Capacitor):
                inside = (part.plus in island, part.minus in island)
                if inside[0] == inside[1]:
                    continue
                own, other = (part.plus, part.minus) if inside[0] else (part.minus, part.plus)
                size = f"{part.value:.6g}" if part.value is not None else f"@c.{part.path}.c1[capacitance]"
                difference = voltage(own) if other == "0" else f"({voltage(own)} - {voltage(other)})"
                lines.append(f"let {charge} = {charge} + {size} * {difference}")
                saves.update(voltage(node) for node in (own, other) if node != "0")
                touched += 1
            else:
                sign = MOS[part.model]
                device = f"@n.{part.path}.n{part.model}"
                inside = [terminal for terminal, node in zip(TERMINALS, part.nodes) if node in island]
                if not inside or len(inside) == len(TERMINALS):
                    continue
                for terminal in inside:
                    vector = f"{device}[i{terminal}e]"
                    saves.add(vector)
                    lines.append(f"let {current} = {current} {'+' if sign > 0 else '-'} {vector}")
                touched += 1
        if touched == 0:
            raise IslandError(f"nothing in the netlist touches {' '.join(sorted(island))}")
    columns = " ".join(f"qisland{index} iisland{index}" for index in range(len(islands)))
    save = "*ng_script\n.control\nset island_saves = ( " + " ".join(sorted(saves)) + " )\n.endc\n"
    charge = "*ng_script\n.control\n" + "\n".join(lines) + f"\nwrdata $island_file {columns}\n.endc\n"
    return save, charge


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=Path, required=True, help="the deck that instantiates the cell")
    parser.add_argument("--cells", type=Path, required=True, help="the netlist that holds the cell")
    parser.add_argument("--instance", required=True, help="the cell's instance in the deck")
    parser.add_argument("--island", action="append", required=True,
                        help="nets of the cell joined by colons, one island each time")
    parser.add_argument("--out", type=Path, default=Path("."))
    args = parser.parse_args(argv)

    for path in (args.deck, args.cells):
        if not path.is_file():
            raise IslandError(f"{path}: no such file")
    subckts, _ = read_netlist(args.cells.read_text())
    _, top = read_netlist(args.deck.read_text())
    lines = [words for words in top if words[0] == args.instance.lower()]
    if len(lines) != 1:
        raise IslandError(f"{len(lines)} instances named {args.instance} in {args.deck}")
    nodes, model = instance_line(lines[0])
    path = args.instance.lower()
    parts = flatten(subckts, model, path, nodes)
    outer = dict(zip(subckts[model].ports, nodes)) if model in subckts else {}
    islands = [{outer.get(net, f"{path}.{net}") for net in text.lower().split(":")} for text in args.island]
    save, charge = scripts(parts, islands, shunt(top))
    (args.out / "island_saves.ng").write_text(save)
    (args.out / "island_charge.ng").write_text(charge)


if __name__ == "__main__":
    try:
        main()
    except IslandError as error:
        print(f"island: {error}", file=sys.stderr)
        sys.exit(1)
