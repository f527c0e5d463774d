import argparse
import sys
from pathlib import Path

DEVICE_LETTERS = "xmqdjbz"
PARASITIC_LETTERS = "rc"


class NetlistError(Exception):
    pass


def subcircuit(path, cell):
    """Ports and device lines of one .subckt, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports = None
    devices = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
                ports = words[2:]
            continue
        if keyword == ".ends":
            return ports, devices
        if keyword.startswith("."):
            raise NetlistError(f"{path}: {words[0]} inside {cell}")
        letter = keyword[0]
        if letter in DEVICE_LETTERS:
            devices.append(line)
        elif letter not in PARASITIC_LETTERS:
            raise NetlistError(f"{path}: cannot read the line '{line}' of {cell}")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    raise NetlistError(f"{path}: {cell} has no .ends")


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
