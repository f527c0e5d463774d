from pathlib import Path

import pytest

from analysis import crossings, record
from analysis.crossings import Crossing, CrossingError, check_sheet, limits, missed, read, read_figures, render, worst

ROOT = Path(__file__).resolve().parent.parent

TYPICAL = {"idd_ma": 0.76, "out_cm_v": 0.957, "tail1_v": 0.245, "tail2_v": 0.304, "tail1_ratio": 0.936,
           "tail2_ratio": 0.951, "gain_db": 9.98, "bw_mhz": 407.2, "imd3_dbc": -60.1, "imd3_a1_dbc": -38.5,
           "improvement_db": 21.6, "load_kohm": 2.7944}
RUNS = [Crossing("tt", "tt", 27, 1.8, "typical", False, "tt"),
        Crossing("tt_high", "tt", 27, 1.8, "high", False, "tt"),
        Crossing("tt_low", "tt", 27, 1.8, "low", False, "tt")]


def write_run(folder, name, figures):
    for bench, (log, names) in crossings.BENCHES.items():
        where = folder / bench / name
        where.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{key} = {figures[key]:g}" for key in names]
        (where / log).write_text("\n".join(lines) + "\n")


def study(tmp_path, high=None, low=None):
    high = {**TYPICAL, "load_kohm": 2.7944 * crossings.SHEET["high"], **(high or {})}
    low = {**TYPICAL, "load_kohm": 2.7944 * crossings.SHEET["low"], **(low or {})}
    for name, figures in (("tt", TYPICAL), ("tt_high", high), ("tt_low", low)):
        write_run(tmp_path, name, figures)
    return tmp_path


def test_figures_are_read_from_every_bench(tmp_path):
    values = read(study(tmp_path), RUNS)
    assert values["tt"]["gain_db"] == 9.98 and values["tt_high"]["load_kohm"] == pytest.approx(2.7944 * crossings.SHEET["high"], abs=1e-4)
    check_sheet(values, RUNS)


def test_the_limits_are_the_specifications():
    rows = {(row, bound): limit for row, _, bound, limit in limits()}
    assert rows == {("supply_current", "max"): 2.2, ("gain", "min"): 6.0, ("bandwidth", "min"): 300.0,
                    ("imd3", "max"): -50.0, ("improvement", "min"): 10.0}


@pytest.mark.parametrize("figure, inside, outside, row", [
    ("gain_db", 6.0, 5.999, "gain"),
    ("bw_mhz", 300.0, 299.9, "bandwidth"),
    ("improvement_db", 10.0, 9.99, "improvement"),
    ("imd3_dbc", -50.0, -49.99, "imd3"),
    ("idd_ma", 2.2, 2.201, "supply_current"),
])
def test_a_figure_just_past_a_limit_is_missed(figure, inside, outside, row):
    assert missed(dict(TYPICAL, **{figure: inside}), limits()) == []
    assert missed(dict(TYPICAL, **{figure: outside}), limits()) == [row]


def test_a_figure_not_read_is_missed():
    figures = dict(TYPICAL)
    del figures["gain_db"]
    assert missed(figures, limits()) == ["gain"]


def test_a_missing_run_folder_fails(tmp_path):
    study(tmp_path)
    for path in sorted((tmp_path / "twotone" / "tt_low").iterdir()):
        path.unlink()
    (tmp_path / "twotone" / "tt_low").rmdir()
    with pytest.raises(CrossingError, match="no run folder"):
        read(tmp_path, RUNS)


def test_a_missing_log_fails(tmp_path):
    study(tmp_path)
    (tmp_path / "twotone" / "tt_high" / "post.log").unlink()
    with pytest.raises(CrossingError, match="no such file"):
        read(tmp_path, RUNS)


@pytest.mark.parametrize("text, message", [
    ("gain_db = 9.98\nbw_mhz = four hundred\n", "not a number"),
    ("gain_db = 9.98\n", "no bw_mhz"),
    ("gain_db = 9.98\nbw_mhz = 407\ngain_db = 9.5\n", "printed twice"),
    ("gain_db = nan\nbw_mhz = 407\n", "not a number|not finite"),
    ("gain_db = 9.98 dB\nbw_mhz = 407\n", "not a number"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(CrossingError, match=message):
        read_figures(path, ("gain_db", "bw_mhz"))


def test_meas_lines_and_other_assignments_are_told_apart(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "gain_db             =  9.975929e+00\nbw_hz = 4.07e+08\nbw_mhz = 407.225\n")
    assert read_figures(path, ("gain_db", "bw_mhz")) == {"gain_db": 9.975929, "bw_mhz": 407.225}


def test_a_load_off_the_recorded_sheet_ratio_fails(tmp_path):
    values = read(study(tmp_path, high={"load_kohm": 2.7944 * crossings.SHEET["high"] * 1.01}), RUNS)
    with pytest.raises(CrossingError, match="tt_high"):
        check_sheet(values, RUNS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_crossing_is_picked_in_either_order(order):
    figures = {"a": dict(TYPICAL, improvement_db=4.0, imd3_dbc=-47.0, gain_db=9.0),
               "b": dict(TYPICAL, improvement_db=12.0, imd3_dbc=-58.0, gain_db=6.6)}
    values = {name: figures[name] for name in order}
    assert worst(values, "improvement") == ("a", 4.0)
    assert worst(values, "imd3") == ("a", -47.0)
    assert worst(values, "gain") == ("b", 6.6)


def test_the_table_marks_the_rows_missed_and_names_its_run(tmp_path):
    values = read(study(tmp_path, high={"improvement_db": 2.5, "imd3_dbc": -47.8}), RUNS)
    text = render(values, "make crossings at commit abc1234", RUNS)
    assert text.startswith(crossings.RESULTS_HEADER + "make crossings at commit abc1234")
    assert "     - imd3, improvement\n" in text
    assert "     - 2.50 (21.60)\n" in text
    assert text.count("     - none\n") == 1
    assert "   * - tt\n" not in text


def test_the_committed_config_is_the_generators():
    design, _ = record.read(ROOT / "design/sizing.toml")
    assert (ROOT / "signoff/crossings.toml").read_text() == crossings.config(design)


def test_tracking_currents_follow_the_sheet():
    design, _ = record.read(ROOT / "design/sizing.toml")
    text = crossings.config(design)
    block = text.split('name = "ss_hot_high_tracking"')[1].split("[[corner]]")[0]
    ibias1 = design.i1 / design.ratio / crossings.SHEET["high"]
    assert f"ibias1 = {ibias1:.6g}," in block and 'res = "high"' in block and "temp = 125" in block


def test_the_untracked_names_leave_out_every_tracking_run(capsys):
    assert crossings.main(["names", "--untracked"]) == 0
    names = capsys.readouterr().out.strip().split(",")
    assert "ss_hot_low" in names and "tt" in names and "ff_hot_1v62" in names
    assert not [name for name in names if name.endswith("_tracking")]
    assert len(names) == len([run for run in crossings.crossings() if not run.tracking])


def test_the_untracked_table_needs_no_tracking_run_and_fails_on_a_missing_one(tmp_path):
    runs = [run for run in crossings.crossings() if not run.tracking]
    for run in runs:
        load = 2.7944 * crossings.SHEET.get(run.passives, 1.0)
        write_run(tmp_path / "spec", run.name, dict(TYPICAL, load_kohm=load))
    # a load off the recorded ratio, as the extraction's wiring gives, is read: no tracking run assumes the ratio
    (tmp_path / "spec" / "load" / "tt_low" / "run.log").write_text(f"load_kohm = {2.7944 * 0.8616:g}\n")
    out = tmp_path / "table.rst"
    assert crossings.main(["table", str(tmp_path / "spec"), "--untracked", "--source", "make crossings-rc at commit abc1234",
                           "--out", str(out)]) == 0
    text = out.read_text()
    assert "   * - ss_hot_low\n" in text and "_tracking" not in text
    # without --untracked the tracking runs are read, and their folders are missing
    assert crossings.main(["table", str(tmp_path / "spec"), "--source", "x", "--out", str(out)]) == 1
    # a missing untracked run fails too
    for bench in crossings.BENCHES:
        for child in (tmp_path / "spec" / bench / "ss_hot_low").iterdir():
            child.unlink()
        (tmp_path / "spec" / bench / "ss_hot_low").rmdir()
    assert crossings.main(["table", str(tmp_path / "spec"), "--untracked", "--source", "x", "--out", str(out)]) == 1
