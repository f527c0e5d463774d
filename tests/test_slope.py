import re
import shutil
import subprocess
import sys
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from analysis import decks, slope
from analysis.slope import CASES, STEP_DB, STEPS, SlopeError, fit_case, level_db, record_path
from conftest import damaged, two_tone_record, write_record

ROOT = Path(__file__).resolve().parent.parent
CASE_FILES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches/slope.sp"
GAIN_DB = 8.0
TOP_IMD3 = {"a1": -45.0, "a2": -39.0, "composite": -69.0}
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


@lru_cache(maxsize=None)
def unit_record(lower_dbc, upper_dbc, floor_dbc):
    return two_tone_record(lower_dbc, upper_dbc, floor_dbc, periods=3)


def sweep_folder(folder, bends=None, floor_dbc=-130.0):
    """The 15 records of a run with every product on an exact 3:1 line.

    bends maps (case, "lower" or "upper") to a rise in dB of that product at the top step only.
    """
    bends = bends or {}
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        for step in range(STEPS):
            lower = upper = TOP_IMD3[case] - 2 * STEP_DB * step
            if step == 0:
                lower += bends.get((case, "lower"), 0.0)
                upper += bends.get((case, "upper"), 0.0)
            t, v = unit_record(lower, upper, floor_dbc)
            write_record(record_path(folder, case, step), t, v * 10 ** ((level_db(step) + GAIN_DB) / 20))
    return folder


def post(monkeypatch, capsys, folder):
    """Runs the post script's main on a folder; returns its exit code, figures and complaint."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = slope.main()
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match[1]] = float(match[2])
    return code, figures, err


# figures of exact lines

def test_exact_lines_give_no_fit_error(tmp_path, monkeypatch, capsys):
    code, figures, _ = post(monkeypatch, capsys, sweep_folder(tmp_path))
    assert code == 0
    assert sorted(figures) == sorted([f"fit_error_{case}_db" for case in CASES] +
                                     [f"free_slope_{case}_{side}" for case in CASES for side in ("lower", "upper")])
    for case in CASES:
        assert figures[f"fit_error_{case}_db"] == pytest.approx(0.0, abs=2e-4)
        assert figures[f"free_slope_{case}_lower"] == pytest.approx(3.0, abs=2e-4)
        assert figures[f"free_slope_{case}_upper"] == pytest.approx(3.0, abs=2e-4)


@pytest.mark.parametrize("bend", [1.24, 1.26])
def test_bend_at_the_top_either_side_of_1_db(tmp_path, monkeypatch, capsys, bend):
    # a product raised by d at the top of five points lifts the fixed line by d / 5 there, so the
    # fit misses by 4 d / 5; the free slope rises by d times 5 / 62.5 over the offsets 0 to -10 dB
    bends = {("composite", "lower"): bend, ("composite", "upper"): bend}
    code, figures, _ = post(monkeypatch, capsys, sweep_folder(tmp_path, bends))
    assert code == 0
    assert figures["fit_error_composite_db"] == pytest.approx(0.8 * bend, abs=2e-4)
    assert (figures["fit_error_composite_db"] > 1.0) == (bend > 1.25)
    assert figures["free_slope_composite_lower"] == pytest.approx(3.0 + 0.08 * bend, abs=2e-4)
    assert figures["fit_error_a1_db"] == pytest.approx(0.0, abs=2e-4)
    assert figures["fit_error_a2_db"] == pytest.approx(0.0, abs=2e-4)


@pytest.mark.parametrize("worse, other", [("lower", "upper"), ("upper", "lower")])
def test_the_worse_product_is_reported_in_either_order(tmp_path, monkeypatch, capsys, worse, other):
    bends = {("a2", worse): -1.0, ("a2", other): 0.5}
    code, figures, _ = post(monkeypatch, capsys, sweep_folder(tmp_path, bends))
    assert code == 0
    assert figures["fit_error_a2_db"] == pytest.approx(0.8, abs=2e-4)
    assert figures[f"free_slope_a2_{worse}"] == pytest.approx(2.92, abs=2e-4)
    assert figures[f"free_slope_a2_{other}"] == pytest.approx(3.04, abs=2e-4)


@pytest.mark.parametrize("margin, refused", [(19.0, True), (21.0, False)])
def test_a_product_near_the_floor_is_refused(tmp_path, monkeypatch, capsys, margin, refused):
    # the composite's bottom step stands 20 dB under its top, at -89 dBc
    floor = TOP_IMD3["composite"] - 2 * STEP_DB * (STEPS - 1) - margin
    code, figures, err = post(monkeypatch, capsys, sweep_folder(tmp_path, floor_dbc=floor))
    if refused:
        assert code != 0 and not figures
        assert "case composite, step 4" in err and "above the floor" in err
    else:
        assert code == 0
        assert figures["fit_error_composite_db"] == pytest.approx(0.0, abs=2e-4)


# inputs that cannot be read

@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    return sweep_folder(tmp_path_factory.mktemp("clean"))


def test_a_missing_record_fails(clean_folder, tmp_path, monkeypatch, capsys):
    folder = damaged(clean_folder, tmp_path)
    record_path(folder, "a1", 2).unlink()
    code, figures, err = post(monkeypatch, capsys, folder)
    assert code != 0 and not figures
    assert "case a1, step 2" in err and "no record" in err


@pytest.mark.parametrize("name, message", [("garbled_record.txt", "not a row of numbers"),
                                           ("ragged_record.txt", "columns where"),
                                           ("nan_record.txt", "not finite"),
                                           ("short_record.txt", "too short")])
def test_a_garbled_record_fails(clean_folder, tmp_path, monkeypatch, capsys, name, message):
    folder = damaged(clean_folder, tmp_path)
    shutil.copy(CASE_FILES / name, record_path(folder, "composite", 0))
    code, figures, err = post(monkeypatch, capsys, folder)
    assert code != 0 and not figures
    assert "case composite, step 0" in err and message in err


def test_an_empty_record_fails(clean_folder, tmp_path, monkeypatch, capsys):
    folder = damaged(clean_folder, tmp_path)
    record_path(folder, "a2", 4).write_text("")
    code, figures, err = post(monkeypatch, capsys, folder)
    assert code != 0 and not figures
    assert "case a2, step 4" in err


def test_a_record_cut_short_fails(clean_folder, tmp_path, monkeypatch, capsys):
    folder = damaged(clean_folder, tmp_path)
    path = record_path(folder, "a1", 0)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:5000]))
    code, figures, err = post(monkeypatch, capsys, folder)
    assert code != 0 and not figures
    assert "case a1, step 0" in err and "not coherent" in err


def test_no_run_folder_fails(tmp_path, monkeypatch, capsys):
    code, figures, err = post(monkeypatch, capsys, tmp_path / "absent")
    assert code != 0 and not figures and "no run folder" in err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert slope.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_script_runs_from_the_project_root(clean_folder):
    result = subprocess.run([sys.executable, "benches/slope_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(clean_folder), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "fit_error_composite_db = 0.0000" in result.stdout.splitlines()


def test_the_script_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, "benches/slope_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert result.returncode != 0
    assert not result.stdout and "no record" in result.stderr


# levels of the sweep

def readings(levels, bend=0.0, first=90e6):
    """Stand-in readings on exact 3:1 lines; the lower product rises by bend at 0 dB below tone_peak."""
    top = level_db(0)
    result = {}
    for level in levels:
        lower = 3 * level - 60.0 + (bend if abs(level - top) < 1e-9 else 0.0)
        products = {90e6: lower, 120e6: 3 * level - 60.0}
        if first != 90e6:
            products = dict(reversed(products.items()))
        result[level] = SimpleNamespace(fundamental_db=level + GAIN_DB, products_db=products)
    return result


SWEEP = [level_db(step) for step in range(STEPS)]


@pytest.mark.parametrize("order", [SWEEP, SWEEP[::-1], [SWEEP[k] for k in (2, 0, 4, 1, 3)]])
@pytest.mark.parametrize("first", [90e6, 120e6])
def test_levels_and_products_in_any_order(order, first):
    fit = fit_case(readings(order, bend=1.0, first=first))
    assert fit.fit_error_db == pytest.approx(0.8)
    assert fit.fits[90e6].free_slope == pytest.approx(3.08)
    assert fit.fits[120e6].free_slope == pytest.approx(3.0)
    assert fit.fits[90e6].reference_db == pytest.approx(level_db(0))


@pytest.mark.parametrize("levels, message", [
    (SWEEP[:-1], "not the 5 steps"),
    (SWEEP[1:], "not the 5 steps"),
    (SWEEP[:-1] + [level_db(0) - 6.0206], "not the 5 steps"),
    ([level + 6.0206 for level in SWEEP], "not the 5 steps"),
    ([], "levels none dB"),
])
def test_a_missing_or_wrong_level_is_refused(levels, message):
    with pytest.raises(SlopeError, match=message):
        fit_case(readings(levels))


def test_a_missing_product_is_refused():
    sweep = readings(SWEEP)
    del sweep[level_db(3)].products_db[120e6]
    with pytest.raises(SlopeError, match="no product at 120 MHz"):
        fit_case(sweep)


def test_levels_step_2p5_db_down_from_tone_peak():
    assert SWEEP == pytest.approx([-26.0206, -28.5206, -31.0206, -33.5206, -36.0206], abs=1e-4)
    assert SWEEP[0] - SWEEP[-1] == pytest.approx(10.0)


# deck

def test_deck_sweeps_the_levels_of_the_post_script():
    deck = DECK.read_text()
    assert re.search(r"^\.param amplitude=\{tone_peak \* pwr\(10, -2\.5 \* step / 20\)\}$", deck, re.M)
    assert STEP_DB == 2.5
    assert re.search(r"^\s*foreach step (.*)$", deck, re.M)[1].split() == [str(k) for k in reversed(range(STEPS))]
    for case in CASES:
        assert f"wrdata {case}_$step$suffix out" in deck


def test_deck_keeps_the_grid_and_options_of_the_sizing_runs():
    deck = DECK.read_text()
    step = decks.PERIOD / decks.POINTS
    transients = re.findall(r"^\s*tran (\S+) (\S+) (\S+) (\S+)$", deck, re.M)
    assert len(transients) == 3
    for transient in transients:
        assert [float(word) for word in transient] == pytest.approx([step, decks.SETTLE + decks.PERIOD, 0, step],
                                                                     rel=1e-12)
    assert ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear" in deck
    tones = sorted({float(word) for word in re.findall(r"sin\(\S+ \{[^}]*\} (\S+)\)", deck)})
    assert tones == list(decks.TONES)
    assert np.count_nonzero([line.startswith("linearize v(outp) v(outn)") for line in
                             map(str.strip, deck.splitlines())]) == 3
