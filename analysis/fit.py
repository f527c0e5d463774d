from dataclasses import dataclass

import numpy as np


class FitError(Exception):
    pass


@dataclass
class SlopeFit:
    gain_db: float
    p3_offset_db: float
    oip3_db: float
    iip3_db: float
    free_slope: float
    reference_db: float
    fit_imd3_dbc: float
    direct_imd3_dbc: float

    @property
    def fit_error_db(self):
        return abs(self.fit_imd3_dbc - self.direct_imd3_dbc)


def slope_fit(inputs_db, outputs_db, products_db, reference_db=None):
    """Fixed 1:1 and 3:1 lines through a sweep of input, linear output and third-order levels.

    The IMD3 read off the lines at the reference input (the top of the sweep by default)
    is compared with the reading there.
    """
    x, y1, y3 = (_levels(values, name) for values, name in
                 ((inputs_db, "input"), (outputs_db, "output"), (products_db, "product")))
    if not len(x) == len(y1) == len(y3):
        raise FitError(f"sweep lengths differ: {len(x)}, {len(y1)}, {len(y3)}")
    if len(x) < 3:
        raise FitError(f"{len(x)} points are too few for a slope fit")
    if np.ptp(x) <= 0:
        raise FitError("the sweep holds one input level only")
    reference = float(np.max(x)) if reference_db is None else float(reference_db)
    nearest = int(np.argmin(np.abs(x - reference)))
    if abs(x[nearest] - reference) > 1e-9:
        raise FitError(f"the reference input {reference} dB is not a point of the sweep")

    gain = float(np.mean(y1 - x))
    offset = float(np.mean(y3 - 3.0 * x))
    iip3 = (gain - offset) / 2.0
    free_slope = float(np.polyfit(x, y3, 1)[0])
    fit_imd3 = (3.0 * reference + offset) - (reference + gain)
    direct_imd3 = float(y3[nearest] - y1[nearest])
    return SlopeFit(gain, offset, iip3 + gain, iip3, free_slope, reference, fit_imd3, direct_imd3)


def odd_fit(x, y, order=3, offset=True):
    """Least-squares c0 + c1 x + c3 x^3 (+ c5 x^5) through a transfer curve; returns {power: coefficient}."""
    if order not in (3, 5):
        raise FitError(f"order {order}: the odd fit takes 3 or 5")
    x = _levels(x, "input")
    y = _levels(y, "output")
    if len(x) != len(y):
        raise FitError(f"{len(x)} inputs against {len(y)} outputs")
    powers = ([0] if offset else []) + list(range(1, order + 1, 2))
    if len(x) < 2 * len(powers):
        raise FitError(f"{len(x)} points are too few for {len(powers)} coefficients")
    scale = float(np.max(np.abs(x)))
    if scale == 0:
        raise FitError("the sweep holds no input but zero")
    u = x / scale
    matrix = np.stack([u**p for p in powers], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < len(powers):
        raise FitError("the sweep does not determine every coefficient")
    return {p: float(c) / scale**p for p, c in zip(powers, solution)}


def _levels(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FitError(f"the {name} levels are not a row of finite numbers")
    return array
