import math

import numpy as np
import pytest

from analysis import screen
from analysis.runs import PRODUCTS
from analysis.screen import ScreenError

X = np.linspace(-0.12, 0.12, 121)


def cubic(c1, c3, c5=0.0):
    return np.column_stack([X, c1 * X + c3 * X**3 + c5 * X**5])


# the memoryless two-tone against a hand calculation

def test_two_tone_of_a_cubic_against_the_hand_calculation():
    c1, c3, a = 2.0, -20.0, 0.05
    reading = screen.two_tone(cubic(c1, c3), a)

    # each product is 3/4 c3 a^3, each tone c1 a compressed by 9/4 c3 a^3
    tone = c1 * a + 9 / 4 * c3 * a**3
    expected = 20 * math.log10(abs(0.75 * c3 * a**3) / tone)
    for f in PRODUCTS:
        assert reading.imd3_dbc[f] == pytest.approx(expected, abs=0.01)


def test_gain_of_the_transfer():
    assert screen.gain_db(cubic(2.0, -20.0)) == pytest.approx(20 * math.log10(2.0), abs=1e-3)


# the residual's sign and fit error, A1's product of either sign

@pytest.mark.parametrize("a1_c3", [-20.0, 20.0])
@pytest.mark.parametrize("share, undercancels", [(0.75, True), (1.25, False)])
def test_sign_of_the_residual(a1_c3, share, undercancels):
    figures = screen.corner_figures(cubic(2.0, a1_c3), cubic(1.5, a1_c3 * (1 - share)))
    assert figures["undercancels"] is undercancels

    # a quarter of A1's product on three quarters of its gain, less the compression of either sign
    assert figures["improvement_db"] == pytest.approx(20 * math.log10(4 * 1.5 / 2.0), abs=0.8)


def test_fifth_order_bends_the_fit():
    straight = screen.corner_figures(cubic(2.0, -20.0), cubic(1.5, -5.0))
    bent = screen.corner_figures(cubic(2.0, -20.0), cubic(1.5, -5.0, 400.0))
    assert straight["fit_error_db"] < 0.1
    assert bent["fit_error_db"] > 0.7


# margins against each budget, a case just past and just inside

INSIDE = {"improvement_db": 20.0, "imd3_dbc": -60.0, "gain_db": 7.0, "fit_error_db": 0.3, "undercancels": True,
          "prediction_db": 1.0}


@pytest.mark.parametrize("key, past, inside, corner", [
    ("improvement_db", 11.99, 12.01, "tt"),
    ("improvement_db", 9.99, 10.01, "ss_hot_low"),
    ("imd3_dbc", -51.99, -52.01, "ff_cold"),
    ("gain_db", 6.49, 6.51, "ss_hot"),
    ("gain_db", 5.99, 6.01, "ff_hot_1v62"),
    ("fit_error_db", 0.71, 0.69, "ff_cold"),
    ("prediction_db", 2.51, 2.49, "tt"),
    ("headroom1_v", 0.0499, 0.0501, "ss_cold"),
    ("headroom2_v", 0.0499, 0.0501, "ss_cold"),
])
def test_margin_just_past_and_inside(key, past, inside, corner):
    assert screen.least({corner: dict(INSIDE, **{key: past})})[0] < 0
    assert screen.least({corner: dict(INSIDE, **{key: inside})})[0] > 0


def test_an_overcancelled_corner_has_no_margin():
    assert screen.least({"tt": dict(INSIDE, undercancels=False)})[0] == -math.inf


def test_a_figure_that_is_not_a_number_has_no_margin():
    assert screen.least({"tt": dict(INSIDE, fit_error_db=math.nan)})[0] == -math.inf


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_least_takes_the_smaller_margin_in_both_orders(order):
    values = {"tt": 13.0, "ff_cold": 12.5}
    table = {name: dict(INSIDE, improvement_db=values[name]) for name in order}
    least, text = screen.least(table)
    assert least == pytest.approx(0.5) and "ff_cold" in text


def test_least_of_no_corner_fails():
    with pytest.raises(ScreenError):
        screen.least({})


# the null, the last turn to A1's sign going up in current

def test_null_between_currents():
    a1 = cubic(2.0, -20.0)
    tables = [cubic(1.5, 10.0), cubic(1.5, 5.0), cubic(1.5, -5.0), cubic(1.5, -10.0)]
    assert screen.null([1.0, 2.0, 3.0, 4.0], a1, tables) == pytest.approx(math.sqrt(6.0), rel=1e-3)


def test_null_takes_the_last_turn():
    a1 = cubic(2.0, -20.0)
    tables = [cubic(1.5, -5.0), cubic(1.5, 5.0), cubic(1.5, -5.0)]
    assert screen.null([1.0, 2.0, 3.0], a1, tables) == pytest.approx(math.sqrt(6.0), rel=1e-3)


def test_no_null():
    a1 = cubic(2.0, -20.0)
    assert screen.null([1.0, 2.0], a1, [cubic(1.5, -5.0), cubic(1.5, -4.0)]) is None
    assert screen.null([1.0, 2.0], a1, [cubic(1.5, 5.0), cubic(1.5, 4.0)]) is None


# inputs that cannot be read

@pytest.mark.parametrize("table", [
    np.zeros((0, 2)),
    np.column_stack([X, X, X]),
    np.column_stack([X, np.where(X > 0, np.nan, X)]),
    np.column_stack([X[::-1], X]),
    np.column_stack([X / 10, X]),
])
def test_a_garbled_transfer_fails(table):
    with pytest.raises(ScreenError):
        screen.two_tone(table)


def test_null_with_falling_currents_fails():
    with pytest.raises(ScreenError):
        screen.null([2.0, 1.0], cubic(2.0, -20.0), [cubic(1.5, 5.0), cubic(1.5, -5.0)])


def test_headroom_is_carried_into_the_figures():
    figures = screen.corner_figures(cubic(2.0, -20.0), cubic(1.5, -5.0), headroom=(0.08, 0.12))
    assert (figures["headroom1_v"], figures["headroom2_v"]) == (0.08, 0.12)
    assert "headroom1_v" not in screen.corner_figures(cubic(2.0, -20.0), cubic(1.5, -5.0))


@pytest.mark.parametrize("headroom", [(0.1,), (0.1, math.nan), (0.1, 0.2, 0.3)])
def test_garbled_headroom_fails(headroom):
    with pytest.raises(ScreenError):
        screen.corner_figures(cubic(2.0, -20.0), cubic(1.5, -5.0), headroom=headroom)


# the rank: budgets first, then the specification's rows in their own units

@pytest.mark.parametrize("key, past, inside", [
    ("improvement_db", 9.99, 10.01),
    ("imd3_dbc", -49.99, -50.01),
    ("gain_db", 5.99, 6.01),
    ("fit_error_db", 1.01, 0.99),
    ("prediction_db", 3.01, 2.99),
    ("bw_mhz", 299.0, 301.0),
    ("idd_ma", 2.21, 2.19),
])
def test_row_just_past_and_inside(key, past, inside):
    base = dict(INSIDE, bw_mhz=400.0, idd_ma=1.0)
    assert min(screen.row_margins(dict(base, **{key: past}), "tt"))[0] < 0
    assert min(screen.row_margins(dict(base, **{key: inside}), "tt"))[0] > 0


def test_rank_of_a_candidate_that_holds_every_budget():
    tier, margin, text = screen.rank({"tt": dict(INSIDE)})
    assert tier == screen.HOLDS_BUDGETS and margin == pytest.approx(1.0) and "gain" in text


def test_rank_of_a_broken_budget_is_over_the_rows():
    tier, margin, text = screen.rank({"tt": dict(INSIDE, fit_error_db=0.8)})
    assert tier == screen.MEETS_ROWS and margin == pytest.approx(0.2) and "fit error" in text


def test_rank_of_a_missed_row():
    tier, margin, text = screen.rank({"tt": dict(INSIDE, gain_db=5.9)})
    assert tier == screen.MISSES_A_ROW and margin == pytest.approx(-0.1) and "gain" in text


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_rank_takes_the_smaller_row_margin_in_both_orders(order):
    fits = {"tt": 0.75, "ff_cold": 0.9}
    tier, margin, text = screen.rank({name: dict(INSIDE, fit_error_db=fits[name]) for name in order})
    assert tier == screen.MEETS_ROWS and margin == pytest.approx(0.1) and "ff_cold" in text


def test_rank_with_budgets_broken_elsewhere_is_over_the_rows():
    tier, margin, _ = screen.rank({"tt": dict(INSIDE)}, budgets_held=False)
    assert tier == screen.MEETS_ROWS and margin == pytest.approx(0.7)


def test_rank_of_a_figure_that_is_not_a_number_misses_a_row():
    tier, margin, _ = screen.rank({"tt": dict(INSIDE, gain_db=math.nan)})
    assert tier == screen.MISSES_A_ROW and margin == -math.inf


def test_ranks_order_budgets_before_rows():
    held = screen.rank({"tt": dict(INSIDE, gain_db=6.51)})
    rows = screen.rank({"tt": dict(INSIDE, fit_error_db=0.71)})
    missed = screen.rank({"tt": dict(INSIDE, gain_db=5.99)})
    assert held[:2] > rows[:2] > missed[:2]


@pytest.mark.parametrize("a1_c3, c3, expected", [(-20.0, -5.0, True), (-20.0, 5.0, False), (20.0, 5.0, True),
                                                 (20.0, -5.0, False)])
def test_undercancels_with_each_sign_of_a1(a1_c3, c3, expected):
    assert screen.undercancels(cubic(2.0, a1_c3), cubic(1.5, c3)) == expected
