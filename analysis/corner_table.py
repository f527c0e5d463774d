import argparse
import csv
import math
import re
import sys
from pathlib import Path

from analysis.decks import CORNERS
from analysis.report import table

# per-corner rows of the specification, with their column heading and places
COLUMNS = (
    ("supply_current", "Supply (mA)", 3),
    ("gain", "Gain (dB)", 2),
    ("bandwidth", "Bandwidth (MHz)", 0),
    ("imd3", "IMD3 (dBc)", 1),
    ("improvement", "Improvement (dB)", 1),
    ("prediction", "Prediction error (dB)", 2),
    ("slope_a1", "Slope fit A1 (dB)", 2),
    ("slope_a2", "Slope fit A2 (dB)", 2),
    ("slope_composite", "Slope fit composite (dB)", 2),
)
DC_FIGURES = (
    ("out_cm_v", "Output common mode (V)", 3),
    ("tail1_v", "tail1 (V)", 3),
    ("tail2_v", "tail2 (V)", 3),
    ("tail1_ratio", "Tail 1 against N times ibias1", 3),
    ("tail2_ratio", "Tail 2 against N times ibias2", 3),
)
# rows whose figure another column already shows
SAME_FIGURE = {"improvement_typical": "improvement"}
HEADER = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def read(path, netlist):
    """Per-corner values {row: {corner: value}} and sampled values {row: (where, [values])} of one netlist."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file")
    corners = {corner.name for corner in CORNERS}
    per_corner, sampled = {}, {}
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != list(HEADER):
        raise TableError(f"{path}:1: the header is not {','.join(HEADER)}")
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, _, source = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {text!r} is not finite")
        if source != netlist:
            continue
        if "samples" in where:
            entry = sampled.setdefault(row, (where, []))
            if entry[0] != where:
                raise TableError(f"{path}:{number}: {row} is sampled as {where!r} and as {entry[0]!r}")
            entry[1].append(value)
            continue
        if where not in corners:
            raise TableError(f"{path}:{number}: {where!r} is not a corner of the specification")
        values = per_corner.setdefault(row, {})
        if where in values:
            raise TableError(f"{path}:{number}: {row} at {where} is given twice")
        values[where] = value
    return per_corner, sampled


def bench_figures(folder, names, corners=CORNERS):
    """{name: {corner: value}} of figures that a bench printed at each corner, from its run logs."""
    folder = Path(folder)
    found = {name: {} for name in names}
    for corner in corners:
        log = folder / corner.name / "run.log"
        if not log.is_file():
            raise TableError(f"{log}: no run log")
        for number, line in enumerate(log.read_text().splitlines(), 1):
            match = FIGURE.match(line.strip())
            if not match or match[1] not in found:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise TableError(f"{log}:{number}: {match[2]!r} is not a number") from None
            if corner.name in found[match[1]]:
                raise TableError(f"{log}:{number}: {match[1]} is printed twice")
            found[match[1]][corner.name] = value
        for name in names:
            if corner.name not in found[name]:
                raise TableError(f"{log}: no line '{name} = number'")
    return found


def shown_columns(per_corner):
    known = {row for row, _, _ in COLUMNS} | set(SAME_FIGURE)
    unknown = sorted(set(per_corner) - known)
    if unknown:
        raise TableError(f"no column for the row {unknown[0]}")
    shown = [(row, heading, places) for row, heading, places in COLUMNS if row in per_corner]
    if not shown:
        raise TableError("no per-corner row of the specification has a value")
    return shown


def rows_table(per_corner, shown, corners, more=0):
    body = []
    for corner in corners:
        cells = [corner.name]
        for row, _, places in shown:
            value = per_corner.get(row, {}).get(corner.name)
            cells.append("" if value is None else f"{value:.{places + more}f}")
        body.append(cells)
    return table(["Corner"] + [heading for _, heading, _ in shown], body)


def difference(first, second):
    """{row: {corner: first less second}} wherever both have a value."""
    result = {}
    for row, values in first.items():
        other = second.get(row, {})
        common = {corner: value - other[corner] for corner, value in values.items() if corner in other}
        if common:
            result[row] = common
    return result


def render_beside(first, second, runs, corners=CORNERS, extras=None):
    """Two runs' per-corner rows, each in its own table, and a table of the first less the second."""
    (per_corner, sampled), (other, other_sampled) = first, second
    shown = [column for column in shown_columns({**per_corner, **other})
             if column[0] in per_corner and column[0] in other]
    if not shown:
        raise TableError(f"{runs[0]} and {runs[1]} share no per-corner row")
    names = [corner.name for corner in corners]
    if not any(corner in values for values in per_corner.values() for corner in names):
        raise TableError(f"{runs[0]} has no value at the corners tabled")
    if not any(corner in values for values in other.values() for corner in names):
        raise TableError(f"{runs[1]} has no value at the corners tabled")
    lines = [f".. generated by python -m analysis.corner_table from the values of {runs[0]} and of {runs[1]}", ""]
    for title, values, more in ((runs[0], per_corner, 0), (runs[1], other, 0),
                                (f"{runs[0]} less {runs[1]}", difference(per_corner, other), 1)):
        lines += [f"{title[0].upper()}{title[1:]}:", "", rows_table(values, shown, corners, more)]
    if extras:
        first_extra, second_extra = extras
        for title, figures in ((runs[0], first_extra), (runs[1], second_extra),
                               (f"{runs[0]} less {runs[1]}", difference(first_extra, second_extra))):
            rows = [[corner.name] + [f"{figures[name][corner.name]:.{places}f}" for name, _, places in DC_FIGURES]
                    for corner in corners]
            lines += [f"{title[0].upper()}{title[1:]}, from the dc bench:", "",
                      table(["Corner"] + [heading for _, heading, _ in DC_FIGURES], rows)]
    rows = []
    for row in sorted(set(sampled) | set(other_sampled)):
        cells = [row]
        for values in (sampled, other_sampled):
            where, numbers = values.get(row, ("", []))
            cells.append(f"{', '.join(f'{value:.3g}' for value in numbers)} ({where})" if numbers else "not measured")
        rows.append(cells)
    if rows:
        lines += ["Rows over samples:", "", table(["Row", runs[0], runs[1]], rows)]
    return "\n".join(lines)


def render_classes(schematic, drawn, classes, runs, corners):
    """Each class of parasitics' shift of every row from the drawn devices alone, and theirs from the schematic."""
    every = [schematic, drawn] + [values for _, values in classes]
    shown = [column for column in shown_columns(drawn) if all(column[0] in values for values in every)]
    if not shown:
        raise TableError("the runs share no per-corner row")
    body = []
    for name, base, values in [("drawn devices, less the schematic", schematic, drawn)] + \
            [(f"{name}, less the drawn devices", drawn, values) for name, values in classes]:
        shift = difference(values, base)
        for corner in corners:
            missing = [row for row, _, _ in shown
                       if corner.name in base.get(row, {}) and corner.name not in shift.get(row, {})]
            if missing:
                raise TableError(f"{name}: no {missing[0]} at {corner.name}")
            body.append([name, corner.name] + [f"{shift[row][corner.name]:.{places + 1}f}"
                                               if corner.name in shift.get(row, {}) else ""
                                               for row, _, places in shown])
    lines = [f".. generated by python -m analysis.corner_table from the values of {runs}", "",
             table(["Netlist", "Corner"] + [heading for _, heading, _ in shown], body)]
    return "\n".join(lines)


def render(per_corner, sampled, run, extra=()):
    shown = shown_columns(per_corner)
    lines = [f".. generated by python -m analysis.corner_table from the values of {run}", ""]
    lines.append(rows_table(per_corner, shown, CORNERS))
    if extra:
        rows = [[corner.name] + [f"{values[corner.name]:.{places}f}" for _, values, places in extra]
                for corner in CORNERS]
        lines += ["", table(["Corner"] + [heading for heading, _, _ in extra], rows)]
    if sampled:
        lines += ["", table(["Row", "Samples", "Values"],
                            [[row, where, ", ".join(f"{value:.3g}" for value in values)]
                             for row, (where, values) in sorted(sampled.items())])]
    missing = [row for row, _, _ in COLUMNS if row not in per_corner]
    if missing:
        lines += ["", "Not measured in this run: " + ", ".join(f"``{row}``" for row in missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.corner_table")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--netlist", default="schematic", help="the netlist whose values are tabled")
    parser.add_argument("--run", required=True, help="the run named in the table's first line")
    parser.add_argument("--dc", help="the run folders of the dc bench, whose output and tail figures are tabled too")
    parser.add_argument("--beside", help="spec/values.csv of a second run, tabled beside the first with the difference")
    parser.add_argument("--beside-netlist", default="schematic")
    parser.add_argument("--beside-run", help="the second run's name")
    parser.add_argument("--beside-dc", help="the second run's dc bench folders")
    parser.add_argument("--corners", help="the corners tabled, with commas between them; all by default")
    parser.add_argument("--drawn", help="spec/values.csv of the drawn devices alone; VALUES is then the schematic's")
    parser.add_argument("--class", dest="classes", action="append", default=[],
                        help="NAME=VALUES of the drawn devices with one class of parasitics, in the order tabled")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        corners = CORNERS
        if arguments.corners:
            by_name = {corner.name: corner for corner in CORNERS}
            names = arguments.corners.split(",")
            unknown = [name for name in names if name not in by_name]
            if unknown:
                raise TableError(f"{unknown[0]!r} is not a corner of the specification")
            corners = [by_name[name] for name in names]
        names = [name for name, _, _ in DC_FIGURES]
        if arguments.drawn:
            classes = []
            for entry in arguments.classes:
                name, _, path = entry.partition("=")
                if not name or not path:
                    raise TableError(f"--class {entry!r} is not NAME=VALUES")
                classes.append((name, read(path, "schematic")[0]))
            if not classes:
                raise TableError("--drawn needs at least one --class")
            text = render_classes(read(arguments.values, arguments.netlist)[0], read(arguments.drawn, "schematic")[0],
                                  classes, arguments.run, corners)
        elif arguments.beside:
            if not arguments.beside_run:
                raise TableError("--beside needs --beside-run")
            if bool(arguments.dc) != bool(arguments.beside_dc):
                raise TableError("--dc and --beside-dc go together")
            extras = None
            if arguments.dc:
                extras = (bench_figures(arguments.dc, names, corners),
                          bench_figures(arguments.beside_dc, names, corners))
            text = render_beside(read(arguments.values, arguments.netlist),
                                 read(arguments.beside, arguments.beside_netlist),
                                 (arguments.run, arguments.beside_run), corners, extras)
        else:
            extra = ()
            if arguments.dc:
                figures = bench_figures(arguments.dc, names)
                extra = [(heading, figures[name], places) for name, heading, places in DC_FIGURES]
            text = render(*read(arguments.values, arguments.netlist), arguments.run, extra)
    except TableError as error:
        print(f"corner table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
