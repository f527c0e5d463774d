import argparse
import math
import re
import sys
from pathlib import Path

from analysis import netlists

HALVES = ({"inp", "outp"}, {"inn", "outn"})
OUTPUTS = {"outp", "outn"}
INPUTS = {"inp", "inn"}
TAILS = {"tail1", "tail2"}
CLASSES = {
    "output_c": "capacitance between an output and a net of neither half",
    "coupling_c": "capacitance between a net of one half and a net of the other",
    "other_c": "every other capacitance",
    "tail_r": "resistance of the tail1 and tail2 wires",
    "vss_r": "resistance of the vss wires",
    "input_r": "resistance of the inp and inn wires",
    "output_r": "resistance of the outp and outn wires",
    "vdd_r": "resistance of the vdd wires",
    "other_r": "every other resistance",
}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ParasiticsError(Exception):
    pass


def net(node):
    """The net of one piece of an extracted net; 'rc' names the pieces NET__*."""
    return node.split("__", 1)[0]


def half(name):
    return next((i for i, nets in enumerate(HALVES) if name in nets), None)


def kind(element, first, second):
    """The class of one resistor or capacitor, from the nets at its two ends."""
    a, b = net(first), net(second)
    if element == "R":
        if a != b:
            raise ParasiticsError(f"a resistor joins {a} and {b}")
        if a in TAILS:
            return "tail_r"
        if a in INPUTS:
            return "input_r"
        if a in OUTPUTS:
            return "output_r"
        return {"vss": "vss_r", "vdd": "vdd_r"}.get(a, "other_r")
    if {half(a), half(b)} == {0, 1}:
        return "coupling_c"
    if a in OUTPUTS or b in OUTPUTS:
        return "output_c"
    return "other_c"


def value(path, number, text):
    if not NUMBER.match(text):
        raise ParasiticsError(f"{path}:{number}: {text!r} is not a number")
    result = float(text)
    if not math.isfinite(result) or result < 0:
        raise ParasiticsError(f"{path}:{number}: {text!r} is not a finite value of at least zero")
    return result


def read(path, cell="transconductor"):
    """The subcircuit line, its devices and its parasitics of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no netlist")
    try:
        top = netlists.find(path, netlists.read(path).subcircuits, cell)
    except netlists.NetlistError as error:
        raise ParasiticsError(str(error)) from None
    devices, parasitics = [], []
    for number, line in top.lines:
        words = line.split()
        first = words[0][0].upper()
        if first in "RC" and len(words) == 4:
            parasitics.append((first, words[1], words[2], value(path, number, words[3]), number))
        elif first == "X":
            model = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None or model < 3:
                raise ParasiticsError(f"{path}:{number}: cannot read the device '{line}'")
            devices.append(words)
        else:
            raise ParasiticsError(f"{path}:{number}: cannot read '{line}'")
    if not devices:
        raise ParasiticsError(f"{path}: no device in {cell}")
    return [".subckt", top.name] + top.ports, devices, parasitics


def reduce(header, devices, parasitics, keep):
    """The netlist with the kept classes of parasitics, every other resistor shorted and capacitor left out."""
    unknown = sorted(set(keep) - set(CLASSES))
    if unknown:
        raise ParasiticsError(f"no class {unknown[0]}")
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        a, b = root(first), root(second)
        if a == b:
            return
        if "__" not in a and "__" not in b:
            raise ParasiticsError(f"shorting a resistor joins the nets {a} and {b}")
        if "__" in a:
            a, b = b, a
        parent[b] = a

    kept = []
    for element, first, second, amount, number in parasitics:
        try:
            name = kind(element, first, second)
        except ParasiticsError as error:
            raise ParasiticsError(f"line {number}: {error}") from None
        if name in keep:
            kept.append((element, first, second, amount))
        elif element == "R":
            join(first, second)
    lines = [" ".join(header)]
    for words in devices:
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        lines.append(" ".join([words[0]] + [root(node) for node in words[1:model]] + words[model:]))
    counts = {"R": 0, "C": 0}
    for element, first, second, amount in kept:
        a, b = root(first), root(second)
        if a == b:
            continue
        counts[element] += 1
        lines.append(f"{element}p{sum(counts.values())} {a} {b} {amount:g}")
    lines.append(f".ends {header[1]}")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.parasitics")
    parser.add_argument("netlist", help="an extracted netlist with wire resistance and capacitance")
    parser.add_argument("--keep", default="", help="classes kept, with commas between them: " + ", ".join(CLASSES))
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    keep = [name for name in arguments.keep.split(",") if name]
    try:
        text, counts = reduce(*read(arguments.netlist), keep)
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(f"* {arguments.netlist} with {', '.join(keep) or 'no parasitics'} kept, "
                                    f"written by python -m analysis.parasitics\n" + text)
    print(f"{arguments.out}: {counts['R']} resistors, {counts['C']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
