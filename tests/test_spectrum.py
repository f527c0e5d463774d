import math
from pathlib import Path

import numpy as np
import pytest

from analysis.spectrum import RecordError, SpectrumError, measure, read_record, two_tone
from conftest import F1, F2, PERIOD, POINTS, two_tone_record, write_record

CASES = Path(__file__).parent / "cases"
STEP = PERIOD / POINTS


def read(t, v, f1=F1, f2=F2, period=PERIOD, points=POINTS):
    return two_tone(t, v, f1, f2, period, points)


# coherent reading

@pytest.mark.parametrize("endpoint", [True, False])
def test_products_at_minus_60_dbc(endpoint):
    result = read(*two_tone_record(endpoint=endpoint))
    assert sorted(result.imd3_dbc) == pytest.approx([90e6, 120e6])
    for level in result.imd3_dbc.values():
        assert level == pytest.approx(-60.0, abs=0.05)
    assert result.fundamental_db == pytest.approx(0.0, abs=0.05)
    assert result.floor_dbc == pytest.approx(-120.0, abs=0.05)


def test_measure_reads_a_written_record(tmp_path):
    path = write_record(tmp_path / "two_tone.txt", *two_tone_record())
    result = measure(path, F1, F2, PERIOD, POINTS)
    assert result.worst_imd3_dbc == pytest.approx(-60.0, abs=0.05)


def test_imd3_against_mean_tone_power():
    result = read(*two_tone_record(lines={11: 0.5}))
    mean = 10 * math.log10((1.0 + 0.25) / 2)
    assert result.tones_db == pytest.approx((0.0, 20 * math.log10(0.5)))
    assert result.fundamental_db == pytest.approx(mean)
    assert result.imd3_dbc[90e6] == pytest.approx(-60.0 - mean)


@pytest.mark.parametrize("lower, upper", [(-60.0, -55.0), (-55.0, -60.0)])
def test_worst_product_in_either_order(lower, upper):
    result = read(*two_tone_record(lower_dbc=lower, upper_dbc=upper))
    assert result.worst_imd3_dbc == pytest.approx(-55.0)
    assert result.p3_db == pytest.approx(result.fundamental_db - 55.0)


def test_tones_with_a_common_factor():
    result = read(*two_tone_record(f2=120e6), f2=120e6)
    assert result.worst_imd3_dbc == pytest.approx(-60.0, abs=0.05)


# record not coherent

def test_wrong_step():
    t, v = two_tone_record(endpoint=False)
    with pytest.raises(SpectrumError, match="steps"):
        read(t * 1.01, v)


def test_wrong_point_count():
    t, v = two_tone_record(endpoint=False)
    with pytest.raises(SpectrumError, match="no whole number of periods"):
        read(t[:-1], v[:-1])


def test_tone_off_the_grid():
    with pytest.raises(SpectrumError, match="whole number"):
        read(*two_tone_record(), f1=100.5e6)


def test_record_with_a_tone_off_the_grid():
    t, v = two_tone_record(lines={10: 0.0})
    v = v + np.cos(2 * np.pi * 100.5e6 * t)
    with pytest.raises(SpectrumError):
        read(t, v)


@pytest.mark.parametrize("f1, f2", [(F2, F1), (F1, F1)])
def test_tones_out_of_order(f1, f2):
    with pytest.raises(SpectrumError, match="lower tone first"):
        read(*two_tone_record(), f1=f1, f2=f2)


def test_largest_lines_not_the_tones():
    with pytest.raises(SpectrumError, match="largest lines"):
        read(*two_tone_record(lines={50: 2.0}))


@pytest.mark.parametrize("fault", ["nan", "flat"])
def test_values_without_tones(fault):
    t, v = two_tone_record()
    if fault == "nan":
        v[100] = np.nan
    else:
        v[:] = 0.4
    with pytest.raises(SpectrumError):
        read(t, v)


# limits

@pytest.mark.parametrize("offset, refused", [(0.9e-3, False), (1.1e-3, True)])
def test_step_tolerance(offset, refused):
    t, v = two_tone_record()
    t[500] += offset * STEP
    if refused:
        with pytest.raises(SpectrumError, match="steps"):
            read(t, v)
    else:
        read(t, v)


@pytest.mark.parametrize("offset, refused", [(0.9e-3, False), (1.1e-3, True)])
def test_span_tolerance(offset, refused):
    t, v = two_tone_record()
    t[-1] += offset * STEP
    if refused:
        with pytest.raises(SpectrumError, match="steps"):
            read(t, v)
    else:
        read(t, v)


@pytest.mark.parametrize("offset, refused", [(0.9e-9, False), (1.1e-9, True)])
def test_whole_period_tolerance(offset, refused):
    f1 = F1 * (1 + offset)
    if refused:
        with pytest.raises(SpectrumError, match="whole number"):
            read(*two_tone_record(), f1=f1)
    else:
        read(*two_tone_record(), f1=f1)


@pytest.mark.parametrize("margin, refused", [(19.9, True), (20.1, False)])
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_floor_margin(margin, refused, side):
    levels = {"lower_dbc": -40.0, "upper_dbc": -40.0, "floor_dbc": -80.0}
    levels[side + "_dbc"] = -80.0 + margin
    t, v = two_tone_record(**levels)
    if refused:
        with pytest.raises(SpectrumError, match="above the floor"):
            read(t, v)
    else:
        assert read(t, v).floor_dbc == pytest.approx(-80.0)


@pytest.mark.parametrize("points, refused", [(56, True), (58, False)])
def test_fewest_floor_bins(points, refused):
    t, v = two_tone_record(f1=230e6, f2=250e6, points=points)
    if refused:
        with pytest.raises(SpectrumError, match="only 15 bins"):
            read(t, v, f1=230e6, f2=250e6, points=points)
    else:
        assert read(t, v, f1=230e6, f2=250e6, points=points).floor_bins == 16


@pytest.mark.parametrize("f1, f2, refused", [(100e6, 200e6, True), (100e6, 190e6, False),
                                             (10.02e9, 10.13e9, True), (10.03e9, 10.13e9, False)])
def test_products_inside_the_record(f1, f2, refused):
    t, v = two_tone_record(f1=f1, f2=f2)
    if refused:
        with pytest.raises(SpectrumError, match="do not fit"):
            read(t, v, f1=f1, f2=f2)
    else:
        read(t, v, f1=f1, f2=f2)


# record files

def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        read_record(tmp_path / "absent.txt")


def test_empty_record(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="0 rows"):
        read_record(tmp_path / "empty.txt")


@pytest.mark.parametrize("name, message", [("garbled_record.txt", "not a row of numbers"),
                                           ("ragged_record.txt", "columns where"),
                                           ("nan_record.txt", "not finite")])
def test_garbled_record(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name)


def test_missing_column():
    with pytest.raises(RecordError, match="no column 2"):
        read_record(CASES / "short_record.txt", column=2)


def test_shortest_record(tmp_path):
    with pytest.raises(RecordError, match="15 rows"):
        read_record(CASES / "short_record.txt")

    rows = (CASES / "short_record.txt").read_text() + " 1.500000e-09  3.000000e-01\n"
    (tmp_path / "sixteen.txt").write_text(rows)
    t, v = read_record(tmp_path / "sixteen.txt")
    assert len(t) == len(v) == 16


# steady state against the period before

@pytest.mark.parametrize("floor_dbc", [-180.0, -120.0])
@pytest.mark.parametrize("phase", [0.0, np.pi / 2])
def test_small_tone_offset_is_not_coherent(phase, floor_dbc):
    t, v = two_tone_record(floor_dbc=floor_dbc, lines={10: 0.0})
    v = v + np.cos(2 * np.pi * 100.005e6 * t + phase)
    with pytest.raises(SpectrumError, match="not settled"):
        read(t, v)


def test_drifting_record_is_not_settled():
    t, v = two_tone_record()
    v = v + 1e-4 * t / PERIOD
    with pytest.raises(SpectrumError, match="not settled"):
        read(t, v)


@pytest.mark.parametrize("below_db, refused", [(19.9, True), (20.1, False)])
def test_settling_margin(below_db, refused):
    t, v = two_tone_record(endpoint=False)
    change = 10 ** ((-60.0 - below_db) / 20)
    v = v.copy()
    v[POINTS:] += change / np.sqrt(2) * np.where(np.arange(POINTS) % 2 == 0, 1.0, -1.0)
    if refused:
        with pytest.raises(SpectrumError, match="not settled"):
            read(t, v)
    else:
        assert read(t, v).worst_imd3_dbc == pytest.approx(-60.0, abs=0.05)


def test_one_period_is_refused():
    with pytest.raises(SpectrumError, match="the one before"):
        read(*two_tone_record(periods=1))


# start of the period read

def test_period_read_from_a_start_time():
    t, v = two_tone_record(periods=3)
    v = v.copy()
    v[:POINTS] += np.linspace(0.0, 1.0, POINTS)
    result = two_tone(t, v, F1, F2, PERIOD, POINTS, start=2 * PERIOD)
    assert result.worst_imd3_dbc == pytest.approx(-60.0, abs=0.05)
    with pytest.raises(SpectrumError, match="not settled"):
        two_tone(t, v, F1, F2, PERIOD, POINTS, start=PERIOD)


def test_start_time_between_samples_is_refused():
    t, v = two_tone_record()
    with pytest.raises(SpectrumError, match="no sample at the start"):
        two_tone(t, v, F1, F2, PERIOD, POINTS, start=PERIOD + STEP / 2)
