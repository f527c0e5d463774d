import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from analysis import budgets, report, sizing
from analysis.decks import CORNERS, Design
from analysis.runs import label
from analysis.report import ReportError, _f, budget_rows, corner_rows, read_inputs, save_inputs, table, write_saved

CASES = Path(__file__).parent / "cases"
STUDY_INPUTS = CASES / "sizing_study.json"
STUDY = CASES / "sizing_study.rst"

DESIGN = Design(l=1.0, w1=2.0, fingers1=13, w2=2.0, fingers2=7, tail_w=4.0, tail_l=1.0, tail_fingers1=10,
                tail_fingers2=2, ratio=4, i1=0.5e-3, i2=0.1e-3, load_w=1.41, load_l=12.23, vcm=1.1)


# the page from saved study inputs

def test_saved_study_renders_byte_for_byte(tmp_path):
    write_saved(STUDY_INPUTS, tmp_path / "sizing.rst")
    assert (tmp_path / "sizing.rst").read_bytes() == STUDY.read_bytes()


def test_sizing_saves_the_inputs_of_the_page_it_writes(tmp_path, monkeypatch):
    design, figures, results, run = read_inputs(STUDY_INPUTS)
    kept = ("search", "crossings", "screened", "verified")
    searched = {key: value for key, value in results.items() if key not in kept}
    every = dict(figures, **results["crossings"])
    chosen, = [item for item in results["verified"] if item["label"] == label(design)]
    tier = {text: tier for tier, text in sizing.TIERS.items()}[chosen["tier"]]
    pick = (design, every, chosen["broken"], chosen["least"], chosen["text"], tier)
    monkeypatch.setattr(sizing, "search", lambda pool, work: (results["search"], [], pick, []))
    monkeypatch.setattr(sizing, "candidate_lists", lambda screened, verified: {
        "screened": results["screened"], "verified": results["verified"]})
    monkeypatch.setattr(sizing, "study_of", lambda design, figures, pool, work: copy.deepcopy(searched))
    monkeypatch.setattr(sizing, "git_commit", lambda: run["commit"])
    monkeypatch.setattr(sizing, "ngspice_version", lambda: run["ngspice"])
    assert sizing.main(["--jobs", str(run["jobs"]), "--work", str(tmp_path / "work"), "--record",
                        str(tmp_path / "sizing.toml"), "--study", str(tmp_path / "sizing.rst"),
                        "--study-inputs", str(tmp_path / "inputs.json")]) == 0
    assert (tmp_path / "sizing.rst").read_bytes() == STUDY.read_bytes()
    write_saved(tmp_path / "inputs.json", tmp_path / "again.rst")
    assert (tmp_path / "again.rst").read_bytes() == STUDY.read_bytes()


def test_unread_figures_print_as_not_read(tmp_path):
    design, figures, results, run = read_inputs(STUDY_INPUTS)
    results["depth"][0].update(residual_db=None, improvement_db=None, imd3_dbc=None, predicted_dbc=None, error_db=None)
    results["common_mode"][0].update(out_v=None, a1_margin_v=None, gain_db=None, imd3_dbc=None, improvement_db=None)
    report.write(tmp_path / "sizing.rst", design, figures, results, run)
    # the recorded study has unread figures of its own, at input common modes where no run could be read
    before = STUDY.read_text().count("     - not read\n")
    assert (tmp_path / "sizing.rst").read_text().count("     - not read\n") == before + 10


# saving and reading study inputs

def test_inputs_keep_every_value(tmp_path):
    figures = {"tt": {"gain_db": np.float64(6.123456789012345), "count": np.int64(3), "read": np.bool_(True),
                      "missing": math.nan, "op": {"outp": 1.2}}}
    results = {"search": [("Stage", 144, 72, 144)], "coefficients": {1: 2.5, 3: -0.25}, "window": [1.1, 1.2]}
    run = {"commit": "abcdef0", "ngspice": "45", "jobs": 4}
    save_inputs(tmp_path / "inputs.json", DESIGN, figures, results, run)
    design, read_figures, read_results, read_run = read_inputs(tmp_path / "inputs.json")
    assert design == DESIGN and read_run == run
    tt = read_figures["tt"]
    assert tt["gain_db"] == 6.123456789012345 and type(tt["gain_db"]) is float
    assert tt["count"] == 3 and type(tt["count"]) is int and tt["read"] is True and math.isnan(tt["missing"])
    assert read_results["search"] == [["Stage", 144, 72, 144]] and read_results["coefficients"] == {"1": 2.5, "3": -0.25}
    assert json.loads((tmp_path / "inputs.json").read_text())["generator"] == report.GENERATOR


def test_an_array_is_not_saved(tmp_path):
    with pytest.raises(TypeError, match="ndarray"):
        save_inputs(tmp_path / "inputs.json", DESIGN, {"tt": {"gain_db": np.array([6.0, 6.1])}}, {}, {})


def saved(tmp_path, **change):
    inputs = {"generator": report.GENERATOR, "design": DESIGN.record(), "figures": {}, "results": {}, "run": {}}
    inputs.update(change)
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(inputs))
    return path


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ReportError, match="No such file"):
        read_inputs(tmp_path / "none.json")


@pytest.mark.parametrize("text", ['{"generator": "x", "design": {', "", "\udcff"])
def test_garbled_inputs_fail(tmp_path, text):
    path = tmp_path / "inputs.json"
    path.write_bytes(text.encode("utf-8", "surrogateescape"))
    with pytest.raises(ReportError, match="inputs.json"):
        read_inputs(path)


@pytest.mark.parametrize("key", report.INPUTS)
def test_inputs_without_a_key_fail(tmp_path, key):
    path = saved(tmp_path)
    inputs = json.loads(path.read_text())
    del inputs[key]
    path.write_text(json.dumps(inputs))
    with pytest.raises(ReportError, match="need the keys"):
        read_inputs(path)


def test_inputs_that_are_not_a_table_fail(tmp_path):
    (tmp_path / "inputs.json").write_text("[1, 2]")
    with pytest.raises(ReportError, match="need the keys"):
        read_inputs(tmp_path / "inputs.json")


@pytest.mark.parametrize("design", [{**DESIGN.record(), "width": 2.0},
                                    {key: value for key, value in DESIGN.record().items() if key != "l"}])
def test_inputs_with_a_wrong_design_fail(tmp_path, design):
    with pytest.raises(ReportError, match="design"):
        read_inputs(saved(tmp_path, design=design))


# the table writer and its cells

def test_table():
    assert table(["Corner", "Gain (dB)"], [["tt", "6.10"], ["ss_hot", "not read"]], widths=[1, 2]) == (
        ".. list-table::\n   :header-rows: 1\n   :widths: 1 2\n\n   * - Corner\n     - Gain (dB)\n"
        "   * - tt\n     - 6.10\n   * - ss_hot\n     - not read\n")


@pytest.mark.parametrize("value, places, text", [
    (None, 2, "not read"),
    (-1.26, 1, "\u22121.3"),
    (1.26, 1, "1.3"),
    (np.float64(-0.5), 2, "\u22120.50"),
    (-1.5e-3, 4, "\u22120.0015"),
    (16, 2, "16"),
    ("ss_cold", 0, "ss_cold"),
])
def test_cell(value, places, text):
    assert _f(value, places) == text


@pytest.mark.parametrize("order", [1, -1])
def test_corner_rows_follow_the_corners(order):
    figures = {corner.name: {"gain_db": float(k), "bw_mhz": None} for k, corner in enumerate(CORNERS[::order])}
    rows = corner_rows(figures, [("gain_db", 1), ("bw_mhz", 0)])
    assert [row[0] for row in rows] == [corner.name for corner in CORNERS]
    assert rows[0][1:] == [f"{figures['tt']['gain_db']:.1f}", "not read"]


def test_corner_rows_without_a_corner_fail():
    figures = {corner.name: {"gain_db": 6.0} for corner in CORNERS if corner.name != "fs_hot"}
    with pytest.raises(KeyError, match="fs_hot"):
        corner_rows(figures, [("gain_db", 1)])


def test_corner_rows_without_a_figure_fail():
    figures = {corner.name: {"gain_db": 6.0} for corner in CORNERS}
    with pytest.raises(KeyError, match="bw_mhz"):
        corner_rows(figures, [("gain_db", 1), ("bw_mhz", 0)])


@pytest.mark.xfail(strict=True, reason="known miss: the Budgets table names the headroom corner and the 160 fF of "
                                       "the R budget as text instead of taking them from analysis.budgets")
def test_budget_rows_follow_the_budgets(monkeypatch):
    design, figures, results, _ = read_inputs(STUDY_INPUTS)
    monkeypatch.setattr(budgets, "HEADROOM_CORNER", "tt_cold")
    monkeypatch.setattr(budgets, "BUDGET_CAPACITANCE_FF", 200.0)
    rows = budget_rows(design, figures, results)
    headroom = next(row for row in rows if row[0].startswith("Tail 1 headroom"))
    hot = next(row for row in rows if row[0].startswith("R at 125 C"))
    assert headroom[1].endswith("at tt_cold") and "200 fF" in hot[0]


def test_a_resizing_run_writes_its_search_and_the_crossings(tmp_path):
    design, figures, results, run = read_inputs(STUDY_INPUTS)
    results["resizing"] = {"base": "l1_m1_a20_b12_i500_r4p86_v1p1_t4"}
    report.write(tmp_path / "sizing.rst", design, figures, results, run)
    text = (tmp_path / "sizing.rst").read_text()
    assert "recorded design l1_m1_a20_b12_i500_r4p86_v1p1_t4" in text
    assert "A1 and A2 fingers of 2 um" not in text
    section = text.split("\nCrossings\n---------\n")[1].split("\nBudgets\n")[0]
    assert section.count("   * - ") == 1 + len(sizing.CROSSINGS) and "   * - ff_hot_1v62\n" in section


def test_a_run_without_a_crossing_fails(tmp_path):
    design, figures, results, run = read_inputs(STUDY_INPUTS)
    results["crossings"] = {}
    with pytest.raises(KeyError):
        report.write(tmp_path / "sizing.rst", design, figures, results, run)


def test_the_study_page_is_the_search_runs(tmp_path):
    write_saved(STUDY_INPUTS, tmp_path / "sizing.rst")
    assert (tmp_path / "sizing.rst").read_bytes() == (Path(__file__).parent.parent / "doc/sizing.rst").read_bytes()
