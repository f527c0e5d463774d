import re
import shutil
import subprocess
from pathlib import Path

import pytest

from analysis import conditions, decks, record
from analysis.netlists import NetlistError
from analysis.schematic import compare, compare_conditions, compare_devices, devices, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NETLIST = ROOT / "build/xschem/transconductor.spice"
RECORD = ROOT / "design/sizing.toml"
CONDITIONS = ROOT / "benches/conditions.spice"
SMALL_NETLIST = CASES / "schematic_small.spice"

# the design that tests/cases/schematic_small.spice draws
SMALL = decks.Design(l=1, w1=2, fingers1=1, w2=2, fingers2=1, tail_w=4, tail_l=1, tail_fingers1=1,
                     tail_fingers2=1, ratio=2, i1=400e-6, i2=132.4e-6, load_w=1.41, load_l=5.52, vcm=1.2,
                     dummies=1, tail_dummies1=1, tail_dummies2=1, load_segments=2, load_dummies=1)


def built():
    for path in (NETLIST, CONDITIONS):
        if not path.is_file():
            pytest.fail(f"{path} is not built: run make first")
    return NETLIST


def edited(tmp_path, old, new):
    text = SMALL_NETLIST.read_text()
    assert old in text
    path = tmp_path / "transconductor.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# the A2 finger on outp, with its continuation line
A2_LINE = re.search(r"^XM3\[0\] .*\n\+.*", SMALL_NETLIST.read_text(), re.M).group(0)


# the built netlist

def test_the_schematic_equals_the_record_and_the_conditions():
    assert compare(built(), RECORD, CONDITIONS) == []


def test_a_width_changed_in_the_schematic_fails(tmp_path):
    built()
    for suffix in (".sch", ".sym"):
        shutil.copy(ROOT / f"design/transconductor{suffix}", tmp_path / f"transconductor{suffix}")
    schematic = tmp_path / "transconductor.sch"
    text = schematic.read_text()
    pattern = re.compile(r"(name=M3\[\d+:0\]\n(?:[^\n]*\n)*?W=)([0-9.]+)")
    width = float(pattern.search(text).group(2))
    schematic.write_text(pattern.sub(lambda match: f"{match.group(1)}{width * 2:g}", text, count=1))

    result = subprocess.run(["make", "-s", "schematic", f"SCHEMATIC={schematic}", f"SCHEMATIC_OUT={tmp_path / 'out'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    differences = compare(tmp_path / "out/transconductor.spice", RECORD, CONDITIONS)
    assert any(f"w={width * 2:g} " in line and "g=inp s=tail2" in line for line in differences)
    assert any(f"w={width:g} " in line and "g=inp s=tail2" in line for line in differences)


def test_a_width_changed_in_the_record_fails(tmp_path):
    built()
    copy = tmp_path / "sizing.toml"
    text = RECORD.read_text()
    width = record.read(RECORD)[0].w1
    changed = re.sub(r"(\[a1\]\n(?:[^\[]*\n)*?w_um = )[0-9.]+", lambda match: f"{match.group(1)}{width * 1.25!r}",
                     text, count=1)
    assert changed != text
    copy.write_text(changed)
    differences = compare(built(), copy, CONDITIONS)
    assert any(f"w={width * 1.25:g} " in line and "g=inp s=tail1" in line for line in differences)


def test_a_current_changed_in_the_conditions_fails(tmp_path):
    built()
    copy = tmp_path / "conditions.spice"
    text = CONDITIONS.read_text()
    changed = re.sub(r"\.param ibias2=\S+", ".param ibias2=1e-05", text)
    assert changed != text
    copy.write_text(changed)
    differences = compare(built(), RECORD, copy)
    assert len(differences) == 1 and "'.param ibias2=1e-05' where the record gives '.param ibias2=" in differences[0]


# devices

def test_the_small_case_equals_its_design():
    assert compare_devices(SMALL_NETLIST, SMALL) == []
    assert sum(devices(SMALL_NETLIST).values()) == 21


def test_the_resistor_ends_may_be_either_way_round(tmp_path):
    path = edited(tmp_path, "XRP1 rp_1 vdd vss", "XRP1 vdd rp_1 vss")
    assert compare_devices(path, SMALL) == []


@pytest.mark.parametrize("extra", [True, False])
def test_a_device_more_or_fewer_than_the_record_fails(tmp_path, extra):
    path = edited(tmp_path, A2_LINE + "\n", A2_LINE + "\n" + A2_LINE.replace("XM3[0]", "XM3[1]") + "\n" if extra
                  else "")
    differences = compare_devices(path, SMALL)
    assert differences == [f"{path} holds {2 if extra else 0} and the record gives 1 of "
                           f"sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 d=outp g=inp s=tail2 b=vss"]


def test_a_finger_more_in_the_record_fails():
    differences = compare_devices(SMALL_NETLIST, SMALL.with_(fingers2=2))
    assert len(differences) == 2 and all("holds 1 and the record gives 2" in line for line in differences)


def test_uncrossed_a2_drains_fail(tmp_path):
    path = edited(tmp_path, "XM3[0] outp", "XM3[0] outn")
    path.write_text(path.read_text().replace("XM4[0] outn", "XM4[0] outp"))
    assert len(compare_devices(path, SMALL)) == 4


# refusals

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        devices(tmp_path / "transconductor.spice")
    assert main(["--netlist", str(tmp_path / "transconductor.spice"), "--record", str(RECORD),
                 "--conditions", str(CONDITIONS)]) == 1


def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="has no .ends"):
        devices(CASES / "schematic_garbled.spice")


def test_a_netlist_that_is_not_text_fails(tmp_path):
    path = tmp_path / "transconductor.spice"
    path.write_bytes(SMALL_NETLIST.read_bytes().replace(b"outp", b"out\xff", 1))
    with pytest.raises(NetlistError, match="not UTF-8"):
        devices(path)


@pytest.mark.parametrize("old, new, message", [
    ("' sa=0", " sa=0", "unclosed quote"),
    ("sa=0 sb=0", "sa=0 sb 0", "cannot read"),
    ("XM3[0] outp inp tail2 vss", "XM3[0] outp inp tail2", "has 3 terminals"),
    ("L=1 W=2 nf=1", "L=1 W=two nf=1", "not a positive number"),
    ("L=1 W=2 nf=1", "L=1 nf=1", "has no w"),
    (".subckt transconductor inp inn", ".subckt transconductor inn inp", "the ports of transconductor"),
    (".subckt transconductor", ".subckt gm", "no subcircuit transconductor"),
])
def test_an_unreadable_line_fails(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        devices(edited(tmp_path, old, new))


@pytest.mark.parametrize("key", ["m", "mult", "nf"])
def test_more_than_one_device_in_an_instance_fails(tmp_path, key):
    line = A2_LINE.replace(" nf=1 ", " ") + f" {key}=2" if key == "nf" else A2_LINE.replace(f" {key}=1", f" {key}=2")
    assert line != A2_LINE
    with pytest.raises(NetlistError, match=f"{key}=2"):
        devices(edited(tmp_path, A2_LINE, line))


@pytest.mark.parametrize("line, kind", [
    ("R1 outp outn 3k", "ideal resistor"),
    ("C1 outp vss 100f", "ideal capacitor"),
    ("V1 tail1 vss 0", "ideal voltage source"),
    ("E1 outp vss inp inn 1", "ideal voltage-controlled voltage source"),
    ("B1 outp vss i=v(inp)", "ideal behavioural source"),
])
def test_an_ideal_element_fails(tmp_path, line, kind):
    with pytest.raises(NetlistError, match=kind):
        devices(edited(tmp_path, ".ends", f"{line}\n.ends"))


def test_a_device_outside_the_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="XM9 stands outside every subcircuit"):
        devices(edited(tmp_path, ".end\n", "XM9 outp inp tail1 vss sky130_fd_pr__nfet_01v8 L=1 W=2\n.end\n"))


def test_a_model_outside_the_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="outside the kit"):
        devices(edited(tmp_path, "sky130_fd_pr__nfet_01v8", "nokit__nfet_01v8"))


def test_a_device_that_is_not_a_subcircuit_call_fails(tmp_path):
    with pytest.raises(NetlistError, match="not a call of a kit subcircuit"):
        devices(edited(tmp_path, ".ends", "D1 vss outp sky130_fd_pr__diode_pw2nd_05v5\n.ends"))


# conditions and record

def test_the_conditions_of_the_small_design_are_equal(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(conditions.text(SMALL))
    assert compare_conditions(path, SMALL) == []


def test_a_line_more_in_the_conditions_fails(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(conditions.text(SMALL) + ".param spare=1\n")
    line = len(conditions.text(SMALL).splitlines()) + 1
    assert compare_conditions(path, SMALL) == [f"{path}:{line}: '.param spare=1' where the record gives 'no line'"]


def test_missing_conditions_fail(tmp_path):
    assert compare_conditions(tmp_path / "conditions.spice", SMALL) == [f"{tmp_path / 'conditions.spice'}: "
                                                                         "no bench conditions"]


def test_a_garbled_record_fails(tmp_path):
    copy = tmp_path / "sizing.toml"
    copy.write_text("[bias\nvdd_v = 1.8\n")
    differences = compare(SMALL_NETLIST, copy, CONDITIONS)
    assert len(differences) == 1 and str(copy) in differences[0]
