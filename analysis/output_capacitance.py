import argparse
import ast
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

import numpy as np

from analysis.decks import CORNER, RunError, models, run
from analysis.netlists import NetlistError, find, read
from analysis.resistor_sizes import instance

ROOT = Path(__file__).resolve().parent.parent
CELL = "transconductor"
OUTPUTS = ("outp", "outn")
SUPPLY = "vdd"
SUBSTRATE = "vss"
NETLIST = "build/signoff/transconductor/netlists/transconductor.spice"
TILE = "tiles/transconductor.tile"
LEF = "build/lef"
WORK = "build/output_capacitance"
METALS = ("met1", "met2", "met3")
TECH_TYPES = {"allm1": "met1", "allm2": "met2", "allm3": "met3"}
BUDGET_FF = 60.0
AGREEMENT = 0.30
NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)", re.I)
PAIRS = {("inp", "tail1"): "M1", ("inn", "tail1"): "M2", ("inp", "tail2"): "M3", ("inn", "tail2"): "M4"}
JUNCTION = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
            "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom")


class CapacitanceError(Exception):
    pass


def capacitance(path, number, text):
    """Farads of a capacitor's value, a number with an optional SPICE scale letter."""
    match = VALUE.fullmatch(text)
    if not match:
        raise CapacitanceError(f"{path}:{number}: the value {text} is not a number")
    farads = float(match.group(1)) * SCALES.get(match.group(2).lower(), 1.0)
    if not math.isfinite(farads):
        raise CapacitanceError(f"{path}:{number}: the value {text} is not finite")
    if farads < 0:
        raise CapacitanceError(f"{path}:{number}: the value {text} is negative")
    return farads


def wiring(path, cell=CELL):
    """The wiring capacitance in fF from each output to every other net, from the C lines of an extraction."""
    path = Path(path)
    top = find(path, read(path).subcircuits, cell)
    found = {net: defaultdict(float) for net in OUTPUTS}
    for number, line in top.lines:
        letter = line[0].lower()
        # the pieces of a net that an rc extraction names apart would each miss the output's name
        if letter == "r":
            raise CapacitanceError(f"{path}:{number}: a wire resistor, and only an extraction with "
                                   "capacitance alone (parasitics = \"c\") can be read")
        if letter != "c":
            continue
        words = line.split()
        if len(words) != 4:
            raise CapacitanceError(f"{path}:{number}: cannot read the capacitor '{line}'")
        ends = [word.lower() for word in words[1:3]]
        if ends[0] == ends[1]:
            raise CapacitanceError(f"{path}:{number}: {words[0]} has both ends on {ends[0]}")
        femtofarads = capacitance(path, number, words[3]) * 1e15
        for end, other in (ends, ends[::-1]):
            if end in found:
                found[end][other] += femtofarads
    for net in OUTPUTS:
        if not found[net]:
            raise CapacitanceError(f"{path}:{top.number}: {net} has no capacitor in {cell}")
    return {net: dict(found[net]) for net in OUTPUTS}


def text_of(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None


def kit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CapacitanceError("PDK_ROOT is not set")
    return Path(root, "sky130A/libs.tech", folder)


class Shape(NamedTuple):
    net: str
    layer: str
    rect: tuple
    origin: str


def nm(path, number, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CapacitanceError(f"{path}:{number}: {text} is not a coordinate")
    return int(round(value * 1000))


def read_tile(path):
    """The parts, as name, x and y in nm, and the metal tracks of a block's description."""
    path = Path(path)
    text = text_of(path)
    parts = []
    tracks = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = re.sub(r"(^|\s)#.*", "", raw).split()
        if not words or words[0] in ("kit", "cell", "ports"):
            continue
        if words[0] == "part" and len(words) == 5 and words[2] == "at":
            parts.append((words[1], nm(path, number, words[3]), nm(path, number, words[4])))
        elif words[0] == "track" and len(words) in (7, 8) and words[7:] in ([], ["pin"]):
            if words[2] not in METALS:
                raise CapacitanceError(f"{path}:{number}: a track on {words[2]}, which is not met1, met2 or met3")
            x0, y0, x1, y1 = (nm(path, number, word) for word in words[3:7])
            tracks.append(Shape(words[1].lower(), words[2], (x0, y0, x1, y1), "tracks"))
        else:
            raise CapacitanceError(f"{path}:{number}: cannot read the line '{raw.strip()}'")
    if not tracks:
        raise CapacitanceError(f"{path}: no track")
    return parts, tracks


def read_part(path, name, x, y):
    """The metal of a part's LEF view placed at x, y: its pins by net and its other metal as one obstruction."""
    path = Path(path)
    text = text_of(path)
    shapes = []
    net = None
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            net = words[1].lower()
        elif words[:1] == ["OBS"]:
            net = f"{name} obstruction"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if net is None or layer is None or len(words) != 6 or words[5] != ";":
                raise CapacitanceError(f"{path}:{number}: cannot read the line '{line.strip()}'")
            if layer in METALS:
                x0, y0, x1, y1 = (nm(path, number, word) for word in words[1:5])
                shapes.append(Shape(net, layer, (x0 + x, y0 + y, x1 + x, y1 + y), name))
        elif words[:1] == ["END"] and len(words) == 2 and words[1].lower() == net:
            net = None
    if not shapes:
        raise CapacitanceError(f"{path}: no metal")
    return shapes


def block_shapes(tile, lef):
    parts, tracks = read_tile(tile)
    shapes = []
    for name, x, y in parts:
        shapes += read_part(Path(lef) / f"{name}.lef", name, x, y)
    return shapes + tracks


class Coefficients(NamedTuple):
    """The kit's extraction coefficients: aF/um2 for plates, aF/um for edges, um for the halo."""
    area: dict
    perimeter: dict
    sidewall: dict
    overlap: dict
    sideoverlap: dict
    halo: float
    path: Path


def tech_file():
    return kit("magic") / "sky130A.tech"


def coefficients(path=None):
    """The metal coefficients of the tech file's first extract style, in its default variant."""
    path = Path(path) if path else tech_file()
    lines = text_of(path).splitlines()
    tables = {kind: {} for kind in ("area", "perimeter", "sidewall", "overlap", "sideoverlap")}
    halo = None
    section = False
    styles = 0
    active = True
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
        elif words[0] == "variants":
            active = words[1:] == ["*"] or "()" in "".join(words[1:]).split(",")
        elif not active:
            continue
        elif words[0] == "sidehalo":
            halo = float(words[1])
        else:
            entry = coefficient(words)
            if entry:
                kind, key, value = entry
                if tables[kind].get(key, value) != value:
                    raise CapacitanceError(f"{path}:{number}: a second {words[0]} of {' '.join(key)}")
                tables[kind][key] = value
    if not section:
        raise CapacitanceError(f"{path}: no extract section")
    needed = [("area", (layer,)) for layer in METALS] + [("perimeter", (layer,)) for layer in METALS]
    needed += [("sidewall", (layer,)) for layer in METALS]
    needed += [("overlap", (upper, lower)) for upper in METALS for lower in METALS if upper > lower]
    needed += [("sideoverlap", (edge, far)) for edge in METALS for far in METALS if edge != far]
    for kind, key in needed:
        if key not in tables[kind]:
            raise CapacitanceError(f"{path}: the extract section gives no default{kind} of {' over '.join(key)}")
    if halo is None:
        raise CapacitanceError(f"{path}: the extract section gives no sidehalo")
    single = {kind: {key[0]: value for key, value in tables[kind].items()} for kind in ("area", "perimeter", "sidewall")}
    return Coefficients(single["area"], single["perimeter"], single["sidewall"], tables["overlap"],
                        tables["sideoverlap"], halo, path)


KINDS = {"defaultareacap": "area", "defaultperimeter": "perimeter", "defaultoverlap": "overlap",
         "defaultsideoverlap": "sideoverlap"}


def coefficient(words):
    """Kind, layers and value of one default statement on the metals, or None."""
    keyword = words[0]
    if keyword in ("defaultareacap", "defaultperimeter") and len(words) == 4 and words[1] in TECH_TYPES:
        return KINDS[keyword], (TECH_TYPES[words[1]],), float(words[3])
    if keyword == "defaultsidewall" and len(words) == 5 and words[1] in TECH_TYPES:
        return "sidewall", (TECH_TYPES[words[1]],), (float(words[3]), float(words[4]))
    if keyword in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
        if words[1] in TECH_TYPES and words[3] in TECH_TYPES:
            return KINDS[keyword], (TECH_TYPES[words[1]], TECH_TYPES[words[3]]), float(words[5])
    return None


class Contribution(NamedTuple):
    output: str
    origin: str
    kind: str
    layers: str
    net: str
    quantity: float
    spacing: float
    coefficient: float
    femtofarads: float


class Grid:
    """The metal of a window around the outputs on a grid of every shape's edges, one net code a cell."""

    def __init__(self, shapes, halo):
        outputs = [shape for shape in shapes if shape.net in OUTPUTS]
        if not outputs:
            raise CapacitanceError("no metal of outp or outn in the block")
        margin = int(round(halo * 1000))
        self.window = (min(s.rect[0] for s in outputs) - margin, min(s.rect[1] for s in outputs) - margin,
                       max(s.rect[2] for s in outputs) + margin, max(s.rect[3] for s in outputs) + margin)
        clipped = [clip(shape, self.window) for shape in shapes]
        clipped = [shape for shape in clipped if shape]
        self.xs = np.unique([edge for s in clipped for edge in (s.rect[0], s.rect[2])] + [self.window[0], self.window[2]])
        self.ys = np.unique([edge for s in clipped for edge in (s.rect[1], s.rect[3])] + [self.window[1], self.window[3]])
        self.nets = [""] + sorted({shape.net for shape in clipped})
        self.code = {net: k for k, net in enumerate(self.nets)}
        self.origins = sorted({shape.origin for shape in clipped})
        size = (len(self.xs) - 1, len(self.ys) - 1)
        self.metal = {layer: np.zeros(size, np.int32) for layer in METALS}
        self.origin = {layer: np.full(size, -1, np.int32) for layer in METALS}
        self.dx = np.diff(self.xs) / 1000.0
        self.dy = np.diff(self.ys) / 1000.0

        # the parts first, so that a track over a part's metal of its own net is named as the track
        for shape in sorted(clipped, key=lambda s: s.origin == "tracks"):
            i0, i1 = np.searchsorted(self.xs, [shape.rect[0], shape.rect[2]])
            j0, j1 = np.searchsorted(self.ys, [shape.rect[1], shape.rect[3]])
            cells = self.metal[shape.layer][i0:i1, j0:j1]
            other = cells[(cells != 0) & (cells != self.code[shape.net])]
            if other.size:
                raise CapacitanceError(f"{shape.net} of {shape.origin} overlaps {self.nets[other[0]]} on {shape.layer}")
            cells[...] = self.code[shape.net]
            if shape.net in OUTPUTS:
                self.origin[shape.layer][i0:i1, j0:j1] = self.origins.index(shape.origin)

    def nearest(self, layer, cells, upward):
        """Net code and layer of the first metal above or below the given cells, 0 and None where there is none."""
        order = METALS[METALS.index(layer) + 1:] if upward else METALS[:METALS.index(layer)][::-1]
        codes = np.zeros(len(cells[0]), np.int32)
        layers = np.full(len(cells[0]), None, object)
        for other in order:
            found = (codes == 0) & (self.metal[other][cells] != 0)
            codes[found] = self.metal[other][cells][found]
            layers[found] = other
        return codes, layers


def clip(shape, window):
    x0, y0, x1, y1 = shape.rect
    rect = (max(x0, window[0]), max(y0, window[1]), min(x1, window[2]), min(y1, window[3]))
    if rect[0] >= rect[2] or rect[1] >= rect[3]:
        return None
    return shape._replace(rect=rect)


DIRECTIONS = ((1, 0), (-1, 0), (0, 1), (0, -1))


def edges(grid, layer, mask):
    """Cells on the outer edge of a mask, with the cell beyond each edge, its length and its direction."""
    found = []
    nx, ny = mask.shape
    for step in DIRECTIONS:
        i, j = np.nonzero(mask)
        ni, nj = i + step[0], j + step[1]
        inside = (ni >= 0) & (ni < nx) & (nj >= 0) & (nj < ny)
        i, j, ni, nj = i[inside], j[inside], ni[inside], nj[inside]
        outer = ~mask[ni, nj]
        i, j, ni, nj = i[outer], j[outer], ni[outer], nj[outer]
        length = grid.dy[j] if step[0] else grid.dx[i]
        found.append((step, i, j, ni, nj, length))
    return found


def spacing(grid, layer, step, ni, nj):
    """Net code and distance in um of the first metal on the layer beyond each edge."""
    codes = np.zeros(len(ni), np.int32)
    distances = np.full(len(ni), np.inf)
    metal = grid.metal[layer]
    for k, (a, b) in enumerate(zip(ni, nj)):
        line = metal[a:, b] if step == (1, 0) else metal[a::-1, b] if step == (-1, 0) else \
            metal[a, b:] if step == (0, 1) else metal[a, b::-1]
        hits = np.flatnonzero(line)
        if not hits.size:
            continue
        hit = hits[0]
        codes[k] = line[hit]
        if step == (1, 0):
            distances[k] = (grid.xs[a + hit] - grid.xs[a]) / 1000.0
        elif step == (-1, 0):
            distances[k] = (grid.xs[a + 1] - grid.xs[a - hit + 1]) / 1000.0
        elif step == (0, 1):
            distances[k] = (grid.ys[b + hit] - grid.ys[b]) / 1000.0
        else:
            distances[k] = (grid.ys[b + 1] - grid.ys[b - hit + 1]) / 1000.0
    return codes, distances


def estimate(shapes, table):
    """Every plate, fringe and sidewall term of the outputs' metal, by the kit's coefficients.

    A plate couples to the first metal above and below it, or else to the substrate below. An outer
    edge fringes to the first metal below and above the spot just beyond it, or else to the substrate
    below, and an edge of another net's metal fringes to the output when the output is the first metal
    above or below the spot beyond that edge. A sidewall couples to the first metal on its own layer
    within the halo. Poly, li1 and diffusion are not in the LEF views, so the substrate stands for them.
    """
    grid = Grid(shapes, table.halo)
    sums = defaultdict(lambda: [0.0, 0.0])

    def add(output, origins, kind, layers, codes, quantities, values, spacings=None):
        for k in range(len(codes)):
            net = SUBSTRATE if codes[k] == 0 else grid.nets[codes[k]]
            space = None if spacings is None else round(float(spacings[k]), 3)
            key = (output, grid.origins[origins[k]], kind, layers[k], net, space, values[k])
            sums[key][0] += quantities[k]
            sums[key][1] += quantities[k] * values[k] / 1000.0

    area = np.outer(grid.dx, grid.dy)
    for output in OUTPUTS:
        code = grid.code.get(output)
        if code is None:
            raise CapacitanceError(f"no metal of {output} in the block")
        for layer in METALS:
            mask = grid.metal[layer] == code
            if not mask.any():
                continue
            cells = np.nonzero(mask)
            origins = grid.origin[layer][cells]

            # plates below and above
            below, lower = grid.nearest(layer, cells, upward=False)
            keep = below != code
            layers = [f"{layer} over {other or 'substrate'}" for other in lower[keep]]
            values = [table.overlap[(layer, other)] if other else table.area[layer] for other in lower[keep]]
            add(output, origins[keep], "plate", layers, below[keep], area[cells][keep], values)
            above, upper = grid.nearest(layer, cells, upward=True)
            keep = (above != code) & (above != 0)
            layers = [f"{other} over {layer}" for other in upper[keep]]
            values = [table.overlap[(other, layer)] for other in upper[keep]]
            add(output, origins[keep], "plate", layers, above[keep], area[cells][keep], values)

            for step, i, j, ni, nj, length in edges(grid, layer, mask):
                beyond = (ni, nj)
                origins = grid.origin[layer][i, j]

                # fringe from the output's edges down and up
                below, lower = grid.nearest(layer, beyond, upward=False)
                keep = below != code
                layers = [f"{layer} edge to {other or 'substrate'}" for other in lower[keep]]
                values = [table.sideoverlap[(layer, other)] if other else table.perimeter[layer]
                          for other in lower[keep]]
                add(output, origins[keep], "fringe", layers, below[keep], length[keep], values)
                above, upper = grid.nearest(layer, beyond, upward=True)
                keep = (above != code) & (above != 0)
                layers = [f"{layer} edge to {other}" for other in upper[keep]]
                values = [table.sideoverlap[(layer, other)] for other in upper[keep]]
                add(output, origins[keep], "fringe", layers, above[keep], length[keep], values)

                # sidewall to the nearest metal of another net on the same layer
                codes, distances = spacing(grid, layer, step, ni, nj)
                if np.any((codes != 0) & (codes != code) & (distances <= 0)):
                    raise CapacitanceError(f"{output} touches another net on {layer}")
                keep = (codes != 0) & (codes != code) & (distances <= table.halo)
                cap, offset = table.sidewall[layer]
                values = cap / (distances[keep] + offset)
                add(output, origins[keep], "sidewall", [f"{layer} beside {layer}"] * int(keep.sum()),
                    codes[keep], length[keep], values, distances[keep])

        # fringe from the edges of other nets' metal onto the output beyond them
        for layer in METALS:
            mask = (grid.metal[layer] != 0) & (grid.metal[layer] != code)
            for step, i, j, ni, nj, length in edges(grid, layer, mask):
                beyond = (ni, nj)
                open_ = grid.metal[layer][beyond] == 0
                for upward in (False, True):
                    codes, layers = grid.nearest(layer, beyond, upward)
                    keep = open_ & (codes == code)
                    if not keep.any():
                        continue
                    origins = [grid.origin[far][a, b] for far, a, b in zip(layers[keep], ni[keep], nj[keep])]
                    add(output, origins, "fringe", [f"{layer} edge to {far}" for far in layers[keep]],
                        grid.metal[layer][i, j][keep], length[keep],
                        [table.sideoverlap[(layer, far)] for far in layers[keep]])

    return [Contribution(*key[:5], quantity, key[5], key[6], femtofarads)
            for key, (quantity, femtofarads) in sorted(sums.items(), key=lambda item: item[0][:6])]


def agrees(estimated, extracted):
    """Whether an estimate lies within the agreement of the extraction's figure."""
    # exactly 30% agrees, and the margin keeps the rounding of the quotient from failing it
    return abs(estimated / extracted - 1.0) <= AGREEMENT + 1e-12


def within_budget(femtofarads):
    return femtofarads <= BUDGET_FF + 1e-12


def larger(figures):
    """The output with the greater figure, and the figure."""
    return max(((net, figures[net]) for net in OUTPUTS), key=lambda item: item[1])


class Junction(NamedTuple):
    output: str
    part: str
    device: str
    side: str
    area: float
    perimeter: float
    width: float
    length: float


class Body(NamedTuple):
    output: str
    segment: str
    model: str
    end: int
    node: str


def number(path, line_number, name, parameters, key):
    text = parameters.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise CapacitanceError(f"{path}:{line_number}: {name} has {key}={text}, which is not a size")
    return value


def node_devices(path, cell=CELL):
    """Every nfet terminal and every load segment end on the outputs' side of the supply in an extraction."""
    path = Path(path)
    top = find(path, read(path).subcircuits, cell)
    junctions = []
    segments = []
    for line_number, line in top.lines:
        if line[0].lower() != "x":
            continue
        name, nodes, model, parameters = instance(path, line_number, line)
        kit = model.lower()
        nodes = [node.lower() for node in nodes]
        if kit.startswith(RESISTOR):
            if len(nodes) != 3:
                raise CapacitanceError(f"{path}:{line_number}: {name} has {len(nodes)} terminals, and {model} takes 3")
            segments.append((name.lower(), kit, nodes[:2]))
            continue
        if kit != NFET:
            continue
        if len(nodes) != 4:
            raise CapacitanceError(f"{path}:{line_number}: {name} has {len(nodes)} terminals, and {model} takes 4")
        drain, gate, source, _ = nodes
        for key in ("m", "mult", "nf"):
            if parameters.get(key, "1") not in ("1", "1.0"):
                raise CapacitanceError(f"{path}:{line_number}: {name} has {key}={parameters[key]}, and only "
                                       "one finger a line is read")
        for side, node, other in (("d", drain, source), ("s", source, drain)):
            if node not in OUTPUTS:
                continue
            part = "dummies" if (gate, other) == (SUBSTRATE, SUBSTRATE) else PAIRS.get((gate, other))
            if part is None:
                raise CapacitanceError(f"{path}:{line_number}: {name} on {node} has its gate on {gate} and its "
                                       f"other end on {other}, as neither a pair device nor a dummy does")
            area, perimeter = ("ad", "pd") if side == "d" else ("as", "ps")
            junctions.append(Junction(node, part, name.lower(), side,
                                      *(number(path, line_number, name, parameters, key)
                                        for key in (area, perimeter, "w", "l"))))

    bodies = []
    for output in OUTPUTS:
        if not any(junction.output == output for junction in junctions):
            raise CapacitanceError(f"{path}:{top.number}: no nfet of {cell} has a terminal on {output}")
        reached = {output}
        chain = [output]
        while chain:
            node = chain.pop()
            for name, kit, ends in segments:
                if node not in ends or any(body.segment == name for body in bodies if body.output == output):
                    continue
                for end, far in enumerate(ends):
                    if far != SUPPLY:
                        bodies.append(Body(output, name, kit, end, far))
                    if far not in reached and far not in (SUPPLY, SUBSTRATE):
                        reached.add(far)
                        chain.append(far)
        if not any(body.output == output for body in bodies):
            raise CapacitanceError(f"{path}:{top.number}: no {RESISTOR} segment of {cell} ends on {output}")
    return junctions, bodies


def body_vector(body):
    # the kit draws a fixed-width segment as its own subcircuit around the generic one, named x0,
    # whose parasitic capacitor xcK sits at end K
    inner = "" if body.model == RESISTOR else ".x0"
    return f"@c.xdut.{body.segment}{inner}.xc{body.end}.c0[capacitance]"


def junction_vector(junction):
    return f"@m.xdut.{junction.device}.m{NFET}[{'capbd' if junction.side == 'd' else 'capbs'}]"


def node_deck(netlist, junctions, bodies, conditions, cell=CELL):
    """An ngspice deck of the dc bench's operating point on the extraction, echoing every junction and body capacitance."""
    lines = [
        "transconductor output node capacitance at tt",
        models(CORNER["tt"]),
        f".temp {CORNER['tt'].temp:g}",
        f".param vdd={CORNER['tt'].vdd:g}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(conditions).resolve()}",
        f"xdut inp inn outp outn ibias1 ibias2 vdd vss {cell}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ib1 vdd ibias1 {ibias1}",
        "ib2 vdd ibias2 {ibias2}",
        "vinp inp 0 {vcm}",
        "vinn inn 0 {vcm}",
        ".control",
        "op",
    ]
    figures = {net: f"v({net})" for net in OUTPUTS}
    figures.update({junction.device + "." + junction.side: junction_vector(junction) for junction in junctions})
    figures.update({f"{body.segment}.{body.end}": body_vector(body) for body in bodies})
    for key, vector in figures.items():
        lines += [f"let figure = {vector}", f'echo "gatil node {key} $&figure"']
    lines += ["echo gatil done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_figures(netlist, work, conditions=None, cell=CELL):
    """The junction and body capacitances in fF and the outputs' voltages, from one ngspice operating point."""
    junctions, bodies = node_devices(netlist, cell)
    conditions = Path(conditions) if conditions else ROOT / "benches" / "conditions.spice"
    if not conditions.is_file():
        raise CapacitanceError(f"{conditions}: no bench conditions")
    deck = node_deck(netlist, junctions, bodies, conditions, cell)
    try:
        figures = run(deck, work)["node"]
    except (RunError, KeyError) as error:
        raise CapacitanceError(f"the operating point did not run: {error}") from None
    return junctions, bodies, figures


def assignments(path, begin=None, end=None):
    """Every name = value of a kit file, or of its lines from the one that starts with the words begin
    to the next that starts with end, with braces kept and the line it is on."""
    lines = text_of(path).splitlines()
    if begin is not None:
        start = next((k for k, line in enumerate(lines) if line.lower().split()[:len(begin)] == begin), None)
        if start is None:
            raise CapacitanceError(f"{path}: no {' '.join(begin)}")
        lines = lines[start:]
        lines = lines[:next((k for k, line in enumerate(lines) if line.lower().startswith(end)), len(lines))]
    found = []
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line):
            found.append((name.lower(), value, line))
    return found


def evaluate(text, values, path):
    """A kit parameter expression of numbers, names and + - * /, its names looked up in values."""
    text = text.strip("{}").strip()
    try:
        tree = ast.parse(text.lower(), mode="eval")
    except SyntaxError:
        raise CapacitanceError(f"{path}: cannot read the expression {text}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise CapacitanceError(f"{path}: the expression {text} names {node.id}, which is not set")
            return values[node.id]()
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}.get(
                type(node.op), left / right if right else math.nan)
        raise CapacitanceError(f"{path}: cannot read the expression {text}")

    return walk(tree)


def model_card(width, length):
    """The junction parameters of the kit's tt nfet_01v8 bin that holds the width and length in um."""
    combined = kit("combined")
    parameters = {}
    sources = [(combined / "sky130.lib.spice", [".lib", "tt"], ".endl"),
               (combined / "continuous/parameters_fet_tt.spice", None, None),
               (combined / "continuous/models_global.spice", None, None)]
    for path, begin, end in sources:
        for key, value, _ in assignments(path, begin, end):
            # a parameter's Monte Carlo term lies outside its braces and is zero at a corner
            parameters.setdefault(key, lambda value=value, path=path: evaluate(value, parameters, path))

    path = combined / "continuous/models_fet.spice"
    bins = []
    for key, value, line in assignments(path, [".subckt", NFET], ".ends"):
        if key == "lmin":
            bins.append({})
        if bins:
            bins[-1][key] = value
    for card in bins:
        size = {key: evaluate(card[key], parameters, path) for key in ("lmin", "lmax", "wmin", "wmax") if key in card}
        if len(size) == 4 and size["lmin"] <= length * 1e-6 < size["lmax"] and size["wmin"] <= width * 1e-6 < size["wmax"]:
            missing = [key for key in JUNCTION + ("permod", "tempmod") if key not in card]
            if missing:
                raise CapacitanceError(f"{path}: the bin of w={width:g} l={length:g} gives no {missing[0]}")
            values = {key: evaluate(card[key], parameters, path) for key in JUNCTION + ("permod", "tempmod")}
            if values["permod"] != 1 or values["tempmod"] != 0 or any(
                    evaluate(card.get(key, "0"), parameters, path) for key in ("dwj", "xw")):
                raise CapacitanceError(f"{path}: the bin of w={width:g} l={length:g} is not one that the hand "
                                       "figure reads (permod 1, tempmod 0, no dwj or xw)")
            return values
    raise CapacitanceError(f"{path}: no {NFET} bin holds w={width:g} l={length:g}")


def junction_by_hand(junction, volts, card, temp=CORNER["tt"].temp):
    """Junction capacitance in fF of one terminal, by the model card's area, sidewall and gate-edge terms."""
    delta = temp - card["tnom"]
    # the perimeter holds the gate edge, which the gate-edge term counts apart
    terms = ((junction.area * 1e-12, "cjs", "mjs", "pbs", "tcj", "tpb"),
             (max(junction.perimeter - junction.width, 0.0) * 1e-6, "cjsws", "mjsws", "pbsws", "tcjsw", "tpbsw"),
             (junction.width * 1e-6, "cjswgs", "mjswgs", "pbswgs", "tcjswg", "tpbswg"))
    farads = 0.0
    for size, cj, mj, pb, tcj, tpb in terms:
        built_in = card[pb] - card[tpb] * delta
        farads += size * card[cj] * (1 + card[tcj] * delta) * (1 + volts / built_in) ** -card[mj]
    return farads * 1e15


def print_wiring(figures, path):
    print(f"wiring capacitance of the outputs in {path}")
    for output in OUTPUTS:
        print(f"  {output:<28} {'fF':>8}")
        for net, femtofarads in sorted(figures[output].items(), key=lambda item: (-item[1], item[0])):
            print(f"    {net:<26} {femtofarads:8.3f}")
        print(f"    {'sum':<26} {sum(figures[output].values()):8.3f}")
    net, femtofarads = larger({output: sum(figures[output].values()) for output in OUTPUTS})
    print(f"the larger wiring capacitance is on {net}, {femtofarads:.3f} fF")


def print_estimate(rows, figures, table, detail):
    print(f"hand estimate of the outputs' metal, coefficients of {table.path}")
    failed = False
    for output in OUTPUTS:
        own = [row for row in rows if row.output == output]
        if detail:
            print(f"  {output}: {'from':<16} {'term':<8} {'layers':<22} {'net':<28} {'um2 or um':>10} "
                  f"{'spacing':>8} {'aF/um(2)':>9} {'fF':>8}")
            for row in own:
                space = "" if row.spacing is None else f"{row.spacing:.3f}"
                print(f"    {row.origin:<22} {row.kind:<8} {row.layers:<22} {row.net:<28} {row.quantity:10.3f} "
                      f"{space:>8} {row.coefficient:9.2f} {row.femtofarads:8.3f}")
        groups = defaultdict(float)
        for row in own:
            groups[row.origin, row.kind] += row.femtofarads
        print(f"  {output}: {'from':<16} {'plate':>8} {'fringe':>8} {'sidewall':>8} {'fF':>8}")
        for origin in sorted({row.origin for row in own}):
            terms = [groups[origin, kind] for kind in ("plate", "fringe", "sidewall")]
            print(f"    {origin:<22} {terms[0]:8.3f} {terms[1]:8.3f} {terms[2]:8.3f} {sum(terms):8.3f}")
        by_net = defaultdict(float)
        for row in own:
            by_net[row.net] += row.femtofarads
        print(f"  {output}: {'net':<26} {'extracted':>9} {'estimate':>9}")
        for net in sorted(set(by_net) | set(figures[output])):
            extracted = figures[output].get(net)
            print(f"    {net:<26} {'' if extracted is None else f'{extracted:9.3f}':>9} "
                  f"{'' if net not in by_net else f'{by_net[net]:9.3f}':>9}")
        estimated = sum(row.femtofarads for row in own)
        tracks = sum(row.femtofarads for row in own if row.origin == "tracks")
        extracted = sum(figures[output].values())
        ratio = estimated / extracted
        verdict = "agrees" if agrees(estimated, extracted) else "does not agree"
        print(f"{output}: estimate {estimated:.3f} fF ({tracks:.3f} fF of it from the block's tracks), "
              f"extraction {extracted:.3f} fF, ratio {ratio:.3f}, {verdict} within {AGREEMENT:.0%}")
        failed = failed or not agrees(estimated, extracted)
    return failed


def print_node(junctions, bodies, figures, wired):
    print("output node capacitance at tt on the dc bench's operating point")
    cards = {}
    failed = False
    totals = {}
    for output in OUTPUTS:
        volts = figures[output]
        print(f"  {output} at {volts:.4f} V: {'part':<30} {'ends':>5} {'um2':>7} {'um':>7} {'ngspice fF':>10} "
              f"{'card fF':>8}")
        total = sum(wired[output].values())
        print(f"    {'wiring (extraction)':<42} {'':>5} {'':>7} {'':>7} {total:10.3f}")
        for part in sorted({j.part for j in junctions if j.output == output}):
            own = [j for j in junctions if j.output == output and j.part == part]
            simulated = sum(figures[f"{j.device}.{j.side}"] for j in own) * 1e15
            by_hand = 0.0
            for j in own:
                card = cards.setdefault((j.width, j.length), model_card(j.width, j.length))
                by_hand += junction_by_hand(j, volts, card)
            sides = f"{sum(j.side == 'd' for j in own)} drain, {sum(j.side == 's' for j in own)} source"
            label = f"{part} junctions ({sides})"
            print(f"    {label:<42} {len(own):5d} {sum(j.area for j in own):7.3f} "
                  f"{sum(j.perimeter for j in own):7.3f} {simulated:10.3f} {by_hand:8.3f}")
            total += simulated
        for node in sorted({b.node for b in bodies if b.output == output}, key=lambda node: node != output):
            own = [b for b in bodies if b.output == output and b.node == node]
            simulated = sum(figures[f"{b.segment}.{b.end}"] for b in own) * 1e15
            label = f"load body at {node} ({', '.join(b.segment for b in own)})"
            print(f"    {label:<42} {len(own):5d} {'':>7} {'':>7} {simulated:10.3f}")
            total += simulated
        totals[output] = total
        over = "within" if within_budget(total) else "over"
        print(f"{output}: {total:.3f} fF of drain, resistor and wiring capacitance, {over} the "
              f"{BUDGET_FF:g} fF budget ({total - BUDGET_FF:+.3f} fF)")
        failed = failed or not within_budget(total)
    net, femtofarads = larger(totals)
    print(f"the larger node capacitance is on {net}, {femtofarads:.3f} fF")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m analysis.output_capacitance",
        description="The wiring capacitance of outp and outn in an extraction with capacitance alone, as "
                    "the sign-off run of `make signoff` writes it, against a hand estimate of the outputs' "
                    "metal, and with --node the whole output node against its budget.")
    parser.add_argument("--netlist", default=NETLIST, help=f"the extracted netlist (default {NETLIST})")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--tile", default=TILE, help="the block's description")
    parser.add_argument("--lef", default=LEF, help="the folder of the parts' LEF views")
    parser.add_argument("--no-estimate", action="store_true", help="print the extraction's figures alone")
    parser.add_argument("--detail", action="store_true", help="print every term of the estimate")
    parser.add_argument("--node", action="store_true",
                        help="add the pair devices' junctions and the load's body from an ngspice operating point")
    parser.add_argument("--work", default=WORK, help=f"the ngspice run folder (default {WORK})")
    options = parser.parse_args(argv)

    failed = False
    try:
        figures = wiring(options.netlist, options.cell)
        print_wiring(figures, options.netlist)
        if not options.no_estimate:
            table = coefficients()
            rows = estimate(block_shapes(options.tile, options.lef), table)
            failed = print_estimate(rows, figures, table, options.detail) or failed
        if options.node:
            junctions, bodies, node = node_figures(options.netlist, options.work, cell=options.cell)
            failed = print_node(junctions, bodies, node, figures) or failed
    except (CapacitanceError, NetlistError) as error:
        print(f"output capacitance: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
