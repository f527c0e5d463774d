import os
import re
from pathlib import Path

import pytest

from analysis.decks import RunError, run

TECH = Path(__file__).resolve().parents[1] / "src" / "tech.rs"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
GRID_UM = 0.005


def bounds(path=TECH):
    """The nfet_01v8 bounds of the compiler's device table, in um."""
    text = path.read_text()
    block = re.search(r'name: "nfet_01v8",(.*?)\n    \}', text, re.S)
    if not block:
        raise ValueError(f"{path}: no nfet_01v8 device")
    text = block[1]
    values = {}
    for key in ("min_w", "min_l", "max_w", "max_l"):
        found = re.findall(rf"\b{key}: ([0-9_]+),", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {key} is given {len(found)} times")
        values[key] = int(found[0].replace("_", "")) / 1000
    return values


def model_bins(path):
    """The smallest and largest w and l in um over the bins of the kit's nfet_01v8 model."""
    text = path.read_text().lower()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  ")
    end = text.index(".ends", start)
    edges = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        values = [float(v) * 1e6 for v in re.findall(rf"\b{key} = ([0-9.e+-]+)", text[start:end])]
        if not values:
            raise ValueError(f"{path}: no {key} in the nfet_01v8 bins")
        edges[key] = min(values) if key.endswith("min") else max(values)
    return edges


def deck(w, l):
    return "\n".join([
        "* one nfet_01v8 at a size the compiler allows or refuses",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f"xm d g 0 0 sky130_fd_pr__nfet_01v8 w={w:.3f} l={l:.3f}",
        "vd d 0 1.8",
        "vg g 0 1.0",
        ".control",
        "op",
        "echo gatil id v $&i(vd)",
        "echo gatil done",
        ".endc",
        ".end",
    ]) + "\n"


def test_the_allowed_sizes_lie_inside_the_model_bins():
    limits = bounds()
    edges = model_bins(Path(os.environ["PDK_ROOT"]) / MODELS)
    assert limits["min_w"] == pytest.approx(edges["wmin"])
    assert limits["min_l"] == pytest.approx(edges["lmin"])
    assert limits["max_w"] < edges["wmax"]
    assert limits["max_l"] < edges["lmax"]


# ngspice in the project's mode leaves the upper bin edges out, so the maxima sit below them
SIZES = {
    "both minima": (("min_w", 0.0), ("min_l", 0.0), True),
    "both maxima": (("max_w", 0.0), ("max_l", 0.0), True),
    "widest and shortest": (("max_w", 0.0), ("min_l", 0.0), True),
    "narrowest and longest": (("min_w", 0.0), ("max_l", 0.0), True),
    "a step under the minimum width": (("min_w", -GRID_UM), ("min_l", 0.0), False),
    "a step under the minimum length": (("min_w", 0.0), ("min_l", -GRID_UM), False),
    "the width at the model edge": (("wmax", 0.0), ("min_l", 0.0), False),
    "the length at the model edge": (("min_w", 0.0), ("lmax", 0.0), False),
}


@pytest.mark.parametrize("case", SIZES)
def test_the_kit_model_covers_the_allowed_sizes(tmp_path, case):
    (w_key, w_step), (l_key, l_step), covered = SIZES[case]
    values = bounds() | model_bins(Path(os.environ["PDK_ROOT"]) / MODELS)
    w, l = values[w_key] + w_step, values[l_key] + l_step
    if covered:
        figures = run(deck(w, l), tmp_path, timeout=120)
        assert figures["id"]["v"] < 0, case
    else:
        with pytest.raises(RunError, match="could not find a valid modelname"):
            run(deck(w, l), tmp_path, timeout=120)


def test_a_missing_bound_fails(tmp_path):
    stripped = tmp_path / "tech.rs"
    stripped.write_text(re.sub(r"max_l: 20_000,", "", TECH.read_text()))
    with pytest.raises(ValueError, match="max_l is given 0 times"):
        bounds(stripped)


def test_a_table_without_the_nfet_fails(tmp_path):
    renamed = tmp_path / "tech.rs"
    renamed.write_text(TECH.read_text().replace('name: "nfet_01v8"', 'name: "nokit_nfet"'))
    with pytest.raises(ValueError, match="no nfet_01v8 device"):
        bounds(renamed)


def test_a_model_file_without_bins_fails(tmp_path):
    garbled = tmp_path / "models_fet.spice"
    garbled.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b\n.ends\n")
    with pytest.raises(ValueError, match="no lmin"):
        model_bins(garbled)
