from pathlib import Path

import pytest

from bench_runs import run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"


def bench_run(folder, netlist, body=None, probes=()):
    return run_bench(folder, netlist, body if body is not None else BENCH.read_text(), probes)


def schematic():
    path = ROOT / "build/spice/mirror_medium.spice"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make first")
    return path


def test_drawn_ratios_are_the_tile_finger_counts():
    rows = ROOT.joinpath("tiles/mirror_medium.tile").read_text().split("rows\n")[1].split("ring")[0]
    count = {letter: rows.count(letter) for letter in "RAB"}
    deck = BENCH.read_text()
    assert f"let ratio_a = {count['A'] // count['R']}\n" in deck
    assert f"let ratio_b = {count['B'] // count['R']}\n" in deck
    assert count["A"] % count["R"] == 0 and count["B"] % count["R"] == 0


def test_output_current_is_n_times_the_reference_by_hand(tmp_path):
    figures, _, failed = bench_run(tmp_path, schematic())
    assert not failed

    # with each output at the reference voltage, every finger carries the reference finger's
    # current, so the output carries 8/2 times 25 uA
    hand_ua = 8 / 2 * 25.0
    assert figures["iref_ua"] == pytest.approx(25.0, rel=1e-6)
    assert figures["iouta_ua"] == pytest.approx(hand_ua, rel=0.005)
    assert figures["ioutb_ua"] == pytest.approx(hand_ua, rel=0.005)
    for output in "ab":
        by_hand = 100 * (figures[f"iout{output}_ua"] / hand_ua - 1)
        assert figures[f"error_{output}_pct"] == pytest.approx(by_hand, abs=1e-3)
    assert figures["ratio_error_pct"] < 0.01


def test_an_output_held_higher_reads_more_current_by_its_conductance(tmp_path):
    # output A held 100 mV above the reference; the error must rise by gds times 100 mV over its current
    body = BENCH.read_text().replace("ehold_a hold_a 0 bias 0 1", "ehold_a hold_a lift bias 0 1\nvlift lift 0 0.1")
    assert "vlift" in body
    gds = [f"@m.xmirror.xa{finger}.msky130_fd_pr__nfet_01v8[gds]" for finger in range(1, 9)]
    figures, probed, failed = bench_run(tmp_path, schematic(), body, gds)
    assert not failed and len(probed) == 8
    by_hand = 100 * sum(probed) * 0.1 / (figures["iouta_ua"] * 1e-6)
    assert figures["error_a_pct"] > 0
    assert figures["error_a_pct"] == pytest.approx(by_hand, rel=0.25)
    assert abs(figures["error_b_pct"]) < 0.01
    assert figures["ratio_error_pct"] == pytest.approx(figures["error_a_pct"])


@pytest.mark.parametrize("case, worse, other", [("mirror_uneven_a", "a", "b"), ("mirror_uneven_b", "b", "a")])
def test_the_worse_output_is_reported_in_either_order(tmp_path, case, worse, other):
    figures, _, failed = bench_run(tmp_path, CASES / f"{case}.spice")
    assert not failed

    # five fingers against a drawn four reads a quarter high
    assert figures[f"error_{worse}_pct"] == pytest.approx(25.0, abs=0.5)
    assert abs(figures[f"error_{other}_pct"]) < 0.5
    assert figures["ratio_error_pct"] == pytest.approx(figures[f"error_{worse}_pct"])


def test_a_missing_cell_fails(tmp_path):
    figures, _, failed = bench_run(tmp_path, None)
    assert failed
    assert "ratio_error_pct" not in figures


def test_a_garbled_netlist_fails(tmp_path):
    figures, _, failed = bench_run(tmp_path, CASES / "mirror_garbled.spice")
    assert failed
    assert "ratio_error_pct" not in figures
