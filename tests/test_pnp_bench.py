import math
import os
import re
from pathlib import Path

import pytest

from bench_runs import run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pnp.sp"
CASES = Path(__file__).resolve().parent / "cases"
MODELS = "sky130A/libs.tech/combined/continuous/models_bjt.spice"
DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN_27C = 300.15
LIMIT_PCT = 3.0


def bench_run(folder, netlist):
    figures, _, failed = run_bench(folder, netlist, BENCH.read_text())
    return figures, failed


def schematic():
    path = ROOT / "build/spice/pnp_medium.spice"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make first")
    return path


def drawn_ratio(path):
    """Units whose emitter is eb over units whose emitter is ea, the kit's pins being c b e."""
    emitters = [line.split()[3] for line in path.read_text().splitlines()
                if line.startswith("X") and DEVICE in line.split()]
    return emitters.count("eb") / emitters.count("ea")


def kit_emission():
    """The forward emission coefficient nf of the kit's model of the drawn emitter size."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    block = re.search(rf"^\.subckt\s+{DEVICE}\b.*?^\.ends\s+{DEVICE}\b", text, re.M | re.S)[0]
    factor = re.search(r"^\+ nf = '(\S+)\*dknfpp5x'$", block, re.M)
    scale = re.search(r"^\+ dknfpp5x = (\S+)$", block, re.M)
    return float(factor[1]) * float(scale[1])


def by_hand_mv(ratio):
    return 1000 * kit_emission() * BOLTZMANN_OVER_CHARGE * KELVIN_27C * math.log(ratio)


def test_the_bench_ratio_is_the_drawn_one():
    assert drawn_ratio(schematic()) == 8
    assert "let ratio = 8\n" in BENCH.read_text()


def test_the_compiler_netlist_reads_the_hand_value(tmp_path):
    figures, failed = bench_run(tmp_path, schematic())
    assert not failed
    assert figures["temp_k"] == pytest.approx(KELVIN_27C, abs=1e-3)
    assert figures["vt_ln_n_mv"] == pytest.approx(by_hand_mv(8) / kit_emission(), rel=1e-4)

    # n kT/q ln 8 is 53.83 mV; the reverse Early, base current and high-injection terms add
    # about 1.1 %, while half, double or a swapped ratio (negative) fall far outside 2 %
    assert figures["dvbe_mv"] == pytest.approx(by_hand_mv(8), rel=0.02)
    assert figures["dvbe_mv"] == pytest.approx(figures["vbe_a_v"] * 1000 - figures["vbe_b_v"] * 1000, abs=0.01)
    assert figures["dvbe_error_pct"] < LIMIT_PCT


def test_an_emitter_resistance_just_past_the_limit_reads_past_it(tmp_path):
    drawn, failed = bench_run(tmp_path / "drawn", schematic())
    assert not failed
    figures, failed = bench_run(tmp_path / "wired", CASES / "pnp_past_limit.spice")
    assert not failed

    # 500 ohm at 2 uA lifts v(ea) by 1 mV, 1.86 % of 53.78 mV
    assert figures["dvbe_mv"] - drawn["dvbe_mv"] == pytest.approx(1.0, abs=0.005)
    assert figures["dvbe_error_pct"] - drawn["dvbe_error_pct"] == pytest.approx(
        100 * 1.0 / figures["vt_ln_n_mv"], abs=0.01)
    assert LIMIT_PCT < figures["dvbe_error_pct"] < LIMIT_PCT + 0.2


def test_seven_units_where_eight_are_assumed_read_past_the_limit(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "pnp_seven_units.spice")
    assert not failed
    assert drawn_ratio(CASES / "pnp_seven_units.spice") == 7

    # ln 7 over ln 8 is 6.4 % short, less the same 1.1 % of model terms
    assert figures["dvbe_mv"] == pytest.approx(by_hand_mv(7), rel=0.02)
    assert figures["dvbe_mv"] < figures["vt_ln_n_mv"]
    assert figures["dvbe_error_pct"] > LIMIT_PCT


def test_a_swapped_ratio_reads_far_past_the_limit(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "pnp_swapped.spice")
    assert not failed
    assert figures["dvbe_mv"] == pytest.approx(-by_hand_mv(8), rel=0.02)
    assert figures["dvbe_error_pct"] > 150


def test_a_missing_cell_fails(tmp_path):
    figures, failed = bench_run(tmp_path, None)
    assert failed
    assert "dvbe_error_pct" not in figures


def test_a_garbled_netlist_fails(tmp_path):
    figures, failed = bench_run(tmp_path, CASES / "pnp_garbled.spice")
    assert failed
    assert "dvbe_error_pct" not in figures
