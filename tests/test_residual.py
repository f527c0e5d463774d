import cmath
import math
import shutil
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from analysis import decks, record, runs, spectrum
from analysis.decks import Case
from analysis.residual import (DC_RESOLUTION, FIT_BUDGET_DB, ResidualError, dc_sign, read, read_folder, referred,
                               sign)
from analysis.runs import PRODUCTS, Job, Pool
from analysis.slope import STEP_DB, STEPS, level_db, record_path
from conftest import damaged, two_tone_record, write_record

ROOT = Path(__file__).resolve().parent.parent
CASE_FILES = Path(__file__).resolve().parent / "cases"
LOWER, UPPER = PRODUCTS
NAMES = {LOWER: "lower", UPPER: "upper"}
TONE_PHASES = (0.4, -1.1)
GAIN_DB = 8.0
TOP_IMD3 = {"a1": -45.0, "composite": -69.0}
# k1 and k2 of the tones on the 100 ns record
TONE_BINS = (10, 11)


def product_phases(lower_deg, upper_deg, tones=TONE_PHASES):
    """Phases of the two products that stand at the given angles once referred to the tones."""
    first, second = tones
    return math.radians(lower_deg) + 2 * first - second, math.radians(upper_deg) + 2 * second - first


def stand_in(lower_deg, upper_deg, level=None, imd3=(-60.0, -60.0), tones=TONE_PHASES):
    """A reading of one step with its products at the given referred angles, as a dict or an object reads."""
    level = level_db(0) if level is None else level
    tone_db = level + GAIN_DB
    amplitude = 10 ** (tone_db / 20)
    phases = product_phases(lower_deg, upper_deg, tones)
    phasors = {decks.TONES[0]: amplitude * cmath.exp(1j * tones[0]),
               decks.TONES[1]: amplitude * cmath.exp(1j * tones[1])}
    products = {}
    for product, dbc, phase in zip(PRODUCTS, imd3, phases):
        products[product] = tone_db + dbc
        phasors[product] = 10 ** (products[product] / 20) * cmath.exp(1j * phase)
    return SimpleNamespace(phasors=phasors, fundamental_db=tone_db, products_db=products)


def sweep(angles, top_imd3=-60.0, bends=(0.0, 0.0)):
    """Stand-in readings of the five steps on exact 3:1 lines; angles gives each step's (lower, upper) angles.

    bends raises the lower and the upper product at the top step only.
    """
    if len(angles) == 2 and not isinstance(angles[0], tuple):
        angles = [tuple(angles)] * STEPS
    readings = {}
    for step, (lower, upper) in enumerate(angles):
        dbc = top_imd3 - 2 * STEP_DB * step
        imd3 = (dbc + bends[0], dbc + bends[1]) if step == 0 else (dbc, dbc)
        readings[level_db(step)] = stand_in(lower, upper, level_db(step), imd3)
    return readings


# the referred product

@pytest.mark.parametrize("c3", [0.2, -0.2])
@pytest.mark.parametrize("tones", [(0.0, 0.0), TONE_PHASES, (2.5, 1.9)])
def test_a_cubic_refers_to_a_real_product_with_the_sign_of_c3(c3, tones):
    t = np.arange(3 * decks.POINTS + 1) * (decks.PERIOD / decks.POINTS)
    x = sum(0.1 * np.cos(2 * np.pi * tone * t + phase) for tone, phase in zip(decks.TONES, tones))
    reading = spectrum.two_tone(t, 1.5 * x + c3 * x**3, *decks.TONES, decks.PERIOD, decks.POINTS, start=decks.SETTLE)
    for product in PRODUCTS:
        value = referred(reading, product)
        assert abs(value.imag) < 1e-9 * abs(value.real)
        assert math.copysign(1, value.real) == math.copysign(1, c3)


def test_a_reading_as_a_pool_entry_refers_as_an_object_does():
    reading = stand_in(30.0, 150.0)
    entry = {"phasors": dict(reading.phasors)}
    for product in PRODUCTS:
        assert referred(entry, product) == referred(reading, product)
    assert math.degrees(cmath.phase(referred(entry, LOWER))) == pytest.approx(30.0)
    assert math.degrees(cmath.phase(referred(entry, UPPER))) == pytest.approx(150.0)


@pytest.mark.parametrize("product", PRODUCTS)
def test_a_missing_phasor_is_refused(product):
    for frequency in (*decks.TONES, product):
        reading = stand_in(0.0, 0.0)
        del reading.phasors[frequency]
        with pytest.raises(ResidualError, match=f"no phasor at {frequency / 1e6:g} MHz"):
            referred(reading, product)


@pytest.mark.parametrize("product", PRODUCTS)
@pytest.mark.parametrize("tone", decks.TONES)
def test_a_zero_tone_is_refused(product, tone):
    reading = stand_in(0.0, 0.0)
    reading.phasors[tone] = 0j
    with pytest.raises(ResidualError, match="tone of the reading is zero"):
        referred(reading, product)


@pytest.mark.parametrize("product", PRODUCTS)
@pytest.mark.parametrize("value", [complex(math.nan, 0.0), complex(0.0, math.inf), "abc"])
def test_a_product_that_is_not_finite_is_refused(product, value):
    reading = stand_in(0.0, 0.0)
    reading.phasors[product] = value
    with pytest.raises(ResidualError, match="not finite|not a number"):
        referred(reading, product)


def test_a_reading_without_phasors_is_refused():
    with pytest.raises(ResidualError, match="no phasors"):
        referred(SimpleNamespace(fundamental_db=0.0), LOWER)
    with pytest.raises(ResidualError, match="no phasors"):
        referred({"refused": "case a1: no record"}, LOWER)


def test_a_frequency_that_is_no_product_is_refused():
    with pytest.raises(ResidualError, match="not a third-order product"):
        referred(stand_in(0.0, 0.0), decks.TONES[0])


# the sign of the residual

@pytest.mark.parametrize("product", PRODUCTS)
@pytest.mark.parametrize("a1_deg", [0.0, 180.0])
@pytest.mark.parametrize("skew_deg, expected", [(10.0, 1), (-10.0, 1), (170.0, -1), (-170.0, -1)])
@pytest.mark.parametrize("delay_deg", [0.0, 35.0])
def test_each_sign_with_either_sign_of_a1(product, a1_deg, skew_deg, expected, delay_deg):
    own = a1_deg + delay_deg
    joint = own + skew_deg
    a1 = stand_in(own, own, imd3=(-45.0, -45.0))
    composite = stand_in(joint, joint, imd3=(-70.0, -70.0), tones=(1.3, 0.2))
    assert sign(a1, composite, product) == expected


@pytest.mark.parametrize("product", PRODUCTS)
@pytest.mark.parametrize("skew_deg, expected", [(59.0, 1), (-59.0, 1), (61.0, None), (90.0, None), (-90.0, None),
                                                (119.0, None), (121.0, -1), (-121.0, -1)])
def test_the_band_about_quadrature_is_undecided(product, skew_deg, expected):
    a1 = stand_in(180.0, 180.0)
    composite = stand_in(180.0 + skew_deg, 180.0 + skew_deg)
    if expected is None:
        with pytest.raises(ResidualError, match="undecided"):
            sign(a1, composite, product)
    else:
        assert sign(a1, composite, product) == expected


@pytest.mark.parametrize("product", PRODUCTS)
@pytest.mark.parametrize("zero", ["a1", "composite"])
def test_a_zero_product_is_undecided(product, zero):
    readings = {"a1": stand_in(0.0, 0.0), "composite": stand_in(0.0, 0.0)}
    readings[zero].phasors[product] = 0j
    with pytest.raises(ResidualError, match="zero, so it has no phase"):
        sign(readings["a1"], readings["composite"], product)


# one sweep

@pytest.mark.parametrize("a1_deg", [0.0, 180.0])
def test_an_undercancelled_sweep_holds(a1_deg):
    result = read(sweep((a1_deg, a1_deg), TOP_IMD3["a1"]), sweep((a1_deg + 5, a1_deg - 5), TOP_IMD3["composite"]))
    assert result.signs == {LOWER: (1,) * STEPS, UPPER: (1,) * STEPS}
    assert result.undercancels and result.holds
    assert result.fit_error_db == pytest.approx(0.0, abs=1e-9)
    assert result.budget_db == FIT_BUDGET_DB
    assert result.angles[LOWER] == pytest.approx((5.0,) * STEPS)
    assert result.text.startswith("A2 undercancels at every step")


@pytest.mark.parametrize("product, step", [(LOWER, 0), (LOWER, 2), (UPPER, 4)])
def test_a_sign_flipped_at_one_step_only_fails(product, step):
    angles = [(180.0, 180.0)] * STEPS
    angles[step] = (0.0, 180.0) if product == LOWER else (180.0, 0.0)
    result = read(sweep((180.0, 180.0), TOP_IMD3["a1"]), sweep(angles, TOP_IMD3["composite"]))
    assert not result.undercancels and not result.holds
    assert result.signs[product] == tuple(-1 if k == step else 1 for k in range(STEPS))
    assert result.signs[UPPER if product == LOWER else LOWER] == (1,) * STEPS
    assert result.text == f"A2 overcancels the {NAMES[product]} product at step {step} (1 of 10 readings)"


def test_an_overcancelled_sweep_fails_at_every_reading():
    result = read(sweep((0.0, 0.0)), sweep((180.0, 180.0)))
    assert result.signs == {LOWER: (-1,) * STEPS, UPPER: (-1,) * STEPS}
    assert not result.holds
    assert result.text == ("A2 overcancels the lower product at steps 0, 1, 2, 3, 4 and the upper product at "
                           "steps 0, 1, 2, 3, 4 (10 of 10 readings)")


def test_an_undecided_step_is_refused():
    angles = [(0.0, 0.0)] * STEPS
    angles[3] = (0.0, 90.0)
    with pytest.raises(ResidualError, match="120 MHz stands 90.0 degrees from A1's"):
        read(sweep((0.0, 0.0)), sweep(angles))


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_steps_in_any_order(order):
    angles = [(0.0, 0.0)] * STEPS
    angles[1] = (180.0, 0.0)
    a1, composite = sweep((0.0, 0.0)), sweep(angles)
    levels = [level_db(step) for step in order]
    result = read({level: a1[level] for level in levels}, {level: composite[level] for level in levels[::-1]})
    assert result.signs[LOWER] == (1, -1, 1, 1, 1)
    assert result.signs[UPPER] == (1,) * STEPS


# fit error against the budget

@pytest.mark.parametrize("fit_error, holds", [(0.69, True), (0.71, False)])
@pytest.mark.parametrize("bent", [LOWER, UPPER])
def test_a_fit_error_either_side_of_the_budget(fit_error, holds, bent):
    # a rise of d at the top of five steps leaves the fixed 3:1 line 4 d / 5 short there
    bends = (fit_error / 0.8, 0.0) if bent == LOWER else (0.0, fit_error / 0.8)
    result = read(sweep((180.0, 180.0)), sweep((180.0, 180.0), bends=bends))
    assert result.undercancels
    assert result.fit_error_db == pytest.approx(fit_error)
    assert result.holds == holds
    if not holds:
        assert result.text == "the fit error is 0.71 dB, 0.01 dB past the 0.70 dB budget"


@pytest.mark.parametrize("bends", [(0.9375, 0.5), (0.5, 0.9375)])
def test_the_worse_product_sets_the_fit_error_in_either_order(bends):
    result = read(sweep((0.0, 0.0)), sweep((0.0, 0.0), bends=bends))
    assert result.fit_error_db == pytest.approx(0.75)
    assert not result.holds


def test_both_faults_are_told():
    angles = [(0.0, 0.0)] * STEPS
    angles[0] = (180.0, 0.0)
    result = read(sweep((0.0, 0.0)), sweep(angles, bends=(1.0, 0.0)))
    assert result.text == ("A2 overcancels the lower product at step 0 (1 of 10 readings); "
                           "the fit error is 0.80 dB, 0.10 dB past the 0.70 dB budget")


# sweeps that do not match

@pytest.mark.parametrize("missing", [0, 2, 4])
@pytest.mark.parametrize("case", ["a1", "composite"])
def test_a_sweep_missing_one_step_is_refused(missing, case):
    sweeps = {"a1": sweep((0.0, 0.0)), "composite": sweep((0.0, 0.0))}
    del sweeps[case][level_db(missing)]
    with pytest.raises(ResidualError, match="differ in their input levels"):
        read(sweeps["a1"], sweeps["composite"])
    del sweeps["a1" if case == "composite" else "composite"][level_db(missing)]
    with pytest.raises(ResidualError, match="not the 5 steps"):
        read(sweeps["a1"], sweeps["composite"])


@pytest.mark.parametrize("shifted", ["a1", "composite"])
def test_sweeps_of_different_levels_are_refused(shifted):
    sweeps = {"a1": sweep((0.0, 0.0)), "composite": sweep((0.0, 0.0))}
    sweeps[shifted] = {level - 6.0206: reading for level, reading in sweeps[shifted].items()}
    with pytest.raises(ResidualError, match="differ in their input levels"):
        read(sweeps["a1"], sweeps["composite"])


def test_a_sweep_that_is_no_map_is_refused():
    with pytest.raises(ResidualError):
        read(list(sweep((0.0, 0.0)).values()), sweep((0.0, 0.0)))


def test_a_composite_reading_without_a_product_level_is_refused():
    composite = sweep((0.0, 0.0))
    del composite[level_db(1)].products_db[UPPER]
    with pytest.raises(ResidualError, match="no product at 120 MHz"):
        read(sweep((0.0, 0.0)), composite)


# run folders

@lru_cache(maxsize=None)
def unit_record(lower_dbc, upper_dbc, lower_deg, upper_deg):
    tones = dict(zip(TONE_BINS, TONE_PHASES))
    products = dict(zip((2 * TONE_BINS[0] - TONE_BINS[1], 2 * TONE_BINS[1] - TONE_BINS[0]),
                        product_phases(lower_deg, upper_deg)))
    return two_tone_record(lower_dbc, upper_dbc, -130.0, periods=3, phases={**tones, **products})


def sweep_folder(folder, a1_deg=180.0, composite_deg=180.0, bend=0.0):
    """The A1 and composite records of a slope-bench run on exact 3:1 lines, the composite's top step raised by bend."""
    folder.mkdir(parents=True, exist_ok=True)
    for case, angle in (("a1", a1_deg), ("composite", composite_deg)):
        for step in range(STEPS):
            dbc = TOP_IMD3[case] - 2 * STEP_DB * step + (bend if case == "composite" and step == 0 else 0.0)
            t, v = unit_record(dbc, dbc, angle, angle)
            write_record(record_path(folder, case, step), t, v * 10 ** ((level_db(step) + GAIN_DB) / 20))
    return folder


@pytest.mark.parametrize("a1_deg", [0.0, 180.0])
@pytest.mark.parametrize("skew_deg, expected", [(15.0, 1), (165.0, -1)])
def test_a_run_folder_of_each_sign(tmp_path, a1_deg, skew_deg, expected):
    result = read_folder(sweep_folder(tmp_path, a1_deg, a1_deg + skew_deg))
    assert result.signs == {LOWER: (expected,) * STEPS, UPPER: (expected,) * STEPS}
    assert result.angles[UPPER] == pytest.approx((skew_deg,) * STEPS, abs=0.01)
    assert result.fit_error_db == pytest.approx(0.0, abs=2e-4)
    assert result.holds == (expected == 1)


@pytest.mark.parametrize("fit_error, holds", [(0.69, True), (0.71, False)])
def test_a_run_folder_either_side_of_the_budget(tmp_path, fit_error, holds):
    result = read_folder(sweep_folder(tmp_path, bend=fit_error / 0.8))
    assert result.undercancels
    assert result.fit_error_db == pytest.approx(fit_error, abs=2e-4)
    assert result.holds == holds


@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    return sweep_folder(tmp_path_factory.mktemp("clean"))


def test_a_clean_folder_holds(clean_folder):
    assert read_folder(clean_folder).holds


@pytest.mark.parametrize("case, step", [("a1", 0), ("composite", 3)])
def test_a_missing_record_is_refused(clean_folder, tmp_path, case, step):
    folder = damaged(clean_folder, tmp_path)
    record_path(folder, case, step).unlink()
    with pytest.raises(ResidualError, match=f"case {case}, step {step}: .*no record"):
        read_folder(folder)


@pytest.mark.parametrize("case, step", [("a1", 1), ("composite", 4)])
def test_a_garbled_record_is_refused(clean_folder, tmp_path, case, step):
    folder = damaged(clean_folder, tmp_path)
    shutil.copy(CASE_FILES / "garbled_record.txt", record_path(folder, case, step))
    with pytest.raises(ResidualError, match=f"case {case}, step {step}: .*not a row of numbers"):
        read_folder(folder)


def test_no_run_folder_is_refused(tmp_path):
    with pytest.raises(ResidualError, match="no record"):
        read_folder(tmp_path / "absent")


# the DC reading

SWEEP = np.linspace(-0.2, 0.2, 201)


def cubic(c1, c3, c5=0.0, offset=0.0):
    return np.column_stack([SWEEP, offset + c1 * SWEEP + c3 * SWEEP**3 + c5 * SWEEP**5])


@pytest.mark.parametrize("a1_c3", [-13.5, 13.5])
@pytest.mark.parametrize("share, expected", [(0.04, 1), (-0.04, -1)])
def test_the_dc_sign_with_either_sign_of_a1(a1_c3, share, expected):
    a1 = cubic(4.9, a1_c3, c5=-17.0, offset=1e-3)
    composite = cubic(2.8, share * a1_c3, c5=-28.0, offset=-2e-3)
    assert dc_sign(a1, composite) == expected


def test_the_dc_fit_keeps_to_the_peak():
    peak = 2 * decks.TONE_PEAK
    outside = np.abs(SWEEP) > peak + 1e-9
    composite = cubic(2.8, 0.5)
    composite[outside, 1] = 2.8 * SWEEP[outside] - 50.0 * SWEEP[outside] ** 3
    assert dc_sign(cubic(4.9, -13.5), composite) == -1
    assert dc_sign(cubic(4.9, -13.5), composite, peak=0.2) == 1


@pytest.mark.parametrize("zero", ["a1", "composite"])
def test_a_zero_c3_is_refused(zero):
    tables = {"a1": cubic(4.9, -13.5), "composite": cubic(2.8, 0.5)}
    tables[zero] = cubic(4.9, 0.0)
    with pytest.raises(ResidualError, match=f"{'A1' if zero == 'a1' else 'composite'} transfer's c3"):
        dc_sign(tables["a1"], tables["composite"])


@pytest.mark.parametrize("factor, refused", [(0.9, True), (1.1, False)])
def test_a_c3_at_the_resolution_of_the_fit(factor, refused):
    peak = 2 * decks.TONE_PEAK
    a1 = cubic(4.9, -factor * DC_RESOLUTION * 4.9 / peak**2)
    if refused:
        with pytest.raises(ResidualError, match="zero at the resolution"):
            dc_sign(a1, cubic(2.8, 0.5))
    else:
        assert dc_sign(a1, cubic(2.8, 0.5)) == -1


@pytest.mark.parametrize("table, message", [
    (np.empty((0, 2)), "two columns"),
    ([], "two columns"),
    (SWEEP, "two columns"),
    (np.column_stack([SWEEP, SWEEP, SWEEP]), "two columns"),
    (np.column_stack([SWEEP, np.where(np.arange(len(SWEEP)) == 100, np.nan, SWEEP)]), "not finite"),
    ({"refused": "ngspice failed"}, "not a table"),
    ([[0.0, "x"]], "not a table of numbers"),
    (cubic(4.9, -13.5)[::40], "too few"),
])
@pytest.mark.parametrize("bad", ["a1", "composite"])
def test_a_table_that_cannot_be_read_is_refused(table, message, bad):
    tables = {"a1": cubic(4.9, -13.5), "composite": cubic(2.8, 0.5)}
    tables[bad] = table
    with pytest.raises(ResidualError, match=message):
        dc_sign(tables["a1"], tables["composite"])


# the two readings at tt

def test_the_two_tone_and_dc_signs_agree_at_tt(tmp_path):
    design, _ = record.read(ROOT / "design/sizing.toml")
    cases = (Case("a1", design.i1, 0.0, op=False, ac=False),
             Case("composite", design.i1, design.i2, op=False, ac=False))
    bench, a1_table, composite_table = Pool(1).map([
        Job(str(tmp_path / "bench"), design, "tt", cases),
        Job(str(tmp_path / "a1_transfer"), design, "tt", transfer=(design.i1, 0.0)),
        Job(str(tmp_path / "composite_transfer"), design, "tt", transfer=(design.i1, design.i2))])
    assert not runs.problems(bench), runs.problems(bench)
    for table in (a1_table, composite_table):
        assert not isinstance(table, dict), table["refused"]

    dc = dc_sign(a1_table, composite_table)
    two_tone = {NAMES[product]: sign(bench["a1"], bench["composite"], product) for product in PRODUCTS}
    assert set(two_tone.values()) == {dc}, f"two-tone signs {two_tone}, DC sign {dc:+d}"
