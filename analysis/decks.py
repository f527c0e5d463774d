import math
import os
import re
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

TONES = (100e6, 110e6)
PERIOD = 100e-9
POINTS = 2048
SETTLE = 200e-9
TONE_PEAK = 0.05
VDD = 1.8
LOAD_FF = 100.0
NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PORTS = "inp inn outp outn ibias1 ibias2 vdd vss"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    passives: str = "typical"
    vdd: float = VDD

    @property
    def crossing(self):
        return self.passives != "typical" or self.vdd != VDD


CORNERS = (
    Corner("tt", "tt", 27),
    Corner("tt_cold", "tt", -40),
    Corner("tt_hot", "tt", 125),
    Corner("ss_cold", "ss", -40),
    Corner("ss_hot", "ss", 125),
    Corner("ff_cold", "ff", -40),
    Corner("ff_hot", "ff", 125),
    Corner("sf_cold", "sf", -40),
    Corner("sf_hot", "sf", 125),
    Corner("fs_cold", "fs", -40),
    Corner("fs_hot", "fs", 125),
)
# the resistors and capacitors both at one of the kit's sets, at each corner
PASSIVE_SETS = ("high", "low")
CROSSINGS = tuple(Corner(f"{corner.name}_{passives}", corner.process, corner.temp, passives)
                  for passives in PASSIVE_SETS for corner in CORNERS)
# ff at 125 C, where the output common mode is lowest, on the supply's lower limit
LOW_SUPPLY = Corner("ff_hot_1v62", "ff", 125, vdd=1.62)
CROSSINGS += (LOW_SUPPLY,)
CORNER = {corner.name: corner for corner in CORNERS + CROSSINGS}


@dataclass(frozen=True)
class Design:
    """Sizes and bias of the transconductor; lengths and widths in um, currents in A."""

    l: float
    w1: float
    fingers1: int
    w2: float
    fingers2: int
    tail_w: float
    tail_l: float
    tail_fingers1: int
    tail_fingers2: int
    ratio: int
    i1: float
    i2: float
    load_w: float
    load_l: float
    vcm: float
    dummies: int = 2
    tail_dummies1: int = 4
    tail_dummies2: int = 2
    load_segments: int = 2
    load_dummies: int = 2
    l2: float = None

    def __post_init__(self):
        if self.l2 is None:
            object.__setattr__(self, "l2", self.l)

    def with_(self, **changes):
        return replace(self, **changes)

    def record(self):
        return asdict(self)

    @property
    def width1(self):
        return self.w1 * self.fingers1

    @property
    def width2(self):
        return self.w2 * self.fingers2


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


def _fet(name, d, g, s, w, l):
    # one kit device a finger, with the diffusion of an unshared finger, as the kit's schematic symbols give it
    diffusion = 0.29
    return (f"x{name} {d} {g} {s} vss {NFET} w={_um(w)} l={_um(l)} nf=1 "
            f"ad={_um(w * diffusion)} as={_um(w * diffusion)} "
            f"pd={_um(2 * (w + diffusion))} ps={_um(2 * (w + diffusion))}")


def _segment(name, a, b, body, design):
    return f"x{name} {a} {b} {body} {RESISTOR} w={_um(design.load_w)} l={_um(design.load_l)}"


def load_chain(name, top, bottom, body, design):
    """One load as the series segments that its array draws, top first."""
    nets = [top] + [f"{name}_{k}" for k in range(1, design.load_segments)] + [bottom]
    return [_segment(f"{name}_{k}", nets[k], nets[k + 1], body, design) for k in range(design.load_segments)]


def subcircuit(design, name="transconductor", load_top=False):
    """The schematic-level netlist; load_top gives the loads a port of their own, for the output common-mode sweep.

    Every device the layout draws is here, dummies too: the pair dummies on the drain nets, the
    mirror dummies on the reference nets and the load array's dummies wholly on vss.
    """
    lines = [f".subckt {name} {PORTS}{' ltop' if load_top else ''}"]
    top = "ltop" if load_top else "vdd"

    # a1 and a2 pairs, a2 drains crossed
    for pair, (w, l, fingers, tail, plus, minus) in (
            ("1", (design.w1, design.l, design.fingers1, "tail1", "outn", "outp")),
            ("3", (design.w2, design.l2, design.fingers2, "tail2", "outp", "outn"))):
        other = str(int(pair) + 1)
        for finger in range(fingers):
            lines.append(_fet(f"m{pair}_{finger}", plus, "inp", tail, w, l))
            lines.append(_fet(f"m{other}_{finger}", minus, "inn", tail, w, l))
        for finger in range(design.dummies):
            lines.append(_fet(f"md{pair}_{finger}", plus, "vss", "vss", w, l))
            lines.append(_fet(f"md{other}_{finger}", minus, "vss", "vss", w, l))

    # mirror tails
    for tail, reference, fingers, dummies, out, ref in (
            ("5", "7", design.tail_fingers1, design.tail_dummies1, "tail1", "ibias1"),
            ("6", "8", design.tail_fingers2, design.tail_dummies2, "tail2", "ibias2")):
        for finger in range(fingers):
            lines.append(_fet(f"m{reference}_{finger}", ref, ref, "vss", design.tail_w, design.tail_l))
        for finger in range(fingers * design.ratio):
            lines.append(_fet(f"m{tail}_{finger}", out, ref, "vss", design.tail_w, design.tail_l))
        for finger in range(dummies):
            lines.append(_fet(f"md{reference}_{finger}", ref, "vss", "vss", design.tail_w, design.tail_l))

    # loads
    lines += load_chain("rp", top, "outp", "vss", design)
    lines += load_chain("rn", top, "outn", "vss", design)
    for k in range(design.load_dummies):
        lines.append(_segment(f"rd_{k}", "vss", "vss", "vss", design))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Case:
    """One operating case of a run: the reference currents and what to analyse."""

    name: str
    i1: float
    i2: float
    op: bool = True
    ac: bool = True
    tran: bool = True
    load_top: float = None
    vcm: float = None
    tone_peak: float = TONE_PEAK


def models(corner, seed=None):
    """The kit's model section for the corner; a seed selects its mismatch section and draws one sample."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise RuntimeError(f"no sky130A model library under PDK_ROOT ({library})")
    if corner.passives != "typical":
        if seed is not None:
            raise RuntimeError(f"{corner.name}: mismatch samples run with typical passives only")
        return passive_section(library, corner)
    if seed is None:
        return f".lib {library} {corner.process}"
    return f".lib {library} {corner.process}_mm\n.option seed={seed:d}"


def passive_section(library, corner):
    """The kit's section of the corner's process with the resistor and capacitor files of one set in place of the typical ones."""
    lines = library.read_text().splitlines()
    try:
        start = lines.index(f".lib {corner.process}")
        end = lines.index(f".endl {corner.process}", start)
    except ValueError:
        raise RuntimeError(f"{library}: no section {corner.process}") from None
    swaps = {"parameters_res_nom.spice": f"parameters_res_{corner.passives}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{corner.passives}.spice",
             "res_typical__cap_typical": f"res_{corner.passives}__cap_{corner.passives}"}
    section = []
    for line in lines[start + 1:end]:
        if line.startswith(".include "):
            name = line.split(None, 1)[1].strip()
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = library.parent / name
            if not path.is_file():
                raise RuntimeError(f"{library}: {corner.name} needs {path}, which does not exist")
            line = f".include {path}"
        section.append(line)
    swapped = sum(1 for line in section for new in swaps.values() if new in line)
    if swapped != 4:
        raise RuntimeError(f"{library}: section {corner.process} has {swapped} of the 4 resistor and capacitor files")
    return "\n".join(section)


def _probe(name):
    return f"@m.xdut.x{name}.m{NFET}"


OP_FIGURES = {
    "vdd_current": "-i(vdd)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "tail1": "v(xdut.tail1)",
    "tail2": "v(xdut.tail2)",
    "bias1": "v(ibias1)",
    "bias2": "v(ibias2)",
    "load_r": "-1/i(vsense)",
}
DEVICE_FIGURES = ("id", "gm", "gds", "vdsat", "vds", "vth", "cdd", "cgd", "cdb", "capbd")
DEVICES = {"a1": "m1_0", "a2": "m3_0", "tail1": "m5_0", "tail2": "m6_0", "dummy": "md1_0"}


def bench(design, corner, cases, title="transconductor sizing run", load_top=False, seed=None):
    """An ngspice deck that runs each case in turn and writes its records into the run folder."""
    step = PERIOD / POINTS
    half = TONE_PEAK / 2
    lines = [
        title,
        models(corner, seed),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        subcircuit(design, load_top=load_top).rstrip("\n"),
        f"xdut {PORTS}{' ltop' if load_top else ''} transconductor",
        "vss vss 0 0",
        f"vdd vdd 0 {corner.vdd:g}",
        *([f"vload ltop 0 dc {corner.vdd:g}"] if load_top else []),
        f"ib1 vdd ibias1 dc {design.i1 / design.ratio:.6e}",
        f"ib2 vdd ibias2 dc {design.i2 / design.ratio:.6e}",
        f"vp1 inp xp dc 0 ac 0.5 sin(0 {half:g} {TONES[1]:g})",
        f"vp0 xp 0 dc {design.vcm:g} sin({design.vcm:g} {half:g} {TONES[0]:g})",
        f"vn1 inn xn dc 0 ac 0.5 180 sin(0 {-half:g} {TONES[1]:g})",
        f"vn0 xn 0 dc {design.vcm:g} sin({design.vcm:g} {-half:g} {TONES[0]:g})",
        f"cp outp 0 {LOAD_FF:g}f",
        f"cn outn 0 {LOAD_FF:g}f",
        # a copy of one load at one volt gives its resistance at the corner's temperature
        f"vsense rsense 0 1",
        *load_chain("rsense", "rsense", "0", "0", design),
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear",
        ".control",
    ]
    for case in cases:
        lines.append(f"* case {case.name}")
        lines.append(f"alter @ib1[dc] = {case.i1 / design.ratio:.6e}")
        lines.append(f"alter @ib2[dc] = {case.i2 / design.ratio:.6e}")
        vcm = design.vcm if case.vcm is None else case.vcm
        half = case.tone_peak / 2
        lines.append(f"alter @vp0[dc] = {vcm:g}")
        lines.append(f"alter @vn0[dc] = {vcm:g}")
        lines.append(f"alter @vp0[sin] = [ {vcm:g} {half:g} {TONES[0]:g} ]")
        lines.append(f"alter @vn0[sin] = [ {vcm:g} {-half:g} {TONES[0]:g} ]")
        lines.append(f"alter @vp1[sin] = [ 0 {half:g} {TONES[1]:g} ]")
        lines.append(f"alter @vn1[sin] = [ 0 {-half:g} {TONES[1]:g} ]")
        if load_top:
            lines.append(f"alter @vload[dc] = {case.load_top:g}")
        if case.op:
            lines.append("op")
            figures = dict(OP_FIGURES, **({"load_current": "-i(vload)"} if load_top else {}))
            for key, expression in figures.items():
                lines.append(f"let fig = {expression}")
                lines.append(f'echo "gatil {case.name} {key} $&fig"')
            for device, name in DEVICES.items():
                for figure in DEVICE_FIGURES:
                    lines.append(f"let fig = {_probe(name)}[{figure}]")
                    lines.append(f'echo "gatil {case.name} {device}.{figure} $&fig"')
        if case.ac:
            lines.append("ac dec 20 1e6 1e10")
            lines.append("let gain = mag(v(outp) - v(outn))")
            lines.append(f"wrdata ac_{case.name}.txt gain")
        if case.tran:
            # the record is kept from time zero: with a later start time ngspice steps coarsely up to it,
            # and the error left in the next periods lifts the floor to about -130 dBc
            lines.append(f"tran {step:.10e} {SETTLE + PERIOD:.10e} 0 {step:.10e}")
            lines.append("linearize v(outp) v(outn)")
            lines.append("let out = v(outp) - v(outn)")
            lines.append(f"wrdata tran_{case.name}.txt out")
        lines.append("destroy all")
    lines += ["echo gatil done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer_bench(design, corner, i1, i2, span=0.2, step=0.002):
    """DC transfer of the differential output against a differential input swept about the common mode."""
    lines = [
        "transconductor dc transfer",
        models(corner),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        subcircuit(design).rstrip("\n"),
        f"xdut {PORTS} transconductor",
        "vss vss 0 0",
        f"vdd vdd 0 {corner.vdd:g}",
        f"ib1 vdd ibias1 dc {i1 / design.ratio:.6e}",
        f"ib2 vdd ibias2 dc {i2 / design.ratio:.6e}",
        f"vcm cm 0 {design.vcm:g}",
        "vdiff d 0 0",
        "einp inp cm d 0 0.5",
        "einn inn cm d 0 -0.5",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        f"dc vdiff {-span:g} {span:g} {step:g}",
        "let out = v(outp) - v(outn)",
        "wrdata transfer.txt out",
        "echo gatil done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfers_bench(design, corner, currents, span=0.12, step=0.002):
    """DC transfers for each pair of tail currents in turn, written to transfer_K.txt.

    Before each transfer an operating point at zero input echoes the tails' Vds and Vdsat as case op_K.
    """
    lines = transfer_bench(design, corner, 0.0, 0.0, span, step).splitlines()
    end = lines.index(".control") + 1
    sweeps = []
    for k, (i1, i2) in enumerate(currents):
        sweeps += [f"alter @ib1[dc] = {i1 / design.ratio:.6e}", f"alter @ib2[dc] = {i2 / design.ratio:.6e}", "op"]
        # the tails' operating point at zero input, for their headroom
        for device in ("tail1", "tail2"):
            for figure in ("vds", "vdsat"):
                sweeps += [f"let fig = {_probe(DEVICES[device])}[{figure}]", f'echo "gatil op_{k} {device}.{figure} $&fig"']
        sweeps += ["destroy all", f"dc vdiff {-span:g} {span:g} {step:g}", "let out = v(outp) - v(outn)",
                   f"wrdata transfer_{k}.txt out", "destroy all"]
    return "\n".join(lines[:end] + sweeps + ["echo gatil done", ".endc", ".end"]) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\nset ngbehavior=hsa\n"


class RunError(Exception):
    pass


def run(deck, folder, timeout=900):
    """Runs one deck with one thread in its own folder; returns the figures it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(
        r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
        r"no such command|undefined parameter|unable to open|could not find a valid modelname", line, re.I)]
    if result.returncode != 0 or problems or "gatil done" not in log:
        raise RunError(f"{folder}: ngspice failed (exit {result.returncode}): {'; '.join(problems[:3]) or 'no end mark'}")
    figures = {}
    for line in log.splitlines():
        # ngspice quotes an echo that holds a vector of more than one point
        words = line.replace('"', " ").split()
        if not words or words[0] != "gatil" or words == ["gatil", "done"]:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise RunError(f"{folder}: unreadable figure {line.strip()!r}") from None
        figures.setdefault(words[1], {})[words[2]] = value
    return figures


def ac_figures(path):
    """Low-frequency gain in dB and the -3 dB frequency in MHz of a wrdata table of |vout|."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no AC table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = (float(words[0]), float(words[1]))
        except (ValueError, IndexError):
            raise RunError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 10:
        raise RunError(f"{path}: {len(rows)} rows")
    gain = rows[0][1]
    if not gain > 0:
        raise RunError(f"{path}: no gain at {rows[0][0]:g} Hz")
    target = gain / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(rows, rows[1:]):
        if g0 >= target > g1:
            x = (math.log10(g0) - math.log10(target)) / (math.log10(g0) - math.log10(g1))
            return 20 * math.log10(gain), 10 ** (math.log10(f0) + x * (math.log10(f1) - math.log10(f0))) / 1e6
    raise RunError(f"{path}: the gain does not fall 3 dB below {rows[-1][0]:g} Hz")
