import re

import pytest

from analysis.netlists import NetlistError, compare_ring, main, read, subcircuit

RING = "* ptap_ring_small drawn by gatil\n.subckt ptap_ring_small vss\n.ends ptap_ring_small\n"
WELL = ("* nwell_ring_small, extracted by Magic\n.subckt nwell_ring_small vdd\n"
        "Cw0 untied_substrate vdd 1.86838e-14\nRfloat0 untied_substrate 0 1e15\n"
        "Rsubstrate untied_substrate 0 1m\n.ends nwell_ring_small\n")


def files(tmp_path, extracted, schematic):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "schematic").mkdir()
    for folder, text in (("extracted", extracted), ("schematic", schematic)):
        cell = text.split(".subckt ")[1].split()[0] if ".subckt " in text else "ptap_ring_small"
        (tmp_path / folder / f"{cell}.spice").write_text(text)
    return tmp_path / "extracted", tmp_path / "schematic"


def test_an_empty_ring_matches(tmp_path):
    extracted, schematic = files(tmp_path, RING, RING)
    assert compare_ring(extracted / "ptap_ring_small.spice", schematic / "ptap_ring_small.spice",
                        "ptap_ring_small") == []


def test_parasitics_of_a_well_are_no_device(tmp_path):
    schematic = ".subckt nwell_ring_small vdd\n.ends nwell_ring_small\n"
    extracted, drawn = files(tmp_path, WELL, schematic)
    assert main(["--extracted", str(extracted), "--schematic", str(drawn), "nwell_ring_small"]) == 0


def test_a_device_in_the_layout_fails(tmp_path):
    layout = RING.replace(".ends", "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    extracted, schematic = files(tmp_path, layout, RING)
    faults = compare_ring(extracted / "ptap_ring_small.spice", schematic / "ptap_ring_small.spice",
                          "ptap_ring_small")
    assert len(faults) == 1 and "layout of a ring holds a device" in faults[0]


def test_a_device_in_the_schematic_fails(tmp_path):
    drawn = RING.replace(".ends", "D1 0 vss sky130_fd_pr__diode_pw2nd_05v5\n.ends")
    extracted, schematic = files(tmp_path, RING, drawn)
    assert main(["--extracted", str(extracted), "--schematic", str(schematic), "ptap_ring_small"]) == 1


@pytest.mark.parametrize("layout_port, drawn_port", [("vss", "gnd"), ("gnd", "vss")])
def test_ports_that_differ_fail_in_either_order(tmp_path, layout_port, drawn_port):
    extracted, schematic = files(tmp_path, RING.replace("vss", layout_port), RING.replace("vss", drawn_port))
    faults = compare_ring(extracted / "ptap_ring_small.spice", schematic / "ptap_ring_small.spice",
                          "ptap_ring_small")
    assert len(faults) == 1 and f"ports {layout_port} extracted, {drawn_port} drawn" in faults[0]


def test_a_second_port_fails(tmp_path):
    extracted, schematic = files(tmp_path, RING.replace("small vss", "small vss sub"), RING)
    assert main(["--extracted", str(extracted), "--schematic", str(schematic), "ptap_ring_small"]) == 1


def test_a_missing_netlist_fails(tmp_path):
    extracted, schematic = files(tmp_path, RING, RING)
    (extracted / "ptap_ring_small.spice").unlink()
    assert main(["--extracted", str(extracted), "--schematic", str(schematic), "ptap_ring_small"]) == 1
    with pytest.raises(NetlistError, match="cannot read"):
        subcircuit(extracted / "ptap_ring_small.spice", "ptap_ring_small")


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt ptap_ring_small vss\n", "has no .ends"),
    (".subckt ptap_ring_small vss\n.include other.spice\n.ends\n", ".include inside"),
    (".subckt ptap_ring_small vss\n%garbled vss\n.ends\n", "cannot read the line"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "ptap_ring_small.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        subcircuit(path, "ptap_ring_small")


@pytest.mark.parametrize("text, message", [
    ("* two\n.subckt a x\n.ends\n\n.subckt A y\n.ends\n", r":5: A is defined twice"),
    ("* stray\n.ends\n", r":2: \.ends outside a subcircuit"),
    ("* nested\n.subckt a x\n.subckt b y\n.ends\n.ends\n", r":2: a has no \.ends"),
    ("* cut\n.subckt a x\nX1 x\n+ y b\n%z\n.ends\n", r":5: cannot read the line '%z' of a"),
])
def test_a_fault_names_its_line(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=re.escape(str(path)) + message):
        read(path)


def test_every_subcircuit_is_read_with_its_global_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* two cells\n.global VDD vss\n.subckt inner p n w=1\nXR p\n+ n p model\n.ends\n"
                    ".subckt outer a\nXI a a inner\nCw a 0 1f\n.ends\n")
    netlist = read(path)
    assert netlist.globals == {"vdd", "vss"}
    assert sorted(netlist.subcircuits) == ["inner", "outer"]
    assert netlist.subcircuits["inner"].ports == ["p", "n"]
    assert netlist.subcircuits["inner"].lines == [(4, "XR p n p model")]
    assert netlist.subcircuits["outer"].lines == [(8, "XI a a inner"), (9, "Cw a 0 1f")]
