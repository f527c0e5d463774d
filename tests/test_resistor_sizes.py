import re
from pathlib import Path

import pytest

from analysis.netlists import NetlistError
from analysis.resistor_sizes import compare, main, resistor_cells, resistors

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FIXTURES = TESTS / "fixtures"
CELL = "resistors_case"


def case(name):
    return (CASES / f"resistor_sizes_{name}.spice").read_text()


def folders(tmp_path, extracted, drawn, cell=CELL):
    """An extraction folder and a netlist folder, each holding one cell's netlist."""
    for folder, text in (("extracted", extracted), ("spice", drawn)):
        (tmp_path / folder).mkdir(exist_ok=True)
        if text is not None:
            (tmp_path / folder / f"{cell}.spice").write_text(text)
    return tmp_path / "extracted", tmp_path / "spice"


def run(tmp_path, extracted, drawn, capsys, cell=CELL):
    extracted_folder, drawn_folder = folders(tmp_path, extracted, drawn, cell)
    status = main(["--extracted", str(extracted_folder), "--netlist", str(drawn_folder), cell])
    return status, capsys.readouterr().out


def length(text, instance, value):
    """The text with one instance's l= replaced."""
    changed, count = re.subn(rf"^({instance} .* l=)\S+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1
    return changed


def test_the_extraction_matches_its_netlist(tmp_path, capsys):
    status, out = run(tmp_path, case("extracted"), case("drawn"), capsys)
    assert status == 0
    assert f"{CELL} against " in out
    assert ": 6 devices match, 2 shorted, worst +0.000 % in length" in out


# relative differences of X1, drawn 4 um long as XA1
@pytest.mark.parametrize("value, passes", [
    ("4.044", False), ("3.956", False), ("4.036", True), ("3.964", True), ("4.04", True), ("3.96", True),
])
def test_a_length_just_past_one_percent_fails_on_either_side(tmp_path, capsys, value, passes):
    status, out = run(tmp_path, length(case("extracted"), "X1", value), case("drawn"), capsys)
    assert status == (0 if passes else 1)
    expected = (float(value) - 4) / 4 * 100
    assert f"worst {expected:+.3f} % in length (X1 against XA1)" in out
    if not passes:
        assert f"X1 (w=0.69 l={value}) extracted against XA1 (w=0.69 l=4) drawn: {expected:+.3f} %" in out


@pytest.mark.parametrize("first, second, worst", [
    ("4.06", "6.18", "+3.000 % in length (X3 against XB2)"),
    ("4.12", "6.09", "+3.000 % in length (X1 against XA1)"),
    ("3.88", "6.09", "-3.000 % in length (X1 against XA1)"),
    ("4.06", "5.82", "-3.000 % in length (X3 against XB2)"),
])
def test_the_worst_of_two_segments_is_named_in_either_order(tmp_path, capsys, first, second, worst):
    extracted = length(length(case("extracted"), "X1", first), "X3", second)
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == 1
    assert f"worst {worst}" in out
    assert out.count("extracted against") == 2


def test_lengths_are_paired_for_the_least_worst_difference(tmp_path, capsys):
    # nearest first would pair X1 with XB1 and leave 4 um against 4.08 um, 2% apart
    drawn = length(case("drawn"), "XB1", "4.05")
    extracted = length(length(case("extracted"), "X1", "4.03"), "X5", "4.08")
    status, out = run(tmp_path, extracted, drawn, capsys)
    assert status == 0
    assert "worst +0.750 % in length (X1 against XA1)" in out


@pytest.mark.parametrize("width, passes", [("0.7", False), ("0.68", False), ("0.696", True), ("0.684", True)])
def test_a_width_past_one_percent_fails(tmp_path, capsys, width, passes):
    extracted = case("extracted").replace("rc vss sky130_fd_pr__res_high_po_0p69 l=5",
                                          f"rc vss sky130_fd_pr__res_high_po_0p69 w={width} l=5")
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == (0 if passes else 1)
    assert f"% in width (X5 against XB1)" in out


def test_a_generic_device_against_a_fixed_width_one_fails(tmp_path, capsys):
    extracted = case("extracted").replace("rc vss sky130_fd_pr__res_high_po_0p69 l=5",
                                          "rc vss sky130_fd_pr__res_high_po w=0.69 l=5")
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == 1
    assert "1 sky130_fd_pr__res_high_po connected extracted and 0 drawn, unpaired X5" in out
    assert "3 sky130_fd_pr__res_high_po_0p69 connected extracted and 4 drawn, unpaired XB1" in out


def test_generic_devices_of_mixed_widths_pair_by_both_sizes(tmp_path, capsys):
    drawn = case("drawn").replace("_0p69 w=0.69 l=5", " w=1.0 l=10").replace("_0p69 w=0.69 l=6", " w=1.005 l=20")
    extracted = (case("extracted").replace("_0p69 l=5", " w=1.005 l=10")
                 .replace("_0p69 l=6", " w=1.0 l=20"))
    status, out = run(tmp_path, extracted, drawn, capsys)
    assert status == 0
    assert "worst +0.500 % in width (X5 against XB1)" in out


@pytest.mark.parametrize("side", ["extracted", "drawn"])
def test_a_segment_too_many_on_either_side_fails(tmp_path, capsys, side):
    texts = {"extracted": case("extracted"), "drawn": case("drawn")}
    texts[side] = texts[side].replace(".ends", "X9 ra rb vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=9\n.ends")
    status, out = run(tmp_path, texts["extracted"], texts["drawn"], capsys)
    assert status == 1
    counts = "5 sky130_fd_pr__res_high_po_0p69 connected extracted and 4 drawn" if side == "extracted" else \
        "4 sky130_fd_pr__res_high_po_0p69 connected extracted and 5 drawn"
    assert f"{counts}, unpaired X9" in out


def test_a_segment_missing_fails(tmp_path, capsys):
    extracted = "\n".join(line for line in case("extracted").splitlines() if not line.startswith("X0 "))
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == 1
    assert "3 sky130_fd_pr__res_high_po_0p69 connected extracted and 4 drawn, unpaired XA2" in out


@pytest.mark.parametrize("side, line, counts, unpaired", [
    ("extracted", "X4 ", "1 sky130_fd_pr__res_high_po_0p69 shorted extracted and 2 drawn", "XD2"),
    ("drawn", "XD2 ", "2 sky130_fd_pr__res_high_po_0p69 shorted extracted and 1 drawn", "X4"),
])
def test_a_shorted_dummy_missing_on_either_side_fails(tmp_path, capsys, side, line, counts, unpaired):
    texts = {"extracted": case("extracted"), "drawn": case("drawn")}
    texts[side] = "\n".join(text for text in texts[side].splitlines() if not text.startswith(line))
    status, out = run(tmp_path, texts["extracted"], texts["drawn"], capsys)
    assert status == 1
    assert f"{counts}, unpaired {unpaired}" in out


def test_a_dummy_that_is_not_shorted_fails(tmp_path, capsys):
    extracted = case("extracted").replace("X4 vss vss vss", "X4 vss ra vss")
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == 1
    assert "1 sky130_fd_pr__res_high_po_0p69 shorted extracted and 2 drawn" in out


def test_the_substrate_terminal_decides_no_short(tmp_path, capsys):
    extracted = case("extracted").replace("X1 net_2_425_10_695 ra vss", "X1 net_2_425_10_695 ra ra")
    status, out = run(tmp_path, extracted, case("drawn"), capsys)
    assert status == 0


def test_dummies_joined_through_wire_resistors_are_shorted(tmp_path, capsys):
    rc = (FIXTURES / "resistor_sizes_medium_rc.spice").read_text()
    drawn = (FIXTURES / "resistor_sizes_medium_drawn.spice").read_text()
    status, out = run(tmp_path, rc, drawn, capsys, cell="resistors_medium")
    assert status == 0
    assert ": 12 devices match, 4 shorted" in out

    shorted = [r.name for r in resistors(FIXTURES / "resistor_sizes_medium_rc.spice", "resistors_medium")
               if r.shorted]
    assert shorted == ["X0", "X1", "X8", "X9"]


def test_without_its_wire_resistors_the_rc_extraction_fails(tmp_path, capsys):
    rc = "\n".join(line for line in (FIXTURES / "resistor_sizes_medium_rc.spice").read_text().splitlines()
                   if not line.startswith("Rw"))
    drawn = (FIXTURES / "resistor_sizes_medium_drawn.spice").read_text()
    status, out = run(tmp_path, rc, drawn, capsys, cell="resistors_medium")
    assert status == 1
    assert "0 sky130_fd_pr__res_high_po_1p41 shorted extracted and 4 drawn" in out


def test_a_hierarchical_netlist_matches_the_flat_extraction(tmp_path, capsys):
    status, out = run(tmp_path, case("extracted"), case("hierarchical"), capsys)
    assert status == 0
    assert ": 6 devices match, 2 shorted" in out
    names = sorted(r.name for r in resistors(CASES / "resistor_sizes_hierarchical.spice", CELL))
    assert names == ["XA/XS1", "XA/XS2", "XB/XS1", "XB/XS2", "XDL/XR", "XDR/XR"]


def test_a_hierarchical_netlist_maps_ports_to_its_nets(tmp_path, capsys):
    drawn = case("hierarchical").replace("XDL vss vss end_dummy", "XDL vss ra end_dummy")
    status, out = run(tmp_path, case("extracted"), drawn, capsys)
    assert status == 1
    # X2 and X4 are of one size, so either is left
    assert re.search(r"2 sky130_fd_pr__res_high_po_0p69 shorted extracted and 1 drawn, unpaired X[24]\n", out)


def test_inner_nets_of_two_instances_stay_apart(tmp_path):
    # both subcircuits name a node inner, and only the tie joins its own one to its port
    path = tmp_path / "nets.spice"
    path.write_text(".subckt stub a\nXS a inner a sky130_fd_pr__res_high_po_0p69 l=4\n.ends\n"
                    ".subckt tie b\nRT inner b 1\n.ends\n"
                    ".subckt top vss\nXU1 vss stub\nXU2 vss tie\n.ends\n")
    assert [r.shorted for r in resistors(path, "top")] == [False]


@pytest.mark.parametrize("tie", [".global vdd\n", "", ".global VDD\n"])
def test_global_nets_join_across_subcircuits(tmp_path, tie):
    path = tmp_path / "nets.spice"
    path.write_text(f"* globals\n{tie}.subckt half p\nXR vdd p p sky130_fd_pr__res_high_po_0p69 l=4\n"
                    "XG gnd p p sky130_fd_pr__res_high_po_0p69 l=4\n.ends\n"
                    ".subckt top vdd\nXU1 vdd half\nXU2 0 half\n.ends\n")
    shorted = {r.name: r.shorted for r in resistors(path, "top")}
    assert shorted == {"XU1/XR": bool(tie), "XU1/XG": False, "XU2/XR": False, "XU2/XG": True}


@pytest.mark.parametrize("change, message", [
    (("XA ra rb vss chain_a", "XA ra rb vss chain_c"), r":18: XA places chain_c, which is neither"),
    (("XA ra rb vss chain_a", "XA ra rb vss chain_a m=2"), r":18: XA has m= on a subcircuit of the file"),
    (("XA ra rb vss chain_a", "XA ra rb chain_a"), r":18: XA has 2 nodes, and chain_a has 3 ports"),
    (("XR p n n sky130_fd_pr__res_high_po_0p69 w=0.69 l=4", "XR p n end_dummy"),
     r":3: XR places end_dummy inside itself"),
])
def test_a_hierarchy_it_cannot_read_fails(tmp_path, change, message):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(case("hierarchical").replace(*change))
    with pytest.raises(NetlistError, match=re.escape(str(path)) + message):
        resistors(path, CELL)


def test_a_missing_extraction_fails(tmp_path, capsys):
    status, out = run(tmp_path, None, case("drawn"), capsys)
    assert status == 1
    assert f"{tmp_path / 'extracted' / CELL}.spice: cannot read" in out


def test_a_netlist_missing_from_a_second_folder_fails(tmp_path, capsys):
    extracted, drawn = folders(tmp_path, case("extracted"), case("drawn"))
    (tmp_path / "xschem").mkdir()
    status = main(["--extracted", str(extracted), "--netlist", str(drawn), "--netlist", str(tmp_path / "xschem"),
                   CELL])
    out = capsys.readouterr().out
    assert status == 1
    assert f"{CELL} against {drawn}: 6 devices match" in out
    assert f"{CELL} against {tmp_path / 'xschem'}: cannot compare" in out
    assert f"{tmp_path / 'xschem' / CELL}.spice: cannot read" in out


@pytest.mark.parametrize("name, side, message", [
    ("garbled_instance", "extracted", r":6: cannot read the instance 'X3 "),
    ("no_length", "extracted", r":8: X5 gives no l="),
    ("no_ends", "drawn", r":2: resistors_case has no .ends"),
])
def test_a_garbled_netlist_fails_naming_its_file_and_line(tmp_path, capsys, name, side, message):
    texts = {"extracted": case("extracted"), "drawn": case("drawn")}
    texts[side] = case(name)
    status, out = run(tmp_path, texts["extracted"], texts["drawn"], capsys)
    assert status == 1
    assert "cannot compare" in out
    path = tmp_path / ("extracted" if side == "extracted" else "spice") / f"{CELL}.spice"
    assert re.search(re.escape(str(path)) + message, out)


@pytest.mark.parametrize("old, new, message", [
    ("X3 net_3_615_10_695 rd vss sky130_fd_pr__res_high_po_0p69 l=6", "X3 net_3_615_10_695 rd",
     "X3 places rd, which is neither"),
    ("l=6", "l=6u", "X3 has l=6u, which is not a positive number"),
    ("l=6", "l=0", "X3 has l=0, which is not a positive number"),
    ("l=6", "l=nan", "X3 has l=nan, which is not a positive number"),
    ("l=6", "l=6 w=", "cannot read the instance"),
    ("l=6", "l=6 l=7", "cannot read the instance"),
    ("l=6", "l=6 m=1.5", "X3 has m=1.5, which is not a whole number"),
    ("l=6", "l=6 m=2 mult=1", "X3 has mult=1 and m=2"),
    ("l=6", "l=6 nf=2", "X3 has the parameter nf, which is not read"),
    ("_0p69 l=6", "_0p70 l=6", "X3 is a sky130_fd_pr__res_high_po_0p70, which the kit does not hold"),
    ("_0p69 l=6", " l=6", "X3 gives no w=, which sky130_fd_pr__res_high_po needs"),
    ("rd vss sky130", "rd sky130", "X3 has 2 terminals"),
    ("Cw0", "Rw0 net_2_425_10_695 vss\nCw0", "cannot read the resistor 'Rw0 net_2_425_10_695 vss'"),
    ("Cw0", "%w0", "cannot read the line '%w0"),
    (".subckt resistors_case", ".subckt other", "no subcircuit resistors_case"),
])
def test_a_line_it_cannot_read_fails(tmp_path, old, new, message):
    path = tmp_path / f"{CELL}.spice"
    text = case("extracted")
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError, match=re.escape(message)):
        resistors(path, CELL)


def test_m_multiplies_a_kit_device(tmp_path, capsys):
    drawn = "\n".join(line for line in case("drawn").splitlines() if not line.startswith("XD2 "))
    drawn = drawn.replace("XD1 vss vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4",
                          "XD1 vss vss vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4 mult=2 m=2")
    status, out = run(tmp_path, case("extracted"), drawn, capsys)
    assert status == 0


def test_a_cell_with_resistors_on_one_side_only_fails(tmp_path, capsys):
    empty = f".subckt {CELL} ra rb rc rd vss\n.ends {CELL}\n"
    status, out = run(tmp_path, case("extracted"), empty, capsys)
    assert status == 1
    assert "4 sky130_fd_pr__res_high_po_0p69 connected extracted and 0 drawn" in out
    assert "2 sky130_fd_pr__res_high_po_0p69 shorted extracted and 0 drawn" in out


def test_a_named_cell_without_resistors_fails(tmp_path, capsys):
    pair = (f".subckt {CELL} a b vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
            "Cw0 a b 1e-15\n.ends\n")
    status, out = run(tmp_path, pair, pair, capsys)
    assert status == 1
    assert f"{CELL} against {tmp_path / 'spice'}: no res_high_po device on either side" in out


def test_the_list_holds_only_resistor_cells(tmp_path, capsys):
    (tmp_path / f"{CELL}.spice").write_text(case("hierarchical"))
    (tmp_path / "pair_case.spice").write_text(".subckt pair_case a vss\nX1 a a vss vss sky130_fd_pr__nfet_01v8\n"
                                              ".ends\n")
    assert resistor_cells(tmp_path) == [CELL]
    assert main(["--list", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"{CELL}\n"


def test_with_no_cell_every_resistor_cell_of_the_first_folder_is_compared(tmp_path, capsys):
    extracted, drawn = folders(tmp_path, case("extracted"), case("drawn"))
    assert main(["--extracted", str(extracted), "--netlist", str(drawn)]) == 0
    assert f"{CELL} against {drawn}: 6 devices match" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    ["--list", "missing"],
    ["--extracted", "missing", "--netlist", "missing"],
])
def test_a_missing_folder_fails(tmp_path, capsys, arguments):
    arguments = [str(tmp_path / word) if word == "missing" else word for word in arguments]
    assert main(arguments) == 1
    assert "no such folder" in capsys.readouterr().out


def test_a_folder_without_resistor_cells_fails_when_no_cell_is_named(tmp_path, capsys):
    extracted, drawn = folders(tmp_path, case("extracted"), None)
    assert main(["--extracted", str(extracted), "--netlist", str(drawn)]) == 1
    assert "holds a res_high_po device" in capsys.readouterr().out


def test_a_garbled_netlist_in_the_listed_folder_fails(tmp_path, capsys):
    (tmp_path / f"{CELL}.spice").write_text(case("no_ends"))
    assert main(["--list", str(tmp_path)]) == 1
    assert "has no .ends" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [[], ["--extracted", "build/extracted"], ["--list", "build/spice", CELL]])
def test_arguments_it_cannot_use_fail(arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code == 2


def test_compare_returns_nothing_for_a_cell_without_resistors(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair a\n.ends\n")
    assert compare(path, path, "pair") is None
