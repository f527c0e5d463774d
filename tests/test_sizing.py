import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis import budgets, decks, grid
from analysis.budgets import HOT, SPECIFICATION, specification
from analysis.decks import CORNERS, Design
from analysis.grid import load_length
from analysis.runs import PRODUCTS, improvement, residual, worst_of
from analysis.sizing import cancelling_current, choose, violations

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


@pytest.mark.parametrize("residuals", [(-5.0, -1.0, 3.0, 7.0), (5.0, 1.0, -3.0, -7.0)])
def test_cancelling_current_between_ladder_steps(residuals):
    currents = (50e-6, 100e-6, 400e-6, 800e-6)
    current, points = cancelling_current(DESIGN, A1, [(i, a2(r)) for i, r in zip(currents, residuals)])

    # a quarter of the way from 100 uA to 400 uA on a log scale
    assert current == pytest.approx(100e-6 * 4 ** 0.25)
    assert [i for i, _ in points] == list(currents)
    assert [r for _, r in points] == pytest.approx(residuals)


@pytest.mark.parametrize("residuals", [(7.0, 3.0, 1.0, 0.5), (-0.5, -1.0, -3.0, -7.0)])
def test_no_cancelling_current(residuals):
    currents = (50e-6, 100e-6, 400e-6, 800e-6)
    current, _ = cancelling_current(DESIGN, A1, [(i, a2(r)) for i, r in zip(currents, residuals)])
    assert current is None


@pytest.mark.parametrize("residuals", [(-5.0, -1.0, 0.0), (5.0, 1.0, 0.0)])
def test_cancelling_current_at_the_last_step(residuals):
    currents = (50e-6, 100e-6, 400e-6)
    current, _ = cancelling_current(DESIGN, A1, [(i, a2(r)) for i, r in zip(currents, residuals)])
    assert current == pytest.approx(400e-6)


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
          "headroom1_v": 0.2, "headroom2_v": 0.2, "load_kohm": 2.0, "prediction_db": 1.0}


def figures(key, value):
    # grid point 0 inside every budget, point 1 with one figure changed
    return {name: np.array([inside, value if name == key else inside]) for name, inside in INSIDE.items()}


def test_inside_every_budget():
    for corner in CORNERS:
        assert violations(figures("gain_db", 7.0), 1, corner.name) == []


@pytest.mark.parametrize("key, past, inside, label", [
    ("gain_db", 6.49, 6.51, "gain"),
    ("bw_mhz", 299.9, 300.1, "bandwidth"),
    ("imd3_dbc", -49.9, -50.1, "IMD3"),
    ("idd_ma", 1.201, 1.199, "supply"),
    ("a1_margin_v", 0.099, 0.101, "A1 margin"),
])
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_budget_at_every_corner(key, past, inside, label, corner):
    broken = violations(figures(key, past), 1, corner)
    assert len(broken) == 1 and broken[0].startswith(label)
    assert violations(figures(key, past), 0, corner) == []
    assert violations(figures(key, inside), 1, corner) == []


@pytest.mark.parametrize("key", list(INSIDE))
def test_figure_of_nan_breaks_its_budget(key):
    corner = "tt" if key == "prediction_db" else "ss_cold" if key.startswith("headroom") else "ss_hot"
    assert len(violations(figures(key, math.nan), 1, corner)) == 1


# 1/(2 pi R 160 fF) is 300 MHz at 3.316 kOhm
@pytest.mark.parametrize("key, past, inside, label, corners", [
    ("headroom1_v", 0.049, 0.051, "tail1 headroom", ("ss_cold",)),
    ("headroom2_v", 0.049, 0.051, "tail2 headroom", ("ss_cold",)),
    ("load_kohm", 3.33, 3.30, "R x 160 fF", HOT),
    ("prediction_db", 2.01, 1.99, "prediction", ("tt",)),
])
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_budget_at_its_corners(key, past, inside, label, corners, corner):
    broken = violations(figures(key, past), 1, corner)
    if corner in corners:
        assert len(broken) == 1 and broken[0].startswith(label)
    else:
        assert broken == []
    assert violations(figures(key, inside), 1, corner) == []


# choose, fed with composite runs whose fits are exact

A1_PRODUCT = 1e-3


def product(share):
    # in-phase part through zero at share 1.0 and a quadrature part that keeps the product at -74 dBc there
    return 1e-3 * (1.0 - share) + 2e-4j


def corner_runs(low, high, worse):
    """Composite runs at the five spreads; gain falls below 6.5 dB under `low`, supply passes 1.2 mA over `high`."""
    a1_imd3 = 20 * math.log10(A1_PRODUCT / 2.0) - (1.0 if worse else 0.0)
    entry = {"a1": {"imd3": {f: a1_imd3 for f in PRODUCTS}, "pout_db": 20 * math.log10(2.0),
                    "products_db": {f: 20 * math.log10(A1_PRODUCT) for f in PRODUCTS}}}
    for k, share in enumerate(grid.SPREAD):
        phasors = {f: 1.0 + 0j for f in decks.TONES}
        phasors.update({f: product(share) for f in PRODUCTS})
        op = {"outp": 1.2, "vdd_current": 1e-3 * (1.1975 + 2.0 * (share - high)), "tail1.vds": 0.3,
              "tail1.vdsat": 0.1, "tail2.vds": 0.3, "tail2.vdsat": 0.1, "a1.vds": 0.8, "a1.vdsat": 0.2,
              "load_r": 2000.0}
        entry[f"c{k}"] = {"phasors": phasors, "gain_db": 6.525 + 10.0 * (share - low), "bw_mhz": 400.0, "op": op}

        # A1 at 6 dB and A2 at 0 dB leave the composite tone at 0 dB, and A2's product is A1's less the composite's
        entry[f"a2_{k}"] = {"pout_db": 0.0,
                            "products_db": {f: 20 * math.log10(A1_PRODUCT - abs(product(share))) for f in PRODUCTS}}
    return entry


def corners(low, high, worse):
    return {corner.name: corner_runs(low, high, corner.name == worse) for corner in CORNERS}


def expected_improvement(share):
    return 20 * math.log10(A1_PRODUCT / 2.0) - 1.0 - 20 * math.log10(abs(product(share)))


@pytest.mark.parametrize("low, high, share", [(0.9, 1.1, 1.0), (0.85, 0.95, 0.95), (1.05, 1.15, 1.05)])
@pytest.mark.parametrize("worse", ["tt", "fs_hot"])
def test_choose_takes_the_greatest_improvement_that_meets_every_budget(low, high, share, worse):
    best, _ = choose(DESIGN, corners(low, high, worse))
    assert best is not None and best.broken == []
    assert best.share == pytest.approx(share)
    assert best.worst_corner == worse
    assert best.worst_improvement == pytest.approx(expected_improvement(share), abs=1e-6)
    assert best.design.i2 == pytest.approx(DESIGN.i2 * share)


def test_choose_with_no_point_inside_every_budget():
    best, least = choose(DESIGN, corners(1.05, 0.95, "tt"))
    assert best is None
    assert least is not None and least.broken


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


# crossings of the passive sets, held to the specification's rows

@pytest.mark.parametrize("key, past, inside, label", [
    ("gain_db", 5.99, 6.01, "gain "),
    ("bw_mhz", 299.9, 300.1, "bandwidth "),
    ("imd3_dbc", -49.9, -50.1, "imd3 "),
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


def test_the_verification_runs_at_the_corners_of_stage_two(monkeypatch, tmp_path):
    from analysis import sizing
    design = grid.designs().__next__()
    corners = decks.CORNERS + decks.CROSSINGS
    seen = {}

    def stage_two(candidates, pool, work, corners):
        seen["stage_two"] = corners
        return [(design, {corner.name: {} for corner in corners})]

    def verify(designs, pool, work, corners):
        seen["verify"] = corners
        return [(design, {corner.name: {"improvement_db": 15.0} for corner in corners}, [])]

    monkeypatch.setattr(sizing, "stage_two", stage_two)
    monkeypatch.setattr(sizing, "choose", lambda design, runs: (sizing.Choice(design, 1.0, 15.0, "tt"), None))
    monkeypatch.setattr(sizing, "verify", verify)
    monkeypatch.setattr(sizing, "verified_violations", lambda figures: [])
    sizing.corners_and_verification([design], None, tmp_path, corners, log=lambda text: None)
    assert seen["stage_two"] == corners and seen["verify"] == corners


class CannedPool:
    """Readings of the composite's operating point by corner, in place of ngspice runs."""

    def __init__(self, rows):
        self.rows = rows

    def map(self, jobs):
        return [{"composite": self.rows(job.design, job.corner)} for job in jobs]


def composite_row(gain_db=7.5, a1_vds=0.6, tail_vds=0.3):
    op = {"a1.vds": a1_vds, "a1.vdsat": 0.1, "tail1.vds": tail_vds, "tail1.vdsat": 0.1, "tail2.vds": tail_vds,
          "tail2.vdsat": 0.1}
    return {"gain_db": gain_db, "op": op}


def test_the_resizing_screen_asks_the_rows_of_each_corner_and_ranks_by_the_hot_high_margin(tmp_path):
    from analysis import sizing
    base = next(grid.designs())
    designs = [base.with_(vcm=1.0), base.with_(vcm=1.1), base.with_(vcm=1.2), base.with_(vcm=1.3)]

    def rows(design, corner):
        if design.vcm == 1.2 and corner == "ss_hot_low":
            return composite_row(gain_db=5.99)
        if design.vcm == 1.3 and corner == "ss_hot":
            return composite_row(gain_db=6.49)
        if corner in sizing.RESIZE_RANKED:
            # no budget at the ranking crossings: a gain under the row and a small margin are kept
            return composite_row(gain_db=5.0, a1_vds=0.3 if design.vcm == 1.0 else 0.5)
        return composite_row()

    results = sizing.resize_screen(designs, CannedPool(rows), tmp_path)
    assert [broken for _, _, broken in results][:2] == [[], []]
    assert results[2][2] == ["gain 5.99 dB at ss_hot_low"] and results[3][2] == ["gain 6.49 dB at ss_hot"]
    ranks = [rank for _, rank, _ in results]
    assert ranks[1] > ranks[0]
    assert ranks[0] == pytest.approx(0.3 - 0.1 - 10 ** (5.0 / 20) * 0.05 - 0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_resizing_screen_takes_the_smaller_margin_of_the_two_crossings(tmp_path, order):
    from analysis import sizing
    design = next(grid.designs())
    margins = dict(zip(sizing.RESIZE_RANKED, [(0.4, 0.6)[k] for k in order]))

    def rows(design, corner):
        return composite_row(a1_vds=margins.get(corner, 0.6))

    (_, rank, broken), = sizing.resize_screen([design], CannedPool(rows), tmp_path)
    assert broken == [] and rank == pytest.approx(0.4 - 0.1 - 10 ** (7.5 / 20) * 0.05 - 0.05)


def test_the_resizing_screen_drops_a_run_that_cannot_be_read(tmp_path):
    from analysis import sizing

    class Refusing:
        def map(self, jobs):
            return [{"refused": "ngspice failed"} for _ in jobs]

    (_, rank, broken), = sizing.resize_screen([next(grid.designs())], Refusing(), tmp_path)
    assert rank == -math.inf and broken and "ngspice failed" in broken[0]


@pytest.mark.parametrize("corner, row, expected", [
    ("ss_cold", composite_row(tail_vds=0.149), ["tail1 headroom 0.049 V", "tail2 headroom 0.049 V"]),
    ("ss_cold", composite_row(tail_vds=0.151), []),
    ("fs_hot", composite_row(a1_vds=0.25 + 10 ** (7.5 / 20) * 0.05 - 0.001), ["A1 margin 0.099 V at fs_hot"]),
    ("fs_hot", composite_row(a1_vds=0.25 + 10 ** (7.5 / 20) * 0.05 + 0.001), []),
    ("ss_hot_low", composite_row(a1_vds=0.25 + 10 ** (7.5 / 20) * 0.05 - 0.001), []),
])
def test_the_resizing_screen_holds_headroom_and_margin_at_the_corners_only(tmp_path, corner, row, expected):
    from analysis import sizing

    def rows(design, name):
        return row if name == corner else composite_row()

    (_, _, broken), = sizing.resize_screen([next(grid.designs())], CannedPool(rows), tmp_path)
    assert broken == expected
