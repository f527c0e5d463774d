import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


class SpectrumError(Exception):
    pass


def read_record(path, column=1):
    """Time and one value column of a whitespace table, as ngspice's wrdata writes it; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        if width is None:
            width = len(values)
            if width <= column:
                raise RecordError(f"{path}:{number}: {width} columns, no column {column}")
        elif len(values) != width:
            raise RecordError(f"{path}:{number}: {len(values)} columns where the record has {width}")
        rows.append(values)
    if len(rows) < 16:
        raise RecordError(f"{path}: {len(rows)} rows, too short for a spectrum")
    table = np.array(rows)
    return table[:, 0], table[:, column]


NO_PRODUCT = np.iinfo(np.int64).max // 4


def product_orders(k1, k2, bins):
    """Lowest order |m| + |n| of a product m f1 + n f2 that falls on each bin below `bins`.

    A bin that no product reaches, as where the two tone bins share a factor, gets NO_PRODUCT.
    """
    orders = np.full(bins, NO_PRODUCT, dtype=np.int64)
    reach = bins // min(k1, k2) + k1 + k2 + 2
    n = np.arange(-reach, reach + 1)
    for k in range(bins):
        rest = k - n * k2
        ok = rest % k1 == 0
        if np.any(ok):
            orders[k] = np.min(np.abs(rest[ok] // k1) + np.abs(n[ok]))
    return orders


@dataclass
class TwoTone:
    f1: float
    f2: float
    tones_db: tuple
    fundamental_db: float
    products_db: dict
    imd3_dbc: dict
    floor_dbc: float
    floor_bins: int
    phasors: dict

    @property
    def worst_imd3_dbc(self):
        return max(self.imd3_dbc.values())

    @property
    def mean_product_db(self):
        """Mean power of the two products, on the scale of pout_db."""
        return _db(sum(10.0 ** (level / 10.0) for level in self.products_db.values()) / len(self.products_db))

    @property
    def pout_db(self):
        return self.fundamental_db

    @property
    def p3_db(self):
        """Third-order level of the worse product, on the scale of pout_db."""
        return self.fundamental_db + self.worst_imd3_dbc


def two_tone(t, v, f1, f2, period, points, start=None, floor_margin_db=20.0, floor_order=11):
    """Tone and product levels of a coherent two-tone record, in dB of the peak amplitude.

    IMD3 is each product at 2 f1 - f2 and 2 f2 - f1 less the mean power of the two tones.
    The record holds at least two periods on one time step. The period read starts at `start`,
    or is the last whole period, and it must repeat the period before it: the difference of the
    two stands floor_margin_db below the smaller product, so that neither a tone off the grid
    nor a record still settling is read.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise SpectrumError("time and value columns differ in shape")
    k1, k2 = (_whole(f * period, f"{f:g} Hz over {period:g} s") for f in (f1, f2))
    if not 0 < k1 < k2:
        raise SpectrumError(f"tones at bins {k1} and {k2}: give the lower tone first")
    step = period / points
    if start is None:
        if len(t) % points == 1:
            first = len(t) - 1 - points
        elif len(t) % points == 0:
            first = len(t) - points
        else:
            raise SpectrumError(f"record is not coherent: {len(t)} points are no whole number of periods of {points}")
    else:
        first = int(np.searchsorted(t, start - 1e-3 * step))
        if first >= len(t) or abs(t[first] - start) > 1e-3 * step:
            raise SpectrumError(f"record is not coherent: it has no sample at the start time {start:g} s")
    if first < points or first + points > len(t):
        raise SpectrumError(f"record is not coherent: it does not hold the period read and the one before, "
                            f"{2 * points} points of {step:g} s")
    steps = np.diff(t)
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise SpectrumError(f"record is not coherent: its steps run from {steps.min():g} to {steps.max():g} s, not {step:g} s")
    previous, v = v[first - points:first], v[first:first + points]
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(v))):
        raise SpectrumError("record holds a value that is not finite")
    lower, upper = 2 * k1 - k2, 2 * k2 - k1
    if lower <= 0 or upper >= points // 2:
        raise SpectrumError(f"products at bins {lower} and {upper} do not fit the record")

    spectrum = np.fft.rfft(v - np.mean(v)) / points
    amplitude = 2.0 * np.abs(spectrum[: points // 2])
    largest = set(np.argsort(amplitude[1:])[-2:] + 1)
    if largest != {k1, k2}:
        raise SpectrumError(f"the largest lines are at bins {sorted(largest)}, not at the tones {k1} and {k2}")
    power = amplitude**2
    tones = (_db(power[k1]), _db(power[k2]))
    fundamental = _db((power[k1] + power[k2]) / 2.0)

    orders = product_orders(k1, k2, points // 2)
    empty = np.nonzero(orders >= floor_order)[0]
    empty = empty[empty > 0]
    if len(empty) < 16:
        raise SpectrumError(f"only {len(empty)} bins hold no product below order {floor_order}")
    floor = _db(np.mean(power[empty]))

    phasors = {k / period: complex(2.0 * spectrum[k]) for k in (k1, k2, lower, upper)}
    change = _db(2.0 * np.mean((v - previous) ** 2))
    smaller = min(_db(power[lower]), _db(power[upper]))
    if change > smaller - floor_margin_db:
        raise SpectrumError(f"record is not coherent or not settled: the period read differs from the one before "
                            f"by {change - smaller:.1f} dB against the smaller product, more than -{floor_margin_db:g} dB")
    products = {}
    imd3 = {}
    for k in (lower, upper):
        frequency = k / period
        level = _db(power[k])
        if level - floor < floor_margin_db:
            raise SpectrumError(
                f"product at {frequency / 1e6:g} MHz stands {level - floor:.1f} dB above the floor, "
                f"less than {floor_margin_db:g} dB")
        products[frequency] = level
        imd3[frequency] = level - fundamental
    return TwoTone(f1, f2, tones, fundamental, products, imd3, floor - fundamental, len(empty), phasors)


def measure(path, f1, f2, period, points, column=1, **options):
    t, v = read_record(path, column)
    return two_tone(t, v, f1, f2, period, points, **options)


def _whole(value, what):
    whole = round(value)
    if whole < 1 or abs(value - whole) > 1e-9 * max(1.0, abs(value)):
        raise SpectrumError(f"record is not coherent: {what} is {value:.9g} periods, not a whole number")
    return int(whole)


def _db(power):
    return 10.0 * math.log10(power) if power > 0 else -math.inf
