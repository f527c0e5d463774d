from pathlib import Path

import pytest

from analysis import floorplan
from analysis.floorplan import FloorplanError

ROOT = Path(__file__).resolve().parent.parent

LEF = """\
MACRO part
    SIZE 4 BY 3 ;
    PIN net
        PORT
            LAYER met2 ;
                RECT 0.5 1 3.5 1.26 ;
        END
    END net
END part
"""


def test_the_committed_descriptions_are_the_floorplans_output(tmp_path):
    texts = floorplan.write(ROOT / "build" / "lef", tmp_path)
    for name, text in texts.items():
        assert (ROOT / "tiles" / name).read_text() == text, name


def test_the_parts_are_stacked_on_one_axis_inside_the_ring():
    parts = {cell: floorplan.read_lef(ROOT / "build" / "lef" / f"{cell}.lef") for cell in floorplan.STACK}
    plan = floorplan.Plan(parts)
    plan.description()
    for cell, (x, y) in plan.place.items():
        width, height, _ = parts[cell]
        assert abs(2 * x + width - 2 * plan.axis) <= 2 * floorplan.GRID, cell
        assert x >= floorplan.BAND + floorplan.CLEAR and y >= floorplan.BAND + floorplan.CLEAR, cell
        assert y + height <= plan.ring_top - floorplan.CLEAR, cell
    bottoms = [plan.place[cell][1] for cell in floorplan.STACK]
    assert bottoms == sorted(bottoms, reverse=True)


def test_a_lef_is_read_in_nm(tmp_path):
    path = tmp_path / "part.lef"
    path.write_text(LEF)
    width, height, pins = floorplan.read_lef(path)
    assert (width, height) == (4000, 3000)
    assert pins == {"net": {"met2": [(500, 1000, 3500, 1260)]}}


@pytest.mark.parametrize("text, words", [
    (LEF.replace("    SIZE 4 BY 3 ;\n", ""), "no SIZE line"),
    (LEF.replace("RECT 0.5 1 3.5 1.26 ;", "RECT 0.5 1 3.5 ;"), "garbled line"),
    (LEF.replace("PIN net", "OBS").replace("END net", "END"), "no PIN"),
])
def test_a_garbled_lef_is_refused(tmp_path, text, words):
    path = tmp_path / "part.lef"
    path.write_text(text)
    with pytest.raises(FloorplanError, match=words):
        floorplan.read_lef(path)


def test_a_missing_lef_is_refused(tmp_path):
    with pytest.raises(FloorplanError, match="cannot read"):
        floorplan.read_lef(tmp_path / "part.lef")


def test_a_trunk_past_a_parts_strip_is_refused(tmp_path):
    path = tmp_path / "part.lef"
    path.write_text(LEF)
    parts = {cell: floorplan.read_lef(path) for cell in floorplan.STACK}
    plan = floorplan.Plan(parts)
    with pytest.raises(FloorplanError, match="no met2 strip of net runs under"):
        plan.strip("pair_a1", "net", "met2", plan.place["pair_a1"][0] + 3400, "low")
    assert plan.strip("pair_a1", "net", "met2", plan.place["pair_a1"][0] + 2000, "low")[1] \
        == plan.place["pair_a1"][1] + 1000
