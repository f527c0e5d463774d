import math
import re
from functools import lru_cache
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import decks, twotone
from analysis.twotone import TwoToneError, figures, floor_from
from conftest import two_tone_record, write_record

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/twotone.sp"
STEP = decks.PERIOD / decks.POINTS

# tone and product bins of 100 and 110 MHz over 100 ns
LOWER, TONE1, TONE2, UPPER = 9, 10, 11, 12


@lru_cache
def bench_record(tone=1.0, lower_dbc=-60.0, upper_dbc=None, floor_dbc=-120.0, periods=3):
    """A record of the bench's length, 0 to 300 ns with its end point, tones at `tone` volts, levels against them."""
    upper_dbc = lower_dbc if upper_dbc is None else upper_dbc
    lines = {TONE1: tone, TONE2: tone, LOWER: tone * 10 ** (lower_dbc / 20), UPPER: tone * 10 ** (upper_dbc / 20)}
    return two_tone_record(floor_dbc=floor_dbc + 20 * math.log10(tone), lines=lines, periods=periods)


# tones of each case, so that A2's subtract from A1's to give the composite's
TONE = {"composite": 0.5, "a1": 1.0, "a2": 0.5}


def run_folder(folder, composite=(-70.0, -70.0), a1=(-45.0, -45.0), a2=(-40.0, -40.0)):
    """A run folder as the deck leaves it."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, (lower, upper) in (("composite", composite), ("a1", a1), ("a2", a2)):
        write_record(folder / f"tran_{name}.txt", *bench_record(TONE[name], lower, upper))
    return folder


def printed(capsys):
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


# the deck

def test_deck_time_grid_and_tones_are_the_analysis_ones():
    text = DECK.read_text()
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert len(runs) == 3
    for step, stop, largest in runs:
        assert float(step) == float(largest) == STEP
        assert float(stop) == pytest.approx(decks.SETTLE + decks.PERIOD, rel=1e-12)
    sources = dict(re.findall(r"^(v[pn][01]) .* sin\((.*)\)$", text, re.M))
    assert sources == {"vp1": "0 {tone_peak / 2} 110e6", "vp0": "{vcm} {tone_peak / 2} 100e6",
                       "vn1": "0 {-tone_peak / 2} 110e6", "vn0": "{vcm} {-tone_peak / 2} 100e6"}
    assert (100e6, 110e6) == decks.TONES
    assert ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear\n" in text


def test_deck_writes_the_cases_in_order_with_the_references_set():
    text = DECK.read_text()
    assert re.findall(r"wrdata tran_(\w+)\.txt out", text) == list(twotone.CASES)
    composite, a1, a2 = re.split(r"wrdata tran_\w+\.txt out", text)[:3]
    assert "alter" not in composite
    assert re.findall(r"alter (\S+) = (\S+)", a1) == [("@ib2[dc]", "0")]
    assert re.findall(r"alter (\S+) = (\S+)", a2) == [("@ib2[dc]", "$&reference2"), ("@ib1[dc]", "0")]
    assert ".csparam reference2={ibias2}\n" in text


# figures

def test_figures_of_a_clean_run(tmp_path):
    result = figures(run_folder(tmp_path))
    assert set(result) == {"imd3_dbc", "imd3_a1_dbc", "imd3_a2_dbc", "improvement_db", "prediction_error_db"}
    assert result["imd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert result["imd3_a1_dbc"] == pytest.approx(-45.0, abs=0.01)
    assert result["imd3_a2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert result["improvement_db"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("lower, upper", [(-72.0, -66.0), (-66.0, -72.0)])
def test_composite_imd3_is_the_larger_product(tmp_path, lower, upper):
    result = figures(run_folder(tmp_path, composite=(lower, upper)))
    assert result["imd3_dbc"] == pytest.approx(-66.0, abs=0.01)


@pytest.mark.parametrize("case", ["a1", "a2"])
@pytest.mark.parametrize("order", [(-47.0, -43.0), (-43.0, -47.0)])
def test_one_pair_imd3_is_the_larger_product(tmp_path, case, order):
    result = figures(run_folder(tmp_path, **{case: order}))
    assert result[f"imd3_{case}_dbc"] == pytest.approx(-43.0, abs=0.01)


@pytest.mark.parametrize("composite, expected", [((-70.0, -65.0), 20.0), ((-65.0, -70.0), 20.0)])
def test_improvement_is_the_smaller_of_the_products(tmp_path, composite, expected):
    result = figures(run_folder(tmp_path, composite=composite))
    assert result["improvement_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("a1, composite, expected", [((-44.0, -46.0), (-66.0, -70.0), 22.0),
                                                     ((-46.0, -44.0), (-70.0, -66.0), 22.0)])
def test_improvement_pairs_each_product_with_its_own(tmp_path, a1, composite, expected):
    # pairing 90 MHz with 120 MHz would read 20 dB here
    result = figures(run_folder(tmp_path, a1=a1, composite=composite))
    assert result["improvement_db"] == pytest.approx(expected, abs=0.01)


def predicted_dbc(a1_dbc, a2_dbc):
    """The composite IMD3 by hand: both pairs' tones and products subtracted as amplitudes."""
    product = abs(TONE["a1"] * 10 ** (a1_dbc / 20) - TONE["a2"] * 10 ** (a2_dbc / 20))
    return 20 * math.log10(product / (TONE["a1"] - TONE["a2"]))


@pytest.mark.parametrize("offsets", [(0.5, -2.0), (-2.0, 0.5), (2.0, -0.5), (-0.5, 2.0)])
def test_prediction_error_is_the_larger_magnitude(tmp_path, offsets):
    expected = predicted_dbc(-45.0, -40.0)
    assert expected == pytest.approx(-58.1, abs=0.1)
    composite = (expected + offsets[0], expected + offsets[1])
    result = figures(run_folder(tmp_path, composite=composite))
    assert result["prediction_error_db"] == pytest.approx(2.0, abs=0.01)


def test_prediction_error_of_unequal_products(tmp_path):
    a1, a2 = (-44.0, -46.0), (-38.0, -41.0)
    composite = tuple(predicted_dbc(x, y) for x, y in zip(a1, a2))
    assert abs(composite[0] - composite[1]) > 3
    result = figures(run_folder(tmp_path, composite=composite, a1=a1, a2=a2))
    assert result["prediction_error_db"] == pytest.approx(0.0, abs=0.01)

    swapped = figures(run_folder(tmp_path / "swapped", composite=composite[::-1], a1=a1, a2=a2))
    assert swapped["prediction_error_db"] > 3


def test_pairs_that_cancel_their_tones_give_no_prediction(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder / "tran_a2.txt", *bench_record(1.0, -40.0))
    with pytest.raises(TwoToneError, match="no prediction"):
        figures(folder)


# improvement_ok

def run_main(folder, floor=None, **environment):
    if floor is not None:
        environment["SIGNOFF_FLOOR_DB"] = floor
    return twotone.main(dict(environment, SIGNOFF_DIR=str(folder)))


@pytest.mark.parametrize("offset, ok", [(-0.001, 1), (0.0, 1), (0.001, 0)])
def test_improvement_ok_about_the_floor(tmp_path, capsys, offset, ok):
    folder = run_folder(tmp_path, composite=(-70.0, -66.0))
    improvement = figures(folder)["improvement_db"]
    assert run_main(folder, repr(improvement + offset)) == 0
    result = printed(capsys)
    assert result["improvement_ok"] == ok
    assert result["improvement_db"] == pytest.approx(improvement, abs=1e-4)


def test_improvement_ok_only_with_a_floor(tmp_path, capsys):
    assert run_main(run_folder(tmp_path)) == 0
    assert "improvement_ok" not in printed(capsys)


@pytest.mark.parametrize("text", ["", "eight", "8 dB", "nan", "inf"])
def test_unreadable_floor_fails(tmp_path, capsys, text):
    assert run_main(run_folder(tmp_path), text) == 1
    assert "floor_db" in capsys.readouterr().err


def test_floor_read_from_the_environment():
    assert floor_from({"SIGNOFF_FLOOR_DB": "8"}) == 8.0
    assert floor_from({}) is None


def test_missing_run_folder_fails(capsys):
    assert twotone.main({}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# refusals

@pytest.mark.parametrize("case", twotone.CASES)
def test_missing_record_fails(tmp_path, capsys, case):
    folder = run_folder(tmp_path)
    (folder / f"tran_{case}.txt").unlink()
    assert run_main(folder) == 1
    assert "no record" in capsys.readouterr().err


@pytest.mark.parametrize("case", twotone.CASES)
def test_empty_record_fails(tmp_path, capsys, case):
    folder = run_folder(tmp_path)
    (folder / f"tran_{case}.txt").write_text("")
    assert run_main(folder) == 1
    assert "0 rows" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [(lambda line: line.split()[0], "columns where"),
                                             (lambda line: line + " 3.1e-0x", "not a row of numbers"),
                                             (lambda line: line.split()[0] + " nan", "not finite")])
def test_garbled_record_fails(tmp_path, capsys, garble, message):
    folder = run_folder(tmp_path)
    path = folder / "tran_a1.txt"
    lines = path.read_text().splitlines()
    lines[3000] = garble(lines[3000])
    path.write_text("\n".join(lines) + "\n")
    assert run_main(folder) == 1
    assert message in capsys.readouterr().err


FIGURE = {"composite": "imd3_dbc", "a1": "imd3_a1_dbc", "a2": "imd3_a2_dbc"}


def read_or_refuse(folder, case, t, v, refused, message):
    """Figures of a run whose record of `case` is replaced by (t, v) with both products at -60 dBc."""
    write_record(folder / f"tran_{case}.txt", t, v)
    if refused:
        with pytest.raises(TwoToneError, match=message):
            figures(folder)
    else:
        assert figures(folder)[FIGURE[case]] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("case", twotone.CASES)
@pytest.mark.parametrize("margin, refused", [(20.5, False), (19.5, True)])
def test_product_near_the_floor(tmp_path, case, margin, refused):
    t, v = bench_record(TONE[case], -60.0, floor_dbc=-60.0 - margin)
    read_or_refuse(run_folder(tmp_path), case, t, v, refused,
                   f"case {case}: product at 90 MHz stands 19.5 dB above the floor")


@pytest.mark.parametrize("shift, refused", [(0.5e-3, False), (2e-3, True)])
def test_record_off_the_start_time(tmp_path, shift, refused):
    t, v = bench_record(TONE["composite"], -60.0)
    read_or_refuse(run_folder(tmp_path), "composite", t + shift * STEP, v, refused, "no sample at the start time")


def test_record_on_a_rounded_step_fails(tmp_path):
    # ngspice prints the step to six digits where the deck passes it through a vector
    _, v = bench_record(TONE["a2"], -60.0)
    read_or_refuse(run_folder(tmp_path), "a2", np.arange(len(v)) * 4.88281e-11, v, True,
                   "case a2: record is not coherent")


@pytest.mark.parametrize("periods, refused", [(3, False), (2, True)])
def test_record_without_the_period_before(tmp_path, periods, refused):
    t, v = bench_record(TONE["a1"], -60.0, periods=periods)
    read_or_refuse(run_folder(tmp_path), "a1", t, v, refused, "case a1: record is not coherent")


def test_record_still_settling_fails(tmp_path):
    t, v = bench_record(TONE["composite"], -60.0)
    read_or_refuse(run_folder(tmp_path), "composite", t, v + 1e-3 * np.exp(-t / 100e-9), True, "not settled")


# the script as sign-off starts it

def test_post_script_prints_figures_and_fails_on_a_missing_record(tmp_path):
    folder = run_folder(tmp_path)
    script = [sys.executable, "benches/twotone_post.py"]
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_FLOOR_DB": "8", "PATH": "/usr/bin:/bin"}
    result = subprocess.run(script, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^(\w+) = ", result.stdout, re.M) == [
        "imd3_dbc", "imd3_a1_dbc", "imd3_a2_dbc", "improvement_db", "prediction_error_db", "improvement_ok"]

    (folder / "tran_a2.txt").unlink()
    result = subprocess.run(script, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "tran_a2.txt: no record" in result.stderr
