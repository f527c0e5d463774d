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


def test_strips_are_every_strip_under_a_span_lowest_first(tmp_path):
    path = tmp_path / "part.lef"
    path.write_text(LEF.replace("RECT 0.5 1 3.5 1.26 ;", "RECT 0.5 2 3.5 2.26 ;\n                RECT 0.5 1 3.5 1.26 ;"))
    parts = {cell: floorplan.read_lef(path) for cell in floorplan.STACK}
    plan = floorplan.Plan(parts)
    x, y = plan.place["pair_a1"]
    assert [strip[1] - y for strip in plan.strips("pair_a1", "net", "met2", x + 1000, x + 3000)] == [1000, 2000]
    # a span that ends 250 nm from a strip's end, or less, is refused
    with pytest.raises(FloorplanError, match="no met2 strip of net runs under"):
        plan.strips("pair_a1", "net", "met2", x + 1000, x + 3250)
    assert plan.strips("pair_a1", "net", "met2", x + 1000, x + 3245)


def _tracks(text, net, layer):
    out = []
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["track", net, layer]:
            out.append(tuple(floorplan.nm(word) for word in words[3:7]))
    return out


@pytest.mark.parametrize("cell, net", [
    ("mirror_tail1", "tail1"), ("pair_a1", "tail1"), ("mirror_tail2", "tail2"), ("pair_a2", "tail2"),
    ("mirror_tail1", "vss"),
])
def test_every_row_of_a_tail_or_vss_strip_meets_a_metal3_trunk_through_a_pad(cell, net):
    parts = {part: floorplan.read_lef(ROOT / "build" / "lef" / f"{part}.lef") for part in floorplan.STACK}
    plan = floorplan.Plan(parts)
    text = plan.description()
    pads = _tracks(text, net, "met2")
    trunks = _tracks(text, net, "met3")
    dx, dy = plan.place[cell]
    strips = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in parts[cell][2][net]["met2"]
              if x1 - x0 > y1 - y0]
    assert len(strips) >= 2
    for trunk in trunks:
        crossed = [s for s in strips if s[0] <= trunk[0] and s[2] >= trunk[2] and trunk[1] <= s[1] and s[3] <= trunk[3]]
        for strip in crossed:
            assert any(p[0] == trunk[0] and p[2] == trunk[2] and p[1] <= strip[1] and strip[3] <= p[3] for p in pads), \
                (cell, net, trunk, strip)
    # each of the part's strips is crossed by a trunk
    for strip in strips:
        assert any(strip[0] <= t[0] and strip[2] >= t[2] and t[1] <= strip[1] and strip[3] <= t[3] for t in trunks), strip
