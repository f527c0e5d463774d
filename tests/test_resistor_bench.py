import os
import re
from pathlib import Path

import pytest

from bench_runs import run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/resistors.sp"
TILE = ROOT / "tiles/resistors_medium.tile"
CASES = Path(__file__).resolve().parent / "cases"
MODELS = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_{}.model.spice"


def drawn():
    """Width, length, series and parallel counts of unit A in the medium tile."""
    text = TILE.read_text()
    device = re.search(r"^device res_high_po w=(\S+) l=(\S+)$", text, re.M)
    unit = re.search(r"^unit A .*$", text, re.M)[0]
    series = re.search(r"series=(\d+)", unit)
    parallel = re.search(r"parallel=(\d+)", unit)
    return (float(device[1]), float(device[2]), int(series[1]) if series else 1,
            int(parallel[1]) if parallel else 1)


def kit_terms(width):
    """The contact and sheet terms of the kit's model of one fixed width."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    name = f"{width:.2f}".replace(".", "p")
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / MODELS.format(name)).read_text()
    value = {key: float(re.search(rf"^\+ {key} = (\S+)$", text, re.M)[1]) for key in ("rcon", "rsheet")}
    return value["rcon"], value["rsheet"]


def schematic():
    path = ROOT / "build/spice/resistors_medium.spice"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make first")
    return path


def body():
    return BENCH.read_text()


def test_kit_devices_are_the_drawn_segments_of_one_unit():
    width, length, series, parallel = drawn()
    model = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
    kit = [line for line in body().splitlines() if line.startswith("xkit")]
    assert len(kit) == series * parallel
    for line in kit:
        assert line.endswith(f" vss {model} w={width:g} l={length:g}"), line


def test_unit_value_by_hand(tmp_path):
    figures, _, failed = run_bench(tmp_path, schematic(), body())
    assert not failed

    # a segment is its two heads and l squares of body per um; a unit is series segments in
    # each of parallel branches
    width, length, series, parallel = drawn()
    rcon, rsheet = kit_terms(width)
    hand_ohm = (rcon + length * rsheet) * series / parallel
    assert figures["kit_ohm"] == pytest.approx(hand_ohm, rel=0.015)
    assert figures["unit_a_ohm"] == pytest.approx(hand_ohm, rel=0.015)
    assert figures["unit_b_ohm"] == pytest.approx(hand_ohm, rel=0.015)

    # the compiler netlist is the kit devices themselves, so it reads no error
    assert figures["value_error_pct"] < 0.01


@pytest.mark.parametrize("case, worse, other", [("resistors_uneven_a", "a", "b"),
                                                ("resistors_uneven_b", "b", "a")])
def test_the_worse_unit_is_reported_in_either_order(tmp_path, case, worse, other):
    figures, _, failed = run_bench(tmp_path, CASES / f"{case}.spice", body())
    assert not failed

    # one branch of two segments has one drawn twice as long
    width, length, _, _ = drawn()
    rcon, rsheet = kit_terms(width)
    short = 2 * (rcon + length * rsheet)
    long = short + length * rsheet
    hand_pct = 100 * ((short * long / (short + long)) / (short / 2) - 1)
    assert figures[f"error_{worse}_pct"] == pytest.approx(hand_pct, abs=0.5)
    assert abs(figures[f"error_{other}_pct"]) < 0.01
    assert figures["value_error_pct"] == pytest.approx(figures[f"error_{worse}_pct"])


def test_a_missing_cell_fails(tmp_path):
    figures, _, failed = run_bench(tmp_path, None, body())
    assert failed
    assert "value_error_pct" not in figures


def test_a_garbled_netlist_fails(tmp_path):
    figures, _, failed = run_bench(tmp_path, CASES / "resistors_garbled.spice", body())
    assert failed
    assert "value_error_pct" not in figures
