import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from analysis import decks, spectrum
from analysis.fit import FitError, slope_fit
from analysis.runs import PRODUCTS

CASES = ("a1", "a2", "composite")
STEP_DB = 2.5
STEPS = 5
PRODUCT_NAMES = dict(zip(PRODUCTS, ("lower", "upper")))


class SlopeError(Exception):
    pass


def level_db(step):
    """Level of each tone at a step of the sweep, in dB against 1 V peak; step 0 is tone_peak."""
    return 20 * math.log10(decks.TONE_PEAK) - STEP_DB * step


def record_path(folder, case, step):
    return Path(folder, f"{case}_{step}.txt")


def read_case(folder, case):
    """The two-tone reading of each step of one case, keyed by input level."""
    readings = {}
    for step in range(STEPS):
        try:
            readings[level_db(step)] = spectrum.measure(record_path(folder, case, step), *decks.TONES, decks.PERIOD,
                                                        decks.POINTS, start=decks.SETTLE)
        except (spectrum.RecordError, spectrum.SpectrumError) as error:
            raise SlopeError(f"case {case}, step {step}: {error}") from None
    return readings


@dataclass
class CaseFit:
    fits: dict

    @property
    def fit_error_db(self):
        return max(fit.fit_error_db for fit in self.fits.values())


def fit_case(readings):
    """Fixed 3:1 and free fits of each product over the sweep, read at tone_peak.

    readings maps an input level to anything with fundamental_db and products_db. Every level
    of the sweep must be there exactly once, in any order.
    """
    levels = sorted(readings)
    expected = sorted(level_db(step) for step in range(STEPS))
    if len(levels) != STEPS or any(abs(level - want) > 1e-9 for level, want in zip(levels, expected)):
        given = ", ".join(f"{level:.2f}" for level in levels)
        raise SlopeError(f"the sweep holds the levels {given or 'none'} dB, not the {STEPS} steps of {STEP_DB} dB "
                         f"from {expected[0]:.2f} dB to {expected[-1]:.2f} dB")
    outputs = [readings[level].fundamental_db for level in levels]
    fits = {}
    for frequency in PRODUCTS:
        try:
            products = [readings[level].products_db[frequency] for level in levels]
        except KeyError:
            raise SlopeError(f"a reading holds no product at {frequency / 1e6:g} MHz") from None
        fits[frequency] = slope_fit(levels, outputs, products)
    return CaseFit(fits)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("slope: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not Path(folder).is_dir():
        print(f"slope: no run folder {folder}", file=sys.stderr)
        return 1
    try:
        fits = {case: fit_case(read_case(folder, case)) for case in CASES}
    except (SlopeError, FitError) as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1

    # each case's error is the larger of its two products'
    for case in CASES:
        print(f"fit_error_{case}_db = {fits[case].fit_error_db:.4f}")
    for case in CASES:
        for frequency, fit in fits[case].fits.items():
            print(f"free_slope_{case}_{PRODUCT_NAMES[frequency]} = {fit.free_slope:.4f}")
    return 0
