import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from analysis import cancellation, decks, intercept, residual, slope
from analysis.budgets import (BANDWIDTH_MHZ, CROSSING_GAIN_DB, CROSSING_IMPROVEMENT_DB, GAIN_DB, GAIN_TARGET_DB,
                              HEADROOM_CORNER, HEADROOM_V, IMD3_BUDGET_DBC, IMD3_DBC, IMPROVEMENT_BUDGET_DB,
                              IMPROVEMENT_DB, PREDICTION_DB, PREDICTION_ROW_DB, SLOPE_DB, SUPPLY_MA)
from analysis.runs import PIN_DB, PRODUCTS

# bins of the tones in one period of the memoryless record
BINS = (10, 11)
POINTS = 2048

# weights that put each budget's margin on a scale of about one unit a decibel of improvement
FIT_WEIGHT = 10.0
GAIN_WEIGHT = 2.0
PREDICTION_WEIGHT = 4.0
# a unit a 10 mV of tail headroom
HEADROOM_WEIGHT = 100.0


class ScreenError(Exception):
    pass


@dataclass
class Reading:
    fundamental_db: float
    products_db: dict
    imd3_dbc: dict
    phasors: dict

    @property
    def worst_imd3_dbc(self):
        return max(self.imd3_dbc.values())


def _curve(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 8 or not np.all(np.isfinite(table)):
        raise ScreenError("a DC transfer is not two columns of at least 8 finite numbers")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ScreenError("a DC transfer's inputs do not rise")
    return CubicSpline(table[:, 0], table[:, 1])


def two_tone(table, amplitude=decks.TONE_PEAK):
    """Two equal tones of the given differential peak through the DC transfer, as a memoryless amplifier."""
    curve = _curve(table)
    if 2 * amplitude > min(-table[0][0], table[-1][0]):
        raise ScreenError(f"the transfer does not span the two-tone peak of {2 * amplitude:g} V")
    n = np.arange(POINTS)
    first, second = BINS
    signal = amplitude * (np.cos(2 * np.pi * first * n / POINTS) + np.cos(2 * np.pi * second * n / POINTS))
    spectrum = 2 * np.fft.rfft(curve(signal)) / POINTS
    bins = dict(zip((*decks.TONES, *PRODUCTS), (first, second, 2 * first - second, 2 * second - first)))
    phasors = {frequency: complex(spectrum[k]) for frequency, k in bins.items()}
    fundamental = 10 * math.log10((abs(phasors[decks.TONES[0]]) ** 2 + abs(phasors[decks.TONES[1]]) ** 2) / 2)
    products = {f: 20 * math.log10(max(abs(phasors[f]), 1e-30)) for f in PRODUCTS}
    return Reading(fundamental, products, {f: level - fundamental for f, level in products.items()}, phasors)


def sweep(table):
    """The slope bench's five steps, read from the DC transfer."""
    return {slope.level_db(step): two_tone(table, 10 ** (slope.level_db(step) / 20)) for step in range(slope.STEPS)}


def gain_db(table):
    return 20 * math.log10(abs(float(_curve(table)(0.0, 1))))


def corner_figures(a1_table, composite_table, a2_table=None, headroom=None):
    """Improvement, IMD3, gain, residual sign and fit error of one corner, and the prediction where A2 is given.

    headroom, where given, is the Vds less Vdsat of tail 1 and tail 2 at the composite's operating point.
    """
    a1, composite = sweep(a1_table), sweep(composite_table)
    top = slope.level_db(0)
    figures = {
        "improvement_db": min(a1[top].imd3_dbc[f] - composite[top].imd3_dbc[f] for f in PRODUCTS),
        "imd3_dbc": composite[top].worst_imd3_dbc,
        "gain_db": gain_db(composite_table),
    }
    try:
        found = residual.read(a1, composite)
        figures["undercancels"] = found.undercancels
        figures["fit_error_db"] = found.fit_error_db
    except residual.ResidualError:
        figures["undercancels"] = False
        figures["fit_error_db"] = math.inf
    if a2_table is not None:
        figures["prediction_db"] = prediction(a1[top], two_tone(a2_table), composite[top])
    if headroom is not None:
        if len(headroom) != 2 or not all(math.isfinite(value) for value in headroom):
            raise ScreenError(f"unreadable tail headroom {headroom!r}")
        figures["headroom1_v"], figures["headroom2_v"] = headroom
    return figures


def prediction(a1, a2, composite):
    """The composite IMD3 predicted from the one-pair readings, against the composite's, the larger error."""
    g1, g2 = a1.fundamental_db - PIN_DB, a2.fundamental_db - PIN_DB
    errors = []
    for f in PRODUCTS:
        oip3_1 = intercept.oip3_from_tones(a1.fundamental_db, a1.products_db[f])
        oip3_2 = intercept.oip3_from_tones(a2.fundamental_db, a2.products_db[f])
        errors.append(abs(cancellation.predict(g1, oip3_1, g2, oip3_2, PIN_DB)["imd3_dbc"] - composite.imd3_dbc[f]))
    return max(errors)


def margins(figures, corner):
    """(margin, text) of each budget at one corner; a negative margin is a budget broken."""
    crossing = decks.CORNER[corner].crossing
    least_improvement = CROSSING_IMPROVEMENT_DB if crossing else IMPROVEMENT_BUDGET_DB
    least_gain = CROSSING_GAIN_DB if crossing else GAIN_TARGET_DB
    out = [
        (figures["improvement_db"] - least_improvement, f"improvement {figures['improvement_db']:.1f} dB at {corner}"),
        (IMD3_BUDGET_DBC - figures["imd3_dbc"], f"IMD3 {figures['imd3_dbc']:.1f} dBc at {corner}"),
        (GAIN_WEIGHT * (figures["gain_db"] - least_gain), f"gain {figures['gain_db']:.2f} dB at {corner}"),
        (FIT_WEIGHT * (residual.FIT_BUDGET_DB - figures["fit_error_db"]),
         f"fit error {figures['fit_error_db']:.2f} dB at {corner}"),
    ]
    if not figures["undercancels"]:
        out.append((-math.inf, f"A2 overcancels at {corner}"))
    # the tails' headroom is a budget at HEADROOM_CORNER alone
    for which in (1, 2):
        if corner == HEADROOM_CORNER and f"headroom{which}_v" in figures:
            value = figures[f"headroom{which}_v"]
            out.append((HEADROOM_WEIGHT * (value - HEADROOM_V), f"tail{which} headroom {value:.3f} V at {corner}"))
    if "prediction_db" in figures:
        out.append((PREDICTION_WEIGHT * (PREDICTION_DB - figures["prediction_db"]),
                    f"prediction {figures['prediction_db']:.2f} dB at {corner}"))
    return [(m if math.isfinite(m) else -math.inf, text) for m, text in out]


def least(table):
    """The least margin over every corner of {corner: figures}, and its text."""
    if not table:
        raise ScreenError("no corner to screen")
    return min((item for corner, figures in table.items() for item in margins(figures, corner)),
               key=lambda item: item[0])


def row_margins(figures, corner):
    """(margin, text) of each specification row that the figures give at one corner, in the row's own unit.

    The rows are those of the specification, not the budgets: improvement, IMD3, gain and the
    composite's slope everywhere, the prediction where it is given, and the bandwidth and supply
    current where the figures carry them.
    """
    out = [
        (figures["improvement_db"] - IMPROVEMENT_DB, f"improvement {figures['improvement_db']:.1f} dB at {corner}"),
        (IMD3_DBC - figures["imd3_dbc"], f"IMD3 {figures['imd3_dbc']:.1f} dBc at {corner}"),
        (figures["gain_db"] - GAIN_DB, f"gain {figures['gain_db']:.2f} dB at {corner}"),
        (SLOPE_DB - figures["fit_error_db"], f"fit error {figures['fit_error_db']:.2f} dB at {corner}"),
    ]
    if "prediction_db" in figures:
        out.append((PREDICTION_ROW_DB - figures["prediction_db"], f"prediction {figures['prediction_db']:.2f} dB at {corner}"))
    if "bw_mhz" in figures:
        out.append((figures["bw_mhz"] - BANDWIDTH_MHZ, f"bandwidth {figures['bw_mhz']:.0f} MHz at {corner}"))
    if "idd_ma" in figures:
        out.append((SUPPLY_MA - figures["idd_ma"], f"supply {figures['idd_ma']:.3f} mA at {corner}"))
    return [(m if math.isfinite(m) else -math.inf, text) for m, text in out]


# tiers of a candidate's rank
HOLDS_BUDGETS = 2
MEETS_ROWS = 1
MISSES_A_ROW = 0


def rank(table, budgets_held=None):
    """(tier, margin, text) of a candidate from {corner: figures}, greatest best.

    A candidate that holds every budget ranks by its least margin over the budgets. One that does
    not ranks below it, by its least margin over the specification's rows, and one that meets
    every row ranks above one that misses a row. budgets_held, where given, overrides the reading
    of the budgets from the table (a later stage checks budgets that the table does not carry).
    """
    budget, text = least(table)
    held = budget >= 0 if budgets_held is None else budgets_held
    if held:
        return HOLDS_BUDGETS, budget, text
    row, row_text = min((item for corner, figures in table.items() for item in row_margins(figures, corner)),
                        key=lambda item: item[0])
    return (MEETS_ROWS if row >= 0 else MISSES_A_ROW), row, row_text


def _own(a1_table):
    return residual.referred(two_tone(a1_table), PRODUCTS[0]).real


def _kept(own, table):
    """The composite's lower third-order product in size, signed + where it keeps A1's sign own, else - or 0."""
    reading = two_tone(table)
    joint = residual.referred(reading, PRODUCTS[0]).real
    return math.copysign(abs(reading.phasors[PRODUCTS[0]]), own * joint) if own * joint else 0.0


def undercancels(a1_table, table):
    """Whether the composite's lower third-order product keeps the sign of A1's, from their transfers."""
    return _kept(_own(a1_table), table) > 0


def null(currents, a1_table, tables):
    """The A2 current above which A2 undercancels, from the composite transfers at rising currents.

    The last change from overcancelled to undercancelled going up is taken, since a small A2 in
    weak inversion can also cross over at a low current. None where there is no change.
    """
    if len(currents) != len(tables) or len(currents) < 2 or any(b <= a for a, b in zip(currents, currents[1:])):
        raise ScreenError("the currents must rise and match the transfers")
    own = _own(a1_table)
    values = [_kept(own, table) for table in tables]
    for k in range(len(values) - 1, 0, -1):
        if values[k] > 0 >= values[k - 1]:
            x = values[k - 1] / (values[k - 1] - values[k])
            return currents[k - 1] * (currents[k] / currents[k - 1]) ** x
    return None
