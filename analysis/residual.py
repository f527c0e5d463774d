import cmath
import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from analysis import decks, fit, slope
from analysis.budgets import FIT_BUDGET_DB
from analysis.runs import PRODUCTS

QUADRATURE_BAND_DEG = 30.0
# a c3 whose term at the peak is under the transfer bench's reltol of the linear term is not read
DC_RESOLUTION = 1e-6


class ResidualError(Exception):
    pass


def _phasors(reading):
    phasors = reading.get("phasors") if isinstance(reading, Mapping) else getattr(reading, "phasors", None)
    if not isinstance(phasors, Mapping):
        raise ResidualError("the reading holds no phasors")
    return phasors


def _phasor(phasors, frequency):
    try:
        value = complex(phasors[frequency])
    except KeyError:
        raise ResidualError(f"the reading holds no phasor at {frequency / 1e6:g} MHz") from None
    except (TypeError, ValueError):
        raise ResidualError(f"the phasor at {frequency / 1e6:g} MHz is not a number") from None
    if not cmath.isfinite(value):
        raise ResidualError(f"the phasor at {frequency / 1e6:g} MHz is not finite")
    return value


def referred(reading, product):
    """The product's phasor referred to the tones' phases; for c1 x + c3 x^3 it is real with the sign of c3 / c1."""
    if product not in PRODUCTS:
        raise ResidualError(f"{product / 1e6:g} MHz is not a third-order product of the tones")
    phasors = _phasors(reading)
    first, second = (_phasor(phasors, tone) for tone in decks.TONES)
    if first == 0 or second == 0:
        raise ResidualError("a tone of the reading is zero")
    value = _phasor(phasors, product)

    # 2 f1 - f2 against 2 f2 - f1
    if product == PRODUCTS[0]:
        return value * first.conjugate() ** 2 * second
    return value * second.conjugate() ** 2 * first


def angle(a1, composite, product):
    """Angle in degrees, 0 to 180, between the referred products of A1 and of the composite."""
    own, joint = referred(a1, product), referred(composite, product)
    if own == 0 or joint == 0:
        raise ResidualError(f"a product at {product / 1e6:g} MHz is zero, so it has no phase")
    return abs(math.degrees(cmath.phase(joint * own.conjugate())))


def sign(a1, composite, product):
    """+1 where A2 undercancels, the composite's product pointing as A1's does; -1 where it overcancels."""
    return _decide(angle(a1, composite, product), product)


def _decide(between, product):
    if between < 90.0 - QUADRATURE_BAND_DEG:
        return 1
    if between > 90.0 + QUADRATURE_BAND_DEG:
        return -1
    raise ResidualError(f"the product at {product / 1e6:g} MHz stands {between:.1f} degrees from A1's, "
                        f"within {QUADRATURE_BAND_DEG:g} degrees of quadrature, so its sign is undecided")


@dataclass
class Residual:
    signs: dict
    angles: dict
    undercancels: bool
    fit_error_db: float
    budget_db: float
    holds: bool
    text: str


def _steps(sweep, what):
    """The sweep's readings in step order, top step first."""
    if not isinstance(sweep, Mapping):
        raise ResidualError(f"the {what} sweep is not a map of input levels to readings")
    levels = sorted(sweep, reverse=True)
    expected = [slope.level_db(step) for step in range(slope.STEPS)]
    if len(levels) != len(expected) or any(abs(level - want) > 1e-9 for level, want in zip(levels, expected)):
        given = ", ".join(f"{level:.2f}" for level in levels) or "none"
        raise ResidualError(f"the {what} sweep holds the levels {given} dB, not the {slope.STEPS} steps of "
                            f"{slope.STEP_DB:g} dB from {expected[0]:.2f} dB")
    return [sweep[level] for level in levels]


def read(a1_sweep, composite_sweep, budget_db=FIT_BUDGET_DB):
    """The sign of the residual at each step of one sweep and the composite's fixed 3:1 fit error."""
    own_levels = sorted(a1_sweep) if isinstance(a1_sweep, Mapping) else []
    joint_levels = sorted(composite_sweep) if isinstance(composite_sweep, Mapping) else []
    if len(own_levels) != len(joint_levels) or any(abs(a - b) > 1e-9 for a, b in zip(own_levels, joint_levels)):
        raise ResidualError("the A1 and composite sweeps differ in their input levels")
    own = _steps(a1_sweep, "A1")
    joint = _steps(composite_sweep, "composite")
    try:
        fit_error = slope.fit_case(composite_sweep).fit_error_db
    except (slope.SlopeError, fit.FitError) as error:
        raise ResidualError(f"composite: {error}") from None

    angles = {product: tuple(angle(a, c, product) for a, c in zip(own, joint)) for product in PRODUCTS}
    signs = {product: tuple(_decide(between, product) for between in angles[product]) for product in PRODUCTS}
    undercancels = all(value == 1 for values in signs.values() for value in values)
    within = fit_error <= budget_db
    return Residual(signs, angles, undercancels, fit_error, budget_db, undercancels and within,
                    _text(signs, fit_error, budget_db))


def _text(signs, fit_error, budget_db):
    faults = []
    for product, values in signs.items():
        steps = [str(step) for step, value in enumerate(values) if value != 1]
        if steps:
            faults.append(f"the {slope.PRODUCT_NAMES[product]} product at step{'s' if len(steps) > 1 else ''} "
                          f"{', '.join(steps)}")
    parts = []
    if faults:
        count = sum(value != 1 for values in signs.values() for value in values)
        total = sum(len(values) for values in signs.values())
        parts.append(f"A2 overcancels {' and '.join(faults)} ({count} of {total} readings)")
    if fit_error > budget_db:
        parts.append(f"the fit error is {fit_error:.2f} dB, {fit_error - budget_db:.2f} dB past the "
                     f"{budget_db:.2f} dB budget")
    if parts:
        return "; ".join(parts)
    return (f"A2 undercancels at every step, and the fit error is {fit_error:.2f} dB, "
            f"{budget_db - fit_error:.2f} dB inside the {budget_db:.2f} dB budget")


def read_folder(folder, budget_db=FIT_BUDGET_DB):
    """read() on the A1 and composite records of a slope-bench run folder."""
    try:
        sweeps = [slope.read_case(folder, case) for case in ("a1", "composite")]
    except slope.SlopeError as error:
        raise ResidualError(str(error)) from None
    return read(*sweeps, budget_db=budget_db)


def _third_order(table, what, peak):
    """c1 and c3 of an order-5 odd fit over |x| <= peak of a two-column DC transfer."""
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise ResidualError(f"the {what} transfer is not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) == 0:
        raise ResidualError(f"the {what} transfer is not a table of two columns, input and output")
    if not np.all(np.isfinite(table)):
        raise ResidualError(f"the {what} transfer holds a value that is not finite")
    inside = np.abs(table[:, 0]) <= peak + 1e-9
    try:
        coefficients = fit.odd_fit(table[inside, 0], table[inside, 1], order=5)
    except fit.FitError as error:
        raise ResidualError(f"{what} transfer: {error}") from None
    c1, c3 = coefficients[1], coefficients[3]
    if not abs(c3) * peak**2 > DC_RESOLUTION * abs(c1):
        raise ResidualError(f"the {what} transfer's c3 of {c3:.3g} is zero at the resolution of the fit")
    return c1, c3


def dc_sign(a1_table, composite_table, peak=2 * decks.TONE_PEAK):
    """+1 where the composite's c3 has the sign of A1's over the DC transfer, -1 where it has the other."""
    _, own = _third_order(a1_table, "A1", peak)
    _, joint = _third_order(composite_table, "composite", peak)
    return 1 if (own > 0) == (joint > 0) else -1
