import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis import budgets, decks, grid, sizing
from analysis.budgets import HOT, SPECIFICATION, specification
from analysis.decks import CORNERS, Design
from analysis.grid import load_length
from analysis.runs import PRODUCTS, Job, execute, headroom, improvement, residual, transfer_headroom, worst_of
from analysis.sizing import violations

CASES = Path(__file__).parent / "cases"

DESIGN = Design(l=1.0, w1=2.0, fingers1=13, w2=2.0, fingers2=7, tail_w=4.0, tail_l=1.0, tail_fingers1=10,
                tail_fingers2=2, ratio=4, i1=0.5e-3, i2=0.1e-3, load_w=1.41, load_l=12.23, vcm=1.1)


# load_length against the kit model

def test_load_length_against_the_kit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert library.is_file(), f"no model library at {library}"
    for segments in (1, 2, 3):
        length = load_length(3.1, segments=segments)
        deck = (CASES / "res_high_po.sp").read_text().format(library=library, width=grid.LOAD_W, length=length)
        ohm = decks.run(deck, tmp_path / str(segments))["load"]["ohm"]
        assert segments * ohm == pytest.approx(3.1e3, rel=0.01)


# cancelling_current

A1 = {"pout_db": -10.0, "p3_db": -60.0}


def a2(residual_db):
    # the residual is A1's product level less A2's
    return {"pout_db": -16.0, "p3_db": -60.0 - residual_db}


def test_residual_of_the_readings():
    assert residual(A1, a2(2.5)) == pytest.approx(2.5)
    assert residual(A1, a2(-1.0)) == pytest.approx(-1.0)


# improvement and worst_of

@pytest.mark.parametrize("composite, expected", [((-55.0, -60.0), 15.0), ((-62.0, -57.0), 15.0)])
def test_improvement_is_the_smaller(composite, expected):
    a1 = {"imd3": {90e6: -40.0, 120e6: -42.0}}
    assert improvement(a1, {"imd3": dict(zip(PRODUCTS, composite))}) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_of_in_both_orders(values):
    figures = {"tt": {"gain_db": values[0]}, "ss_hot": {"gain_db": values[1]}}
    low = "tt" if values[0] < values[1] else "ss_hot"
    high = "ss_hot" if low == "tt" else "tt"
    assert worst_of(figures, "gain_db") == (3.0, low)
    assert worst_of(figures, "gain_db", least=False) == (5.0, high)


# violations

INSIDE = {"gain_db": 7.0, "bw_mhz": 400.0, "imd3_dbc": -60.0, "idd_ma": 1.0, "a1_margin_v": 0.2,
          "headroom1_v": 0.2, "headroom2_v": 0.2, "load_kohm": 2.0, "prediction_db": 1.0, "improvement_db": 20.0,
          "fit_error_db": 0.3, "undercancels": True}


def figures(key, value):
    # grid point 0 inside every budget, point 1 with one figure changed
    return {name: np.array([inside, value if name == key else inside]) for name, inside in INSIDE.items()}


def test_inside_every_budget():
    for corner in CORNERS:
        assert violations(figures("gain_db", 7.0), 1, corner.name) == []


@pytest.mark.parametrize("key, past, inside, label", [
    ("gain_db", 6.49, 6.51, "gain"),
    ("bw_mhz", 299.9, 300.1, "bandwidth"),
    ("imd3_dbc", -51.9, -52.1, "IMD3"),
    ("idd_ma", 1.201, 1.199, "supply"),
    ("improvement_db", 11.99, 12.01, "improvement"),
    ("fit_error_db", 0.71, 0.69, "fit error"),
    ("undercancels", False, True, "A2 overcancels"),
    ("a1_margin_v", 0.099, 0.101, "A1 margin"),
])
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_budget_at_every_corner(key, past, inside, label, corner):
    broken = violations(figures(key, past), 1, corner)
    assert len(broken) == 1 and broken[0].startswith(label)
    assert violations(figures(key, past), 0, corner) == []
    assert violations(figures(key, inside), 1, corner) == []


@pytest.mark.parametrize("key", [key for key in INSIDE if key != "undercancels"])
def test_figure_of_nan_breaks_its_budget(key):
    corner = "tt" if key == "prediction_db" else "ss_cold" if key.startswith("headroom") else "ss_hot"
    assert len(violations(figures(key, math.nan), 1, corner)) == 1


# 1/(2 pi R 160 fF) is 300 MHz at 3.316 kOhm
@pytest.mark.parametrize("key, past, inside, label, corners", [
    ("headroom1_v", 0.049, 0.051, "tail1 headroom", ("ss_cold",)),
    ("headroom2_v", 0.049, 0.051, "tail2 headroom", ("ss_cold",)),
    ("load_kohm", 3.33, 3.30, "R x 160 fF", HOT),
    ("prediction_db", 2.51, 2.49, "prediction", ("tt",)),
])
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_budget_at_its_corners(key, past, inside, label, corners, corner):
    broken = violations(figures(key, past), 1, corner)
    if corner in corners:
        assert len(broken) == 1 and broken[0].startswith(label)
    else:
        assert broken == []
    assert violations(figures(key, inside), 1, corner) == []


# specification read from the project's copy of the locked limits

def test_specification_gives_the_limits_the_search_uses():
    assert (budgets.BANDWIDTH_MHZ, budgets.IMD3_DBC, budgets.IMPROVEMENT_DB) == (300.0, -50.0, 10.0)
    SPEC = budgets.SPEC
    assert SPEC["gain"]["min"] == 6 and SPEC["offset_3sigma"]["max"] == 5


def test_specification_without_a_row_is_refused(tmp_path):
    text = SPECIFICATION.read_text().replace('name = "imd3"', 'name = "imd3_renamed"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="row imd3"):
        specification(path)


def test_missing_or_garbled_specification_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        specification(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(Exception, match="(?i)invalid|expected"):
        specification(tmp_path / "garbled.toml")


# crossings, held to the specification's rows and the budgets of the cancellation

@pytest.mark.parametrize("key, past, inside, label", [
    ("gain_db", 5.99, 6.01, "gain "),
    ("bw_mhz", 299.9, 300.1, "bandwidth "),
    ("imd3_dbc", -51.9, -52.1, "IMD3 "),
    ("fit_error_db", 0.71, 0.69, "fit error "),
    ("undercancels", False, True, "A2 overcancels "),
    ("idd_ma", 2.201, 2.199, "supply_current "),
    ("improvement_db", 9.99, 10.01, "improvement "),
])
@pytest.mark.parametrize("corner", ["ss_hot_low", "ff_hot_high", "tt_cold_high"])
def test_a_crossing_is_held_to_the_specifications_rows(key, past, inside, label, corner):
    values = dict(INSIDE, improvement_db=20.0)
    point = {name: np.array([value, past if name == key else value]) for name, value in values.items()}
    broken = violations(point, 1, corner)
    assert len(broken) == 1 and broken[0].startswith(label) and corner in broken[0]
    point = {name: np.array([value, inside if name == key else value]) for name, value in values.items()}
    assert violations(point, 1, corner) == []


def test_budgets_of_the_corners_are_not_asked_at_a_crossing():
    # a gain between the specification's 6 dB and the budget's 6.5 dB, a supply over the planned 1.2 mA,
    # no A1 margin and a load over the hot budget
    values = dict(INSIDE, gain_db=6.2, idd_ma=1.5, a1_margin_v=0.0, load_kohm=3.5, improvement_db=20.0)
    point = {name: np.array([value]) for name, value in values.items()}
    assert violations(point, 0, "ss_hot_low") == []
    assert len(violations(point, 0, "ss_hot")) == 4


def test_a_figure_of_nan_breaks_a_crossing():
    values = dict(INSIDE, improvement_db=math.nan)
    point = {name: np.array([value]) for name, value in values.items()}
    assert len(violations(point, 0, "ff_hot_high")) == 1




# the tails' headroom of the DC-transfer deck

def test_transfer_headroom_against_the_operating_point_case(tmp_path):
    design = DESIGN.with_(vcm=1.0)
    found = execute(Job(str(tmp_path / "transfers"), design, "ss_cold", transfers=((design.i1, design.i2),)))
    assert "refused" not in found, found
    case = decks.Case("op", design.i1, design.i2, op=True, ac=False, tran=False)
    entry = execute(Job(str(tmp_path / "op"), design, "ss_cold", cases=(case,)))["op"]
    assert "refused" not in entry, entry
    for which in (1, 2):
        assert found["headroom"][0][which - 1] == pytest.approx(headroom(entry, which), abs=2e-3)
        assert 0.0 < abs(headroom(entry, which)) < 1.0


@pytest.mark.parametrize("figures", [{}, {"op_0": {"tail1.vds": 0.3, "tail1.vdsat": 0.1, "tail2.vds": 0.3}},
                                     {"op_1": {"tail1.vds": 0.3, "tail1.vdsat": 0.1, "tail2.vds": 0.3,
                                               "tail2.vdsat": 0.1}}])
def test_transfer_headroom_without_its_operating_point_fails(figures):
    with pytest.raises(decks.RunError):
        transfer_headroom(figures, 0)


def test_transfer_headroom_of_each_tail():
    figures = {"op_0": {"tail1.vds": 0.30, "tail1.vdsat": 0.10, "tail2.vds": 0.25, "tail2.vdsat": 0.20}}
    assert transfer_headroom(figures, 0) == pytest.approx((0.20, 0.05))


# the re-sizing grid around the recorded design

@pytest.mark.parametrize("length", [2.65, 4.15, 12.23])
def test_load_kohm_is_the_inverse_of_load_length(length):
    assert load_length(grid.load_kohm(length)) == pytest.approx(length, abs=0.005)


def test_resizing_designs_lie_around_the_recorded_design():
    designs = list(grid.resizing_designs(DESIGN))
    assert len(designs) == len(grid.RESIZE_TAIL_SHARES) * len(grid.RESIZE_LOAD_SHARES) * len(grid.RESIZE_INPUT_STEPS)
    base_kohm = grid.load_kohm(DESIGN.load_l, DESIGN.load_w, DESIGN.load_segments)
    assert {round(d.i1 / DESIGN.i1, 6) for d in designs} == set(grid.RESIZE_TAIL_SHARES)
    assert {round(d.vcm - DESIGN.vcm, 6) for d in designs} == set(grid.RESIZE_INPUT_STEPS)
    shares = {round(grid.load_kohm(d.load_l, d.load_w, d.load_segments) / base_kohm, 2) for d in designs}
    assert shares == set(grid.RESIZE_LOAD_SHARES)
    assert all(d.i2 / d.i1 == pytest.approx(DESIGN.i2 / DESIGN.i1) for d in designs)
    assert all((d.fingers1, d.fingers2, d.l, d.l2) == (DESIGN.fingers1, DESIGN.fingers2, DESIGN.l, DESIGN.l2)
               for d in designs)


def test_a_search_that_screens_no_candidate_fails(tmp_path, monkeypatch, capsys):
    def nothing(pool, work, log=print):
        raise sizing.SizingError("no candidate could be screened")

    monkeypatch.setattr(sizing, "search", nothing)
    monkeypatch.setattr(sizing, "git_commit", lambda: "0000000")
    assert sizing.main(["--jobs", "1", "--work", str(tmp_path / "work"), "--record", str(tmp_path / "sizing.toml"),
                        "--study", str(tmp_path / "sizing.rst")]) == 1
    assert "sizing: no candidate could be screened" in capsys.readouterr().out
    assert not (tmp_path / "sizing.toml").exists()
