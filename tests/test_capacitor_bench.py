from pathlib import Path

import pytest

from bench_runs import run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/capacitors.sp"
CASES = Path(__file__).resolve().parent / "cases"

# the combined models that sign-off includes: sw_cap_mim_ca times (w + sw_cap_mim_dw) by
# (l + sw_cap_mim_dw), nominal at every corner of signoff/tiles.toml
AREA_FF_PER_UM2 = 2.0
EDGE_UM = 0.15
UNITS = 4
W_UM, L_UM = 8.0, 6.0


def bench_run(folder, netlist):
    figures, _, failed = run_bench(folder, netlist, BENCH.read_text())
    return figures, failed


def by_hand_ff(units=UNITS, w=W_UM, l=L_UM):
    return units * AREA_FF_PER_UM2 * (w + EDGE_UM) * (l + EDGE_UM)


def test_kit_devices_are_the_drawn_units():
    text = ROOT.joinpath("tiles/capacitors_medium.tile").read_text()
    assert f"device cap_mim_m3_1 w={W_UM} l={L_UM}\n" in text
    rows = text.split("rows\n")[1].split("ring")[0]
    deck = BENCH.read_text()
    for letter in "ab":
        kit = [line for line in deck.splitlines() if line.startswith(f"xkit_{letter}")]
        assert len(kit) == rows.count(letter.upper()) == UNITS
        assert all(line.endswith(f"sky130_fd_pr__cap_mim_m3_1 w={W_UM:g} l={L_UM:g}") for line in kit)
        assert not any(" m=" in line for line in kit)


def test_the_compiler_netlist_reads_the_hand_value(tmp_path):
    path = ROOT / "build/spice/capacitors_medium.spice"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make first")
    figures, failed = bench_run(tmp_path, path)
    assert not failed

    # 4 times 2.0 fF/um2 times 8.15 by 6.15 um is 400.98 fF; half or double, or a missing edge
    # term (384 fF), falls outside
    for name in ("ca_ff", "cb_ff", "kit_a_ff", "kit_b_ff"):
        assert figures[name] == pytest.approx(by_hand_ff(), rel=1e-4)
    assert figures["value_error_pct"] < 1e-6


def test_wiring_to_the_substrate_is_not_read(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "capacitors_substrate.spice")
    assert not failed
    assert figures["ca_ff"] == pytest.approx(by_hand_ff(), rel=1e-4)
    assert figures["value_error_pct"] < 1e-3


def test_a_unit_just_past_the_limit_reads_past_it(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "capacitors_past_limit.spice")
    assert not failed
    assert figures["error_a_pct"] == pytest.approx(100 * 8.22 / by_hand_ff(), abs=1e-3)
    assert 2.0 < figures["value_error_pct"] < 2.1
    assert abs(figures["error_b_pct"]) < 1e-6


@pytest.mark.parametrize("case, worse, other", [("uneven_a", "a", "b"), ("uneven_b", "b", "a")])
def test_the_worse_unit_is_reported_in_either_order(tmp_path, case, worse, other):
    figures, failed = bench_run(tmp_path, CASES / f"capacitors_{case}.spice")
    assert not failed

    # five units against a drawn four read a quarter high
    assert figures[f"c{worse}_ff"] == pytest.approx(by_hand_ff(units=5), rel=1e-4)
    assert figures[f"error_{worse}_pct"] == pytest.approx(25.0, abs=1e-3)
    assert abs(figures[f"error_{other}_pct"]) < 1e-6
    assert figures["value_error_pct"] == pytest.approx(figures[f"error_{worse}_pct"])


def test_a_missing_cell_fails(tmp_path):
    figures, failed = bench_run(tmp_path, None)
    assert failed
    assert "value_error_pct" not in figures


def test_a_garbled_netlist_fails(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "capacitors_garbled.spice")
    assert failed
    assert "value_error_pct" not in figures
