import argparse
import re
import sys
import tempfile
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from analysis import conditions, decks, record
from analysis.netlists import NetlistError, find, logical_lines, read
from analysis.resistor_sizes import KIT, count, instance, size

CELL = "transconductor"
IDEAL = {"r": "resistor", "c": "capacitor", "l": "inductor", "v": "voltage source", "i": "current source",
         "e": "voltage-controlled voltage source", "g": "voltage-controlled current source",
         "f": "current-controlled current source", "h": "current-controlled voltage source",
         "b": "behavioural source"}
TERMINALS = {decks.NFET: ("d", "g", "s", "b"), decks.RESISTOR: ("end", "end", "b")}


class Device(NamedTuple):
    model: str
    w: float
    l: float
    nf: int
    terminals: tuple

    def __str__(self):
        nf = f" nf={self.nf}" if self.nf is not None else ""
        nets = " ".join(f"{role}={net}" for role, net in self.terminals)
        return f"{self.model} w={self.w:g} l={self.l:g}{nf} {nets}"


def _squeeze(line):
    # quoted expressions such as ad='int((nf+1)/2) * W/nf * 0.29' hold spaces, which the instance reader splits on
    return re.sub(r"'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), line)


def device(path, number, line):
    """The model, size and connections of one element line of the block."""
    letter = line[0].lower()
    if letter in IDEAL:
        raise NetlistError(f"{path}:{number}: {line.split()[0]} is an ideal {IDEAL[letter]}, not a kit device")
    if letter != "x":
        raise NetlistError(f"{path}:{number}: {line.split()[0]} is not a call of a kit subcircuit")
    if line.count("'") % 2:
        raise NetlistError(f"{path}:{number}: an unclosed quote in '{line}'")
    name, nodes, model, parameters = instance(path, number, _squeeze(line))
    model = model.lower()
    if not model.startswith(KIT):
        raise NetlistError(f"{path}:{number}: {name} is a {model}, which is outside the kit")
    for key in ("m", "mult", "nf"):
        if key in parameters and count(path, number, name, key, parameters[key]) != 1:
            raise NetlistError(f"{path}:{number}: {name} has {key}={parameters[key]}; every finger is its own "
                               f"instance, so {key} must be 1")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{path}:{number}: {name} has no {key}")
    roles = TERMINALS.get(model, tuple(f"n{k + 1}" for k in range(len(nodes))))
    if len(nodes) != len(roles):
        raise NetlistError(f"{path}:{number}: {name} has {len(nodes)} terminals, and {model} takes {len(roles)}")
    nets = [node.lower() for node in nodes]
    terminals = list(zip(roles, nets))
    if model == decks.RESISTOR:
        # a resistor's two ends are interchangeable
        terminals = sorted(terminals[:2]) + terminals[2:]
    nf = count(path, number, name, "nf", parameters.get("nf", "1")) if model != decks.RESISTOR else None
    return Device(model, round(size(path, number, name, "w", parameters["w"]), 6),
                  round(size(path, number, name, "l", parameters["l"]), 6), nf, tuple(terminals))


def devices(path):
    """Every device of the block's subcircuit in a netlist, after its ports are checked."""
    path = Path(path)
    inside = False
    for number, line in logical_lines(path):
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif keyword[0] in IDEAL:
            device(path, number, line)
        elif not inside and not keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {line.split()[0]} stands outside every subcircuit")
    subcircuit = find(path, read(path).subcircuits, CELL)
    ports = [port.lower() for port in subcircuit.ports]
    if ports != decks.PORTS.split():
        raise NetlistError(f"{path}:{subcircuit.number}: the ports of {CELL} are {' '.join(ports)}, "
                           f"not {decks.PORTS}")
    found = [device(path, number, line) for number, line in subcircuit.lines]
    if not found:
        raise NetlistError(f"{path}: {CELL} holds no device")
    return Counter(found)


def reference(design):
    """The devices that the sizing record gives."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "record.spice")
        path.write_text(decks.subcircuit(design))
        return devices(path)


def compare_devices(netlist, design):
    drawn, recorded = devices(netlist), reference(design)
    differences = []
    for key in sorted(set(drawn) | set(recorded), key=str):
        if drawn[key] != recorded[key]:
            differences.append(f"{netlist} holds {drawn[key]} and the record gives {recorded[key]} of {key}")
    return differences


def compare_conditions(path, design):
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no bench conditions"]
    written = path.read_text().splitlines()
    expected = conditions.text(design).splitlines()
    differences = []
    for number in range(max(len(written), len(expected))):
        have = written[number] if number < len(written) else "no line"
        want = expected[number] if number < len(expected) else "no line"
        if have != want:
            differences.append(f"{path}:{number + 1}: '{have}' where the record gives '{want}'")
    return differences


def compare(netlist, sizing, bench_conditions):
    """Every difference between the schematic's netlist, the sizing record and the bench conditions."""
    try:
        design, _ = record.read(sizing)
    except record.RecordError as error:
        return [str(error)]
    try:
        differences = compare_devices(netlist, design)
    except NetlistError as error:
        differences = [str(error)]
    return differences + compare_conditions(bench_conditions, design)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.schematic")
    parser.add_argument("--netlist", default="build/xschem/transconductor.spice")
    parser.add_argument("--record", default="design/sizing.toml")
    parser.add_argument("--conditions", default="benches/conditions.spice")
    arguments = parser.parse_args(argv)
    differences = compare(arguments.netlist, arguments.record, arguments.conditions)
    for difference in differences:
        print(f"schematic: {difference}")
    print(f"schematic: {'differs' if differences else 'equal'}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
