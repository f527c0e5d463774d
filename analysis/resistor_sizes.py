import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from analysis.netlists import NetlistError, find, read

KIT = "sky130_fd_pr__"
GENERIC = "sky130_fd_pr__res_high_po"
FIXED_WIDTHS = {
    GENERIC + "_0p35": 0.35,
    GENERIC + "_0p69": 0.69,
    GENERIC + "_1p41": 1.41,
    GENERIC + "_2p85": 2.85,
    GENERIC + "_5p73": 5.73,
}
PARAMETERS = ("w", "l", "m", "mult")
TOLERANCE = 0.01
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WHOLE = re.compile(r"\+?\d+")


class Resistor(NamedTuple):
    name: str
    kit: str
    width: float
    length: float
    shorted: bool


class Pair(NamedTuple):
    drawn: Resistor
    extracted: Resistor
    difference: float
    dimension: str


class Comparison(NamedTuple):
    drawn: list
    extracted: list
    worst: Pair
    faults: list


def instance(path, number, line):
    """Name, nodes, subcircuit and parameters of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first < 3 or any("=" not in word for word in words[first:]):
        raise NetlistError(f"{path}:{number}: cannot read the instance '{line}'")
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in parameters:
            raise NetlistError(f"{path}:{number}: cannot read the instance '{line}'")
        parameters[key.lower()] = value
    return words[0], words[1:first - 1], words[first - 1], parameters


def size(path, number, name, key, text):
    if not NUMBER.fullmatch(text) or float(text) <= 0:
        raise NetlistError(f"{path}:{number}: {name} has {key}={text}, which is not a positive number")
    return float(text)


def count(path, number, name, key, text):
    if not WHOLE.fullmatch(text) or int(text) < 1:
        raise NetlistError(f"{path}:{number}: {name} has {key}={text}, which is not a whole number of devices")
    return int(text)


def resistor(path, number, name, kit, nodes, parameters):
    """Width, length and count of one res_high_po line."""
    if kit != GENERIC and kit not in FIXED_WIDTHS:
        raise NetlistError(f"{path}:{number}: {name} is a {kit}, which the kit does not hold")
    if len(nodes) != 3:
        raise NetlistError(f"{path}:{number}: {name} has {len(nodes)} terminals, and {kit} takes 3")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise NetlistError(f"{path}:{number}: {name} has the parameter {unknown[0]}, which is not read")
    if "l" not in parameters:
        raise NetlistError(f"{path}:{number}: {name} gives no l=")
    length = size(path, number, name, "l", parameters["l"])
    if "w" in parameters:
        width = size(path, number, name, "w", parameters["w"])
    elif kit == GENERIC:
        raise NetlistError(f"{path}:{number}: {name} gives no w=, which {kit} needs")
    else:
        width = FIXED_WIDTHS[kit]
    devices = count(path, number, name, "m", parameters.get("m", "1"))
    if "mult" in parameters and count(path, number, name, "mult", parameters["mult"]) != devices:
        raise NetlistError(f"{path}:{number}: {name} has mult={parameters['mult']} and m={devices}")
    return width, length, devices


def root(parent, net):
    while parent.get(net, net) != net:
        net = parent[net]
    return net


def expand(path, netlist, cell, nets, prefix, stack, parent, found):
    """Every res_high_po below one subcircuit, with the flat nets of its two ends."""
    def flat(net):
        net = net.lower()
        if net in ("0", "gnd"):
            return "0"
        if net in netlist.globals:
            return net
        return nets.get(net, prefix.lower() + net)

    for number, line in cell.lines:
        letter = line[0].lower()
        if letter == "r":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: cannot read the resistor '{line}'")
            ends = [root(parent, flat(word)) for word in words[1:3]]
            if ends[0] != ends[1]:
                parent[ends[0]] = ends[1]
            continue
        if letter != "x":
            continue

        name, nodes, model, parameters = instance(path, number, line)
        kit = model.lower()
        inner = netlist.subcircuits.get(kit)
        if inner is not None:
            if kit in stack:
                raise NetlistError(f"{path}:{number}: {name} places {model} inside itself")
            if "m" in parameters:
                raise NetlistError(f"{path}:{number}: {name} has m= on a subcircuit of the file, "
                                   "which ngspice can drop")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{path}:{number}: {name} has {len(nodes)} nodes, "
                                   f"and {inner.name} has {len(inner.ports)} ports")
            ports = {port.lower(): flat(node) for port, node in zip(inner.ports, nodes)}
            expand(path, netlist, inner, ports, f"{prefix}{name}/", stack + [kit], parent, found)
        elif kit.startswith(GENERIC):
            width, length, devices = resistor(path, number, name, kit, nodes, parameters)
            ends = (flat(nodes[0]), flat(nodes[1]))
            found.extend([(prefix + name, kit, width, length, ends)] * devices)
        elif not kit.startswith(KIT):
            raise NetlistError(f"{path}:{number}: {name} places {model}, "
                               "which is neither a subcircuit of the file nor a kit device")


def resistors(path, cell):
    """Every res_high_po of a cell, flattened, and whether both its ends lie on one net.

    Nets joined by R lines are one net, so the ends of a dummy that an rc extraction puts on
    separate pieces of vss still count as shorted.
    """
    path = Path(path)
    netlist = read(path)
    top = find(path, netlist.subcircuits, cell)
    parent = {}
    found = []
    expand(path, netlist, top, {}, "", [top.name.lower()], parent, found)
    return [Resistor(name, kit, width, length, root(parent, ends[0]) == root(parent, ends[1]))
            for name, kit, width, length, ends in found]


def difference(drawn, extracted):
    """The larger relative difference of width and length, extracted against drawn."""
    length = (extracted.length - drawn.length) / drawn.length
    width = (extracted.width - drawn.width) / drawn.width
    return max((length, "length"), (width, "width"), key=lambda item: abs(item[0]))


def matching(cost, bound):
    """Maximum matching of rows to columns through costs no greater than bound."""
    owner = {}

    # a free column is taken before any other row is moved, which keeps equal devices from
    # chaining one augmenting path through every row
    def augment(row, seen):
        for column, value in enumerate(cost[row]):
            if value <= bound and column not in owner:
                owner[column] = row
                return True
        for column, value in enumerate(cost[row]):
            if value <= bound and column not in seen:
                seen.add(column)
                if column not in owner or augment(owner[column], seen):
                    owner[column] = row
                    return True
        return False

    for row in range(len(cost)):
        augment(row, set())
    return {row: column for column, row in owner.items()}


def pairs(drawn, extracted):
    """Pairs whose largest difference is the least that any pairing of the two lists gives.

    The smaller list is paired whole, and whatever is left of the larger is returned apart.
    """
    drawn = sorted(drawn, key=lambda r: (r.width, r.length, r.name))
    extracted = sorted(extracted, key=lambda r: (r.width, r.length, r.name))
    cost = [[abs(difference(d, e)[0]) for e in extracted] for d in drawn]
    bounds = sorted({value for row in cost for value in row})
    wanted = min(len(drawn), len(extracted))
    best = matching(cost, bounds[-1]) if bounds else {}
    low, high = 0, len(bounds) - 1
    while low < high:
        middle = (low + high) // 2
        found = matching(cost, bounds[middle])
        if len(found) == wanted:
            best, high = found, middle
        else:
            low = middle + 1

    paired = [Pair(drawn[i], extracted[j], *difference(drawn[i], extracted[j]))
              for i, j in sorted(best.items())]
    left = [d for i, d in enumerate(drawn) if i not in best]
    left += [e for j, e in enumerate(extracted) if j not in best.values()]
    return paired, left


def outside(value):
    # exactly 1% passes, and the margin keeps the rounding of the quotient from failing it
    return abs(value) > TOLERANCE + 1e-12


def describe(resistor):
    return f"{resistor.name} (w={resistor.width:g} l={resistor.length:g})"


def compare(extracted_path, netlist_path, cell):
    """Pairs and faults of a cell's res_high_po devices, extracted against drawn, or None for a cell with none."""
    extracted = resistors(extracted_path, cell)
    drawn = resistors(netlist_path, cell)
    if not drawn and not extracted:
        return None

    groups = defaultdict(lambda: ([], []))
    for resistor in drawn:
        groups[resistor.kit, resistor.shorted][0].append(resistor)
    for resistor in extracted:
        groups[resistor.kit, resistor.shorted][1].append(resistor)

    faults = []
    every = []
    for (kit, shorted), (drawn_group, extracted_group) in sorted(groups.items()):
        kind = f"{kit} {'shorted' if shorted else 'connected'}"
        paired, left = pairs(drawn_group, extracted_group)
        if left:
            faults.append(f"{cell}: {len(extracted_group)} {kind} extracted and {len(drawn_group)} drawn, "
                          f"unpaired {' '.join(r.name for r in left)}")
        for pair in paired:
            if outside(pair.difference):
                faults.append(f"{cell}: {kind} {describe(pair.extracted)} extracted against "
                              f"{describe(pair.drawn)} drawn: {pair.difference * 100:+.3f} % in {pair.dimension}")
        every += paired
    worst = max(every, key=lambda pair: abs(pair.difference), default=None)
    return Comparison(drawn, extracted, worst, faults)


def summary(result):
    drawn_shorted = sum(r.shorted for r in result.drawn)
    extracted_shorted = sum(r.shorted for r in result.extracted)
    if result.worst is None:
        worst = "no pair"
    else:
        worst = (f"worst {result.worst.difference * 100:+.3f} % in {result.worst.dimension} "
                 f"({result.worst.extracted.name} against {result.worst.drawn.name})")
    if not result.faults:
        return f"{len(result.drawn)} devices match, {drawn_shorted} shorted, {worst}"
    return (f"{len(result.extracted)} devices extracted and {len(result.drawn)} drawn, "
            f"{extracted_shorted} and {drawn_shorted} shorted, {worst}, "
            f"{len(result.faults)} fault{'s' if len(result.faults) > 1 else ''}")


def resistor_cells(folder):
    """Cells of a folder of netlists whose subcircuit holds a res_high_po device."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NetlistError(f"{folder}: no such folder")
    return [path.stem for path in sorted(folder.glob("*.spice")) if resistors(path, path.stem)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.resistor_sizes")
    parser.add_argument("--list", metavar="FOLDER", help="print the cells of FOLDER that hold res_high_po devices")
    parser.add_argument("--extracted", help="folder of extracted netlists")
    parser.add_argument("--netlist", action="append", default=[], help="folder of netlists to compare")
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args(argv)

    if options.list:
        if options.extracted or options.netlist or options.cells:
            parser.error("--list takes no other argument")
        try:
            cells = resistor_cells(options.list)
        except NetlistError as error:
            print(f"resistor sizes: {error}")
            return 1
        for cell in cells:
            print(cell)
        return 0

    if not options.extracted or not options.netlist:
        parser.error("--extracted and at least one --netlist are needed")
    cells = options.cells
    if not cells:
        try:
            cells = resistor_cells(options.netlist[0])
        except NetlistError as error:
            print(f"resistor sizes: {error}")
            return 1
        if not cells:
            print(f"resistor sizes: no cell of {options.netlist[0]} holds a res_high_po device")
            return 1

    failed = False
    for cell in cells:
        for folder in options.netlist:
            label = f"resistor sizes: {cell} against {folder}"
            try:
                result = compare(Path(options.extracted) / f"{cell}.spice", Path(folder) / f"{cell}.spice", cell)
            except NetlistError as error:
                print(f"{label}: cannot compare")
                print(f"resistor sizes: {error}")
                failed = True
                continue
            # a cell named for this check that holds no resistor is not passed unseen
            if result is None:
                print(f"{label}: no res_high_po device on either side")
                failed = True
                continue
            print(f"{label}: {summary(result)}")
            for fault in result.faults:
                print(f"resistor sizes: {fault}")
            failed = failed or bool(result.faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
