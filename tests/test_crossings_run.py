import subprocess
from pathlib import Path

import pytest

from analysis import crossings, record

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/xschem/transconductor.spice"


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    """The dc and load benches at tt and at ss_hot_high, on the schematic, through signoff sim."""
    assert NETLIST.is_file(), f"{NETLIST} is not built: run make schematic"
    folder = tmp_path_factory.mktemp("crossing")
    result = subprocess.run(["signoff", "sim", "signoff/crossings.toml", "dc", "load", "--corner", "tt,ss_hot_high",
                             "--schematic", "-j", "2", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    names = {"dc": crossings.BENCHES["dc"][1], "load": crossings.BENCHES["load"][1]}
    return {corner: {**crossings.read_figures(folder / "spec/dc" / corner / "run.log", names["dc"]),
                     **crossings.read_figures(folder / "spec/load" / corner / "run.log", names["load"])}
            for corner in ("tt", "ss_hot_high")}


def test_the_load_bench_agrees_with_the_sizing_runs_load_at_tt(values):
    _, recorded = record.read(ROOT / "design/sizing.toml")
    assert values["tt"]["load_kohm"] == pytest.approx(recorded["tt"]["load_kohm"], rel=1e-3)


def _by_hand(values):
    design, _ = record.read(ROOT / "design/sizing.toml")
    ibias1, ibias2 = design.i1 / design.ratio, design.i2 / design.ratio
    figures = values["ss_hot_high"]
    vdd = crossings.SUPPLY
    hand = crossings.output_by_hand(figures, vdd, ibias1, ibias2, design.ratio)
    tails = design.ratio * (ibias1 * figures["tail1_ratio"] + ibias2 * figures["tail2_ratio"])
    return vdd - figures["out_cm_v"], vdd - hand, tails / 2 * figures["load_kohm"] * 1e3


def test_output_common_mode_at_a_crossing_against_the_hand_calculation(values):
    """ss_hot_high: the supply less N times both references over two loads, times the kit's load there.

    The drop is within 2% of the hand figure that takes the dc bench's tail ratios.
    """
    drop, _, with_tails = _by_hand(values)
    assert drop == pytest.approx(with_tails, rel=0.02)
    assert values["ss_hot_high"]["load_kohm"] / values["tt"]["load_kohm"] > 1.1


@pytest.mark.xfail(strict=True, reason="known miss: tail 1 of the design adopted at 15d5e17 runs with its Vds below "
                   "its Vdsat at ss_hot_high and carries about 0.8 of N times its reference, so the drop is about 0.8 "
                   "of the plain hand figure (gatil:review:U1)")
def test_the_tails_carry_nine_tenths_of_their_references_at_a_crossing(values):
    """ss_hot_high: with the tails in saturation they carry 0.92 to 0.97 of N times their reference,
    so the simulated drop is a few per cent short of the plain hand figure."""
    drop, plain, _ = _by_hand(values)
    assert 0.9 < drop / plain < 1.0
