import math
import os
import re
import shutil
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from analysis import decks
from analysis.decks import CORNER, Case, Design, RunError, ac_figures, bench, run, subcircuit

CASES = Path(__file__).parent / "cases"

DESIGN = Design(l=1.0, w1=2.0, fingers1=3, w2=1.5, fingers2=2, tail_w=4.0, tail_l=1.0, tail_fingers1=2,
                tail_fingers2=1, ratio=4, i1=0.1e-3, i2=0.02e-3, load_w=1.41, load_l=5.52, vcm=1.1, dummies=2)


def instances(text):
    """Kit transistors as (drain, gate, source, body, w, l) and resistors as (end, end, body, w, l)."""
    fets, resistors = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        sizes = dict(word.split("=") for word in words if "=" in word)
        if decks.NFET in words:
            assert words[5] == decks.NFET and sizes["nf"] == "1"
            fets.append((*words[1:5], float(sizes["w"]), float(sizes["l"])))
        else:
            assert words[4] == decks.RESISTOR
            resistors.append((*words[1:4], float(sizes["w"]), float(sizes["l"])))
    return fets, resistors


# subcircuit

def test_one_instance_a_finger_and_no_multiplier():
    text = subcircuit(DESIGN)
    fets, resistors = instances(text)
    d = DESIGN
    expected = (2 * d.fingers1 + 2 * d.fingers2 + 4 * d.dummies
                + (d.tail_fingers1 + d.tail_fingers2) * (1 + d.ratio) + d.tail_dummies1 + d.tail_dummies2)
    assert len(fets) == expected
    assert len(resistors) == 2 * d.load_segments + d.load_dummies
    assert not re.search(r"\bm\s*=", text, re.I)


def test_pairs_and_the_crossed_drains():
    fets, _ = instances(subcircuit(DESIGN))
    active = Counter((d, g, s, w) for d, g, s, _, w, _ in fets if g in ("inp", "inn"))
    assert active == {
        ("outn", "inp", "tail1", DESIGN.w1): DESIGN.fingers1,
        ("outp", "inn", "tail1", DESIGN.w1): DESIGN.fingers1,
        ("outp", "inp", "tail2", DESIGN.w2): DESIGN.fingers2,
        ("outn", "inn", "tail2", DESIGN.w2): DESIGN.fingers2,
    }
    assert all(b == "vss" and l == DESIGN.l for _, g, _, b, _, l in fets if g in ("inp", "inn"))


def test_dummies_on_each_drain_net_and_each_reference():
    fets, _ = instances(subcircuit(DESIGN))
    dummies = Counter((d, w, l) for d, g, s, b, w, l in fets if g == "vss")
    assert all(s == "vss" and b == "vss" for _, g, s, b, _, _ in fets if g == "vss")
    assert dummies == {("outn", DESIGN.w1, DESIGN.l): DESIGN.dummies, ("outp", DESIGN.w1, DESIGN.l): DESIGN.dummies,
                       ("outn", DESIGN.w2, DESIGN.l): DESIGN.dummies, ("outp", DESIGN.w2, DESIGN.l): DESIGN.dummies,
                       ("ibias1", DESIGN.tail_w, DESIGN.tail_l): DESIGN.tail_dummies1,
                       ("ibias2", DESIGN.tail_w, DESIGN.tail_l): DESIGN.tail_dummies2}


@pytest.mark.parametrize("tail, reference, fingers", [("tail1", "ibias1", DESIGN.tail_fingers1),
                                                      ("tail2", "ibias2", DESIGN.tail_fingers2)])
def test_mirror_tails(tail, reference, fingers):
    fets, _ = instances(subcircuit(DESIGN))
    mirror = [(d, s, w, l) for d, g, s, _, w, l in fets if g == reference or (g == "vss" and d == reference)]
    diodes = [row for row in mirror if row[0] == reference]
    outputs = [row for row in mirror if row[0] == tail]
    dummies = DESIGN.tail_dummies1 if tail == "tail1" else DESIGN.tail_dummies2
    assert len(diodes) == fingers + dummies
    assert len(outputs) == DESIGN.ratio * fingers
    assert len(diodes) + len(outputs) == len(mirror)
    assert all(s == "vss" and w == DESIGN.tail_w and l == DESIGN.tail_l for _, s, w, l in mirror)


@pytest.mark.parametrize("load_top, top", [(False, "vdd"), (True, "ltop")])
def test_loads(load_top, top):
    text = subcircuit(DESIGN, load_top=load_top)
    _, resistors = instances(text)
    assert all(body == "vss" and w == DESIGN.load_w and l == DESIGN.load_l for _, _, body, w, l in resistors)
    assert Counter(r[:3] for r in resistors)[("vss", "vss", "vss")] == DESIGN.load_dummies

    # each load is one series chain from the top to its output
    chains = [r[:2] for r in resistors if r[:2] != ("vss", "vss")]
    assert len(chains) == 2 * DESIGN.load_segments
    incoming = {b: a for a, b in chains}
    assert len(incoming) == len(chains)
    for out in ("outp", "outn"):
        net, count = out, 0
        while net != top and count <= len(chains):
            net, count = incoming[net], count + 1
        assert count == DESIGN.load_segments
    assert text.splitlines()[0].split()[2:] == decks.PORTS.split() + (["ltop"] if load_top else [])


# ac_figures

def single_pole(path, gain=2.0, pole_hz=400e6):
    f = 10 ** np.arange(6.0, 10.0001, 0.05)
    np.savetxt(path, np.column_stack([f, gain / np.sqrt(1 + (f / pole_hz) ** 2)]), fmt="% .12e")
    return path


def test_single_pole(tmp_path):
    gain_db, bw_mhz = ac_figures(single_pole(tmp_path / "ac.txt"))
    assert gain_db == pytest.approx(20 * math.log10(2.0), rel=0.01)
    assert bw_mhz == pytest.approx(400.0, rel=0.01)


def test_missing_table(tmp_path):
    with pytest.raises(RunError):
        ac_figures(tmp_path / "ac.txt")


@pytest.mark.parametrize("row", [
    " 1.1e6 two",
    " 1.1e6",
    " 1.1e6 nan",
])
def test_garbled_row(tmp_path, row):
    path = single_pole(tmp_path / "ac.txt")
    lines = path.read_text().splitlines()
    lines[3] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError):
        ac_figures(path)


def test_gain_that_never_falls_3_db(tmp_path):
    path = single_pole(tmp_path / "ac.txt", pole_hz=1e12)
    with pytest.raises(RunError, match="does not fall 3 dB"):
        ac_figures(path)


# run

def deck(name):
    return (CASES / name).read_text()


def test_run_returns_the_figure(tmp_path):
    assert run(deck("divider.sp"), tmp_path) == {"c": {"v": pytest.approx(0.75)}}


@pytest.mark.parametrize("name, message", [("divider_error.sp", "nosuch"), ("divider_nokit.sp", "modelname"),
                                           ("divider_no_end.sp", "no end mark"),
                                           ("divider_unreadable.sp", "unreadable figure")])
def test_run_refused(tmp_path, name, message):
    with pytest.raises(RunError, match=message):
        run(deck(name), tmp_path)


@pytest.mark.parametrize("name", ["divider_no_value.sp", "divider_two_values.sp"])
def test_run_refuses_a_figure_line_of_other_length(tmp_path, name):
    with pytest.raises(RunError):
        run(deck(name), tmp_path)


def test_run_refuses_nan(tmp_path):
    with pytest.raises(RunError):
        run(deck("divider_nan.sp"), tmp_path)


# bench against a second simulation

def resistance(folder, width, length):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert library.is_file(), f"no model library at {library}"
    text = deck("res_high_po.sp").format(library=library, width=width, length=length)
    return run(text, folder)["load"]["ohm"]


def test_bench_load_resistance(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # segments in series, each with a head of its own
    expected = DESIGN.load_segments * resistance(tmp_path / "alone", DESIGN.load_w, DESIGN.load_l)
    cases = [Case("c", DESIGN.i1, DESIGN.i2, ac=False, tran=False)]
    figures = run(bench(DESIGN, CORNER["tt"], cases), tmp_path / "bench")
    assert expected == pytest.approx(3.1e3, rel=0.01)
    assert figures["c"]["load_r"] == pytest.approx(expected, rel=1e-4)


def test_a_crossing_takes_the_kits_files_of_its_set():
    text = decks.models(CORNER["ss_hot_high"])
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include ")]
    names = [Path(path).name for path in includes]
    assert "parameters_fet_ss.spice" in names and "parameters_res_high.spice" in names
    assert "parameters_cap_high.spice" in names and "res_high__cap_high.spice" in names
    assert "res_high__cap_high__lin.spice" in names and "ss.spice" in names
    assert not any("nom" in name or "typical" in name for name in names)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert "parameters_res_low.spice" in decks.models(CORNER["ff_cold_low"])


def test_the_crossings_cover_both_sets_at_every_corner():
    assert len(decks.CROSSINGS) == 2 * len(decks.CORNERS) + 1
    assert (decks.LOW_SUPPLY.process, decks.LOW_SUPPLY.temp, decks.LOW_SUPPLY.vdd) == ("ff", 125, 1.62)
    assert decks.LOW_SUPPLY in decks.CROSSINGS and decks.LOW_SUPPLY.crossing
    for corner in decks.CORNERS:
        for passives in decks.PASSIVE_SETS:
            crossing = CORNER[f"{corner.name}_{passives}"]
            assert (crossing.process, crossing.temp, crossing.passives) == (corner.process, corner.temp, passives)


def test_a_crossing_of_an_unknown_process_or_with_mismatch_fails():
    with pytest.raises(RuntimeError, match="no section nokit"):
        decks.models(decks.Corner("nokit_high", "nokit", 27, "high"))
    with pytest.raises(RuntimeError, match="typical passives only"):
        decks.models(CORNER["tt_high"], seed=1)


def test_a_crossing_runs_with_the_higher_load(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cases = [Case("c", DESIGN.i1, DESIGN.i2, ac=False, tran=False)]
    typical = run(bench(DESIGN, CORNER["tt"], cases), tmp_path / "tt")["c"]["load_r"]
    high = run(bench(DESIGN, CORNER["tt_high"], cases), tmp_path / "high")["c"]["load_r"]
    low = run(bench(DESIGN, CORNER["tt_low"], cases), tmp_path / "low")["c"]["load_r"]
    assert 1.1 < high / typical < 1.2 and 0.8 < low / typical < 0.9
