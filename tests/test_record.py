import numpy as np
import pytest

from analysis.decks import CORNERS, Design
from analysis.record import FIGURES, RecordError, compare, read, write

DESIGN = Design(l=1.0, w1=2.0, fingers1=13, w2=2.0, fingers2=7, tail_w=4.0, tail_l=1.0, tail_fingers1=10,
                tail_fingers2=2, ratio=4, i1=0.5e-3, i2=95.3e-6, load_w=1.41, load_l=12.23, vcm=1.1)
NOTES = {"candidates": 216, "cancelling": 180, "budgets_broken": 0}


def corner_figures():
    draws = np.random.default_rng(3).uniform(-70.0, 70.0, (len(CORNERS), len(FIGURES)))
    return {corner.name: dict(zip(FIGURES, map(float, row))) for corner, row in zip(CORNERS, draws)}


def written(tmp_path):
    path = tmp_path / "sizing.toml"
    write(path, DESIGN, corner_figures(), NOTES)
    return path


def edit(path, section, key, value=None):
    """Drops `key` from `[section]`, or gives it `value`."""
    lines, inside, found = [], False, False
    for line in path.read_text().splitlines():
        if line.startswith("["):
            inside = line == f"[{section}]"
        elif inside and line.split(" = ")[0] == key:
            found = True
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert found
    path.write_text("\n".join(lines) + "\n")


def test_write_then_read(tmp_path):
    design, figures = read(written(tmp_path))
    assert design == DESIGN
    for name, row in corner_figures().items():
        for key, value in row.items():
            places = FIGURES[key][0]
            assert figures[name][key] == pytest.approx(round(value, places), abs=1e-12)


def test_rounding_of_the_record_is_inside_every_tolerance(tmp_path):
    _, figures = read(written(tmp_path))
    assert compare(figures, corner_figures()) == []


def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no sizing record"):
        read(tmp_path / "sizing.toml")


def test_garbled_record(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("[corner.ss_hot]", "[corner.ss_hot"))
    with pytest.raises(RecordError):
        read(path)


def test_figure_as_text(tmp_path):
    path = written(tmp_path)
    edit(path, "corner.ss_hot", "gain_db", '"high"')
    with pytest.raises(RecordError):
        read(path)


@pytest.mark.parametrize("section, key", [("a2", "fingers"), ("bias", "ratio"), ("tail2", "reference_fingers"),
                                          ("corner.fs_hot", "imd3_dbc"), ("corner.tt", "gain_db")])
def test_record_missing_one_entry(tmp_path, section, key):
    path = written(tmp_path)
    edit(path, section, key)
    with pytest.raises(RecordError, match="no entry"):
        read(path)


@pytest.mark.parametrize("section, key, value", [("a1", "device", '"nokit"'), ("bias", "vdd_v", "1.5"),
                                                 ("tail1", "output_fingers", "41")])
def test_record_that_disagrees_with_the_schematic(tmp_path, section, key, value):
    path = written(tmp_path)
    edit(path, section, key, value)
    with pytest.raises(RecordError):
        read(path)


@pytest.mark.parametrize("key", list(FIGURES))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_compare_one_step_each_side_of_the_tolerance(key, sign):
    places, tolerance = FIGURES[key]
    step = 10.0 ** -places
    recorded = corner_figures()

    repeated = corner_figures()
    repeated["ss_cold"][key] += sign * (tolerance + step)
    differences = compare(recorded, repeated)
    assert len(differences) == 1 and differences[0].startswith(f"ss_cold {key}:")

    repeated = corner_figures()
    repeated["ss_cold"][key] += sign * (tolerance - step)
    assert compare(recorded, repeated) == []


def test_record_refuses_a_figure_that_is_not_finite(tmp_path):
    figures = corner_figures()
    figures["tt"]["bw_mhz"] = float("nan")
    with pytest.raises(RecordError):
        write(tmp_path / "sizing.toml", DESIGN, figures, NOTES)


def test_record_refuses_an_a2_length_of_its_own(tmp_path):
    figures = {c.name: {key: 1.0 for key in FIGURES} for c in CORNERS}
    with pytest.raises(RecordError, match="A2's length 1.5 um"):
        write(tmp_path / "sizing.toml", DESIGN.with_(l2=1.5), figures, {})
    assert not (tmp_path / "sizing.toml").exists()
