import argparse
import sys
from pathlib import Path
from typing import NamedTuple

DEVICE_LETTERS = "xmqdjbz"
PARASITIC_LETTERS = "rc"


class NetlistError(Exception):
    pass


class Subcircuit(NamedTuple):
    name: str
    ports: list
    lines: list
    number: int


class Netlist(NamedTuple):
    subcircuits: dict
    globals: set


def logical_lines(path):
    """Line number and text of every line that is not blank or a comment, continuation lines joined."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: cannot read: not UTF-8 text") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append([number, line])
    return lines


def read(path):
    """Every .subckt of a file by its lower-case name, with the number and text of each element line,
    and the nets that .global lines name."""
    path = Path(path)
    subcircuits = {}
    nets = set()
    current = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{current.number}: {current.name} has no .ends")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: a .subckt without a name")
            if words[1].lower() in subcircuits:
                raise NetlistError(f"{path}:{number}: {words[1]} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports, [], number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is None:
            if keyword == ".global":
                nets.update(word.lower() for word in words[1:])
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {words[0]} inside {current.name}")
        elif keyword[0] in DEVICE_LETTERS + PARASITIC_LETTERS:
            current.lines.append((number, line))
        else:
            raise NetlistError(f"{path}:{number}: cannot read the line '{line}' of {current.name}")
    if current is not None:
        raise NetlistError(f"{path}:{current.number}: {current.name} has no .ends")
    return Netlist(subcircuits, nets)


def find(path, subcircuits, cell):
    found = subcircuits.get(cell.lower())
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return found


def subcircuit(path, cell):
    """Ports and device lines of one .subckt, continuation lines joined."""
    found = find(path, read(path).subcircuits, cell)
    devices = [line for _, line in found.lines if line[0].lower() in DEVICE_LETTERS]
    return found.ports, devices


def compare_ring(extracted, schematic, cell):
    """Faults of a ring cell's extraction against its schematic: ports and no device."""
    extracted_ports, extracted_devices = subcircuit(extracted, cell)
    schematic_ports, schematic_devices = subcircuit(schematic, cell)
    faults = []
    if not schematic_ports:
        faults.append(f"{cell}: the schematic has no port")
    if sorted(extracted_ports) != sorted(schematic_ports):
        faults.append(f"{cell}: ports {' '.join(extracted_ports)} extracted, "
                      f"{' '.join(schematic_ports)} drawn")
    for line in schematic_devices:
        faults.append(f"{cell}: the schematic of a ring holds a device: {line}")
    for line in extracted_devices:
        faults.append(f"{cell}: the layout of a ring holds a device: {line}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.netlists")
    parser.add_argument("--extracted", required=True, help="folder of extracted netlists")
    parser.add_argument("--schematic", required=True, help="folder of compiler netlists")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)

    failed = False
    for cell in options.cells:
        try:
            faults = compare_ring(Path(options.extracted) / f"{cell}.spice",
                                  Path(options.schematic) / f"{cell}.spice", cell)
        except NetlistError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"ring netlist: {fault}")
        print(f"ring netlist: {cell}: {'fail' if faults else 'match'}")
        failed = failed or bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
