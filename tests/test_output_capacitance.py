import re
import tomllib
from pathlib import Path

import pytest

from analysis import output_capacitance as oc
from analysis.netlists import NetlistError
from analysis.output_capacitance import CapacitanceError, Shape

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTION = tomllib.loads((CASES / "output_capacitance_extraction.toml").read_text())


def case(name):
    return CASES / f"output_capacitance_{name}.spice"


def written(tmp_path, name, old, new):
    text = case(name).read_text()
    assert old in text
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_the_wiring_of_each_output_is_summed_by_net():
    figures = oc.wiring(case("outp_larger"))
    assert figures["outp"] == pytest.approx({"inp": 1.5, "outn": 2.25, "vss": 8.0})
    assert figures["outn"] == pytest.approx({"outp": 2.25, "vss": 4.0})


@pytest.mark.parametrize("name, net", [("outp_larger", "outp"), ("outn_larger", "outn")])
def test_the_larger_output_is_named_in_either_order(capsys, name, net):
    assert oc.main(["--netlist", str(case(name)), "--no-estimate"]) == 0
    assert f"the larger wiring capacitance is on {net}, 11.750 fF" in capsys.readouterr().out


@pytest.mark.parametrize("figures, net", [({"outp": 2.0, "outn": 1.0}, "outp"), ({"outp": 1.0, "outn": 2.0}, "outn")])
def test_the_larger_figure_is_picked_in_either_order(figures, net):
    assert oc.larger(figures) == (net, 2.0)


def test_a_missing_netlist_fails(tmp_path, capsys):
    path = tmp_path / "transconductor.spice"
    assert oc.main(["--netlist", str(path), "--no-estimate"]) == 1
    assert f"output capacitance: {path}: cannot read" in capsys.readouterr().out


def test_a_garbled_value_fails_at_its_line(capsys):
    assert oc.main(["--netlist", str(case("garbled_value")), "--no-estimate"]) == 1
    assert f"{case('garbled_value')}:4: the value 7.5e-1S is not a number" in capsys.readouterr().out


@pytest.mark.parametrize("new, message", [
    ("Cw2 outp vss nan", ":7: the value nan is not a number"),
    ("Cw2 outp vss inf", ":7: the value inf is not a number"),
    ("Cw2 outp vss 1e999", ":7: the value 1e999 is not finite"),
    ("Cw2 outp vss -7.5e-15", ":7: the value -7.5e-15 is negative"),
    ("Cw2 outp vss", ":7: cannot read the capacitor 'Cw2 outp vss'"),
    ("Cw2 outp vss 7.5e-15 m=2", ":7: cannot read the capacitor"),
    ("Cw2 outp outp 7.5e-15", ":7: Cw2 has both ends on outp"),
    ("Rw2 outp vss 7.5", ":7: a wire resistor"),
    ("%w2 outp vss 7.5e-15", ":7: cannot read the line"),
])
def test_a_capacitor_line_it_cannot_read_fails(tmp_path, new, message):
    path = written(tmp_path, "outp_larger", "Cw2 outp vss 7.5e-15", new)
    with pytest.raises((CapacitanceError, NetlistError), match=re.escape(str(path)) + re.escape(message)):
        oc.wiring(path)


def test_an_output_without_a_capacitor_fails(capsys):
    assert oc.main(["--netlist", str(case("no_capacitor")), "--no-estimate"]) == 1
    assert f"{case('no_capacitor')}:2: outn has no capacitor in transconductor" in capsys.readouterr().out


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit pair"):
        oc.wiring(case("outp_larger"), "pair")


@pytest.mark.parametrize("estimated, agrees", [(130.0, True), (130.001, False), (70.0, True), (69.999, False)])
def test_the_agreement_holds_to_its_limit(estimated, agrees):
    assert oc.agrees(estimated, 100.0) is agrees


@pytest.mark.parametrize("femtofarads, within", [(60.0, True), (60.001, False)])
def test_the_budget_holds_to_its_limit(femtofarads, within):
    assert oc.within_budget(femtofarads) is within


def total(rows, output, **match):
    return sum(row.femtofarads for row in rows if row.output == output
               and all(getattr(row, key) == value for key, value in match.items()))


def far_outn(*shapes):
    # every estimate needs both outputs, and this one lies beyond the sidewall halo
    return list(shapes) + [Shape("outn", "met3", (0, 100000, 1000, 100500), "tracks")]


def test_a_lone_track_is_its_plate_and_its_fringe():
    table = oc.coefficients()
    rows = oc.estimate(far_outn(Shape("outp", "met3", (0, 0, 10000, 500), "tracks")), table)
    assert total(rows, "outp", kind="plate") == pytest.approx(table.area["met3"] * 10 * 0.5 / 1000)
    assert total(rows, "outp", kind="fringe") == pytest.approx(table.perimeter["met3"] * 2 * 10.5 / 1000)
    assert total(rows, "outp") == pytest.approx(total(rows, "outp", net="vss"))


def test_two_tracks_side_by_side_couple_by_their_sidewall():
    table = oc.coefficients()
    shapes = [Shape("outp", "met3", (0, 0, 10000, 500), "tracks"), Shape("outn", "met3", (0, 1000, 10000, 1500), "tracks")]
    rows = oc.estimate(shapes, table)
    cap, offset = table.sidewall["met3"]
    for output, other in (("outp", "outn"), ("outn", "outp")):
        assert total(rows, output, kind="sidewall", net=other) == pytest.approx(cap * 10 / (0.5 + offset) / 1000)


def test_a_track_over_a_strap_of_another_net():
    table = oc.coefficients()
    shapes = far_outn(Shape("outp", "met3", (0, 0, 500, 10000), "tracks"),
                      Shape("vss", "met2", (-2000, 4000, 2500, 4260), "pair"))
    rows = oc.estimate(shapes, table)
    assert total(rows, "outp", kind="plate", net="vss", layers="met3 over met2") == \
        pytest.approx(table.overlap["met3", "met2"] * 0.5 * 0.26 / 1000)
    assert total(rows, "outp", kind="fringe", layers="met3 edge to met2") == \
        pytest.approx(table.sideoverlap["met3", "met2"] * 2 * 0.26 / 1000)
    assert total(rows, "outp", kind="fringe", layers="met2 edge to met3") == \
        pytest.approx(table.sideoverlap["met2", "met3"] * 2 * 0.5 / 1000)


def test_metal_of_the_output_itself_shields_it():
    table = oc.coefficients()
    alone = oc.estimate(far_outn(Shape("outp", "met3", (0, 0, 500, 10000), "tracks")), table)
    over = oc.estimate(far_outn(Shape("outp", "met3", (0, 0, 500, 10000), "tracks"),
                                Shape("outp", "met2", (0, 0, 500, 10000), "pair")), table)
    assert total(alone, "outp", kind="plate") == pytest.approx(table.area["met3"] * 5 / 1000)
    assert total(over, "outp", origin="tracks", kind="plate") == 0
    assert total(over, "outp", origin="tracks") == pytest.approx(total(alone, "outp", kind="fringe"))


def test_two_nets_on_one_spot_are_refused():
    shapes = far_outn(Shape("outp", "met2", (0, 0, 500, 10000), "tracks"), Shape("vss", "met2", (400, 0, 900, 500), "pair"))
    with pytest.raises(CapacitanceError, match="overlaps"):
        oc.estimate(shapes, oc.coefficients())


@pytest.fixture(scope="module")
def committed():
    return oc.estimate(oc.block_shapes(ROOT / oc.TILE, ROOT / oc.LEF), oc.coefficients())


@pytest.mark.parametrize("output", oc.OUTPUTS)
def test_the_estimate_of_the_committed_tile_agrees_with_its_extraction(committed, output):
    assert oc.agrees(total(committed, output), EXTRACTION[output]["sum"])


LEFT_OUT = ("known miss: poly gates and li1 are not in the LEF views, so the estimate drops the outputs' "
            "coupling to the input gates and gives the fringe of the output metal over them to the substrate")
NETS = [(output, net) for output in oc.OUTPUTS for net in EXTRACTION[output] if net != "sum"]
MISSES = {("outp", "vss"), ("outp", "inn"), ("outp", "inp"), ("outn", "vss"), ("outn", "inn"), ("outn", "inp")}


@pytest.mark.parametrize("output, net", [
    pytest.param(*pair, marks=pytest.mark.xfail(strict=True, reason=LEFT_OUT)) if pair in MISSES else pair
    for pair in NETS])
def test_the_estimate_of_each_net_agrees_with_its_extraction(committed, output, net):
    assert oc.agrees(total(committed, output, net=net), EXTRACTION[output][net])


TILE = """\
cell block
ports outp outn
part pair at 1 2
track outp met3 0 0 0.5 10 pin  # a comment
track outn met3 2 0 2.5 10 pin
"""


@pytest.mark.parametrize("old, new, message", [
    ("part pair at 1 2", "part pair 1 2", ":3: cannot read the line 'part pair 1 2'"),
    ("outn met3 2", "outn met4 2", ":5: a track on met4"),
    ("0.5 10 pin", "0.5 ten pin", ":4: ten is not a coordinate"),
    ("0.5 10 pin", "0.5 nan pin", ":4: nan is not a coordinate"),
    ("0.5 10 pin", "0.5 10 pins", ":4: cannot read the line"),
])
def test_a_description_it_cannot_read_fails(tmp_path, old, new, message):
    path = tmp_path / "block.tile"
    path.write_text(TILE.replace(old, new))
    with pytest.raises(CapacitanceError, match=re.escape(str(path) + message)):
        oc.read_tile(path)


def test_a_description_is_read_in_nm(tmp_path):
    path = tmp_path / "block.tile"
    path.write_text(TILE)
    parts, tracks = oc.read_tile(path)
    assert parts == [("pair", 1000, 2000)]
    assert tracks == [Shape("outp", "met3", (0, 0, 500, 10000), "tracks"), Shape("outn", "met3", (2000, 0, 2500, 10000), "tracks")]


def test_a_missing_part_view_fails_naming_its_file(tmp_path):
    path = tmp_path / "block.tile"
    path.write_text(TILE)
    with pytest.raises(CapacitanceError, match=re.escape(str(tmp_path / "pair.lef")) + ": cannot read"):
        oc.block_shapes(path, tmp_path)


def test_a_part_view_is_placed_with_its_obstruction(tmp_path):
    path = tmp_path / "pair.lef"
    path.write_text("MACRO pair\n  PIN outp\n    PORT\n      LAYER met2 ;\n        RECT 0.5 1 3.5 1.26 ;\n    END\n"
                    "  END outp\n  OBS\n    LAYER li1 ;\n      RECT 0 0 1 1 ;\n    LAYER met1 ;\n      RECT 0 0 1 1 ;\n"
                    "  END\nEND pair\n")
    assert oc.read_part(path, "pair", 1000, 2000) == [
        Shape("outp", "met2", (1500, 3000, 4500, 3260), "pair"),
        Shape("pair obstruction", "met1", (1000, 2000, 2000, 3000), "pair")]
    path.write_text(path.read_text().replace("RECT 0.5 1 3.5 1.26 ;", "RECT 0.5 1 3.5 ;"))
    with pytest.raises(CapacitanceError, match=re.escape(f"{path}:5: cannot read the line 'RECT 0.5 1 3.5 ;'")):
        oc.read_part(path, "pair", 0, 0)


@pytest.mark.parametrize("pattern, message", [
    (r"^ defaultsidewall +allm2 .*$", "the extract section gives no defaultsidewall of met2"),
    (r"^ defaultoverlap +allm3 metal3 allm2 .*$", "the extract section gives no defaultoverlap of met3 over met2"),
    (r"^ sidehalo .*$", "the extract section gives no sidehalo"),
    (r"^extract$", "no extract section"),
])
def test_a_tech_file_without_a_coefficient_fails(tmp_path, pattern, message):
    text = oc.tech_file().read_text()
    changed, count = re.subn(pattern, "", text, count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "sky130A.tech"
    path.write_text(changed)
    with pytest.raises(CapacitanceError, match=re.escape(f"{path}: ") + message):
        oc.coefficients(path)


def test_the_kit_coefficients_are_those_of_the_default_variant():
    table = oc.coefficients()
    assert table.area == {"met1": 25.78, "met2": 17.5, "met3": 12.37}
    assert table.sidewall["met3"] == (74.0, 0.4)
    assert table.overlap["met2", "met1"] == 133.86
    assert table.halo == 8.0


def test_the_devices_and_load_segments_on_each_output():
    junctions, bodies = oc.node_devices(case("node"))
    assert [(j.output, j.part, j.device, j.side) for j in junctions] == [
        ("outp", "M2", "x0", "d"), ("outp", "M2", "x1", "s"), ("outn", "M3", "x2", "d"), ("outn", "M3", "x3", "s"),
        ("outp", "dummies", "x4", "d"), ("outn", "dummies", "x5", "s")]
    assert junctions[3].area == 0.28 and junctions[3].perimeter == 2.28
    assert sorted((b.output, b.segment, b.end, b.node) for b in bodies) == [
        ("outn", "x12", 0, "outn"), ("outn", "x12", 1, "mid_n"), ("outn", "x13", 0, "mid_n"),
        ("outp", "x10", 0, "mid_p"), ("outp", "x10", 1, "outp"), ("outp", "x11", 1, "mid_p")]


def test_a_device_on_an_output_that_is_neither_pair_nor_dummy_fails(tmp_path):
    path = written(tmp_path, "node", "X4 outp vss vss vss", "X4 outp ibias1 vss vss")
    with pytest.raises(CapacitanceError, match=re.escape(f"{path}:9: X4 on outp has its gate on ibias1")):
        oc.node_devices(path)


@pytest.mark.parametrize("key", ["m", "mult", "nf"])
def test_a_device_of_more_than_one_finger_fails(tmp_path, key):
    path = written(tmp_path, "node", "ps=4.57 w=2 l=1\nX5", f"ps=4.57 w=2 l=1 {key}=2\nX5")
    with pytest.raises(CapacitanceError, match=re.escape(f"{path}:9: X4 has {key}=2")):
        oc.node_devices(path)


def test_an_output_without_a_load_fails(tmp_path):
    path = written(tmp_path, "node", "X12 outn mid_n", "X12 vss mid_n")
    with pytest.raises(CapacitanceError, match=re.escape(f"{path}:4: no sky130_fd_pr__res_high_po segment") + ".* on outn"):
        oc.node_devices(path)


def test_the_junctions_and_bodies_agree_with_the_model_card(tmp_path):
    junctions, bodies, figures = oc.node_figures(case("node"), tmp_path / "run")
    assert 0.5 < figures["outp"] < 1.8 and 0.5 < figures["outn"] < 1.8
    for junction in junctions:
        card = oc.model_card(junction.width, junction.length)
        by_hand = oc.junction_by_hand(junction, figures[junction.output], card)
        assert figures[f"{junction.device}.{junction.side}"] * 1e15 == pytest.approx(by_hand, rel=0.005), junction

    kit = oc.kit("combined") / "continuous/models_capacitors.spice"
    area = next(float(value) for key, value, _ in oc.assignments(kit, [".subckt", "sky130_fd_pr__model__parasitic__cap_p2ps"], ".ends")
                if key == "crpf_precision")
    for body in bodies:
        # each end holds half of the body and the kit's 2.08 um of heads, over its drawn width
        half = (2.65 + 2.08) * 1.41 * 1e-12 * area / 2
        assert figures[f"{body.segment}.{body.end}"] == pytest.approx(half, rel=0.005), body


@pytest.mark.parametrize("wiring, status, words", [
    ("2e-15", 0, "within the 60 fF budget"),
    ("60e-15", 1, "over the 60 fF budget"),
])
def test_the_node_is_held_against_its_budget(tmp_path, capsys, wiring, status, words):
    path = written(tmp_path, "node", "Cw1 outp vss 2e-15", f"Cw1 outp vss {wiring}")
    assert oc.main(["--netlist", str(path), "--no-estimate", "--node", "--work", str(tmp_path / "run")]) == status
    out = capsys.readouterr().out
    assert re.search(rf"^outp: [\d.]+ fF of drain, resistor and wiring capacitance, {words}", out, re.M)
    assert "the larger node capacitance is on" in out
