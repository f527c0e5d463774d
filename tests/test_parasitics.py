import pytest

from analysis import parasitics
from analysis.parasitics import ParasiticsError, kind, read, reduce

NETLIST = """\
* extracted
.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
X0 outn inp tail1__a_1t0 vss__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 outp__label1xt2 inn tail1__a_1t1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 vss ibias1 tail1 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
Rw0 tail1 tail1__a_1t0 2.5
Rw1 tail1 tail1__a_1t1 3.5
Rw2 vss vss__label6xt1 0.5
Rw3 vss vss__label6xt3 1e15
Rw4 outp outp__label1xt2 4
Cw0 outn outp 4e-15
Cw1 outp tail1 1.4e-14
Cw2 inp outn 7e-15
Cw3 ibias1 tail1__a_1t0 5e-15
.ends transconductor
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "transconductor.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("element, first, second, expected", [
    ("R", "tail1", "tail1__a_1t0", "tail_r"),
    ("R", "vss__label6xt1", "vss", "vss_r"),
    ("R", "outp", "outp__label1xt2", "output_r"),
    ("R", "inn__label3xt8", "inn", "input_r"),
    ("R", "vdd", "vdd__label7xn1", "vdd_r"),
    ("R", "ibias1", "ibias1__label4xt88", "other_r"),
    ("C", "outn", "outp", "coupling_c"),
    ("C", "outp", "inn__label3xn1", "coupling_c"),
    ("C", "inn", "outp", "coupling_c"),
    ("C", "outp", "tail1", "output_c"),
    ("C", "vss", "outn__label0xn4", "output_c"),
    ("C", "inp", "outp", "output_c"),
    ("C", "ibias1", "tail1", "other_c"),
])
def test_classes(element, first, second, expected):
    assert kind(element, first, second) == expected


def test_nothing_kept_shorts_every_resistor_onto_its_net(tmp_path):
    text, counts = reduce(*read(netlist(tmp_path)), [])
    assert counts == {"R": 0, "C": 0}
    assert "X0 outn inp tail1 vss sky130_fd_pr__nfet_01v8" in text
    assert "X1 outp inn tail1 vss sky130_fd_pr__nfet_01v8" in text
    assert "__" not in text.replace("sky130_fd_pr__", "")


def test_one_class_kept(tmp_path):
    text, counts = reduce(*read(netlist(tmp_path)), ["tail_r", "output_c"])
    assert counts == {"R": 2, "C": 1}
    assert "X0 outn inp tail1__a_1t0 vss" in text
    assert "tail1 tail1__a_1t1 3.5" in text
    assert "outp tail1 1.4e-14" in text
    assert "4e-15" not in text and "7e-15" not in text


def test_a_resistor_between_two_nets_fails(tmp_path):
    with pytest.raises(ParasiticsError):
        reduce(*read(netlist(tmp_path, NETLIST.replace("Rw4 outp outp__label1xt2", "Rw4 outp outn"))), [])


@pytest.mark.parametrize("old, new", [
    ("Cw0 outn outp 4e-15", "Cw0 outn outp four"),
    ("Cw0 outn outp 4e-15", "Cw0 outn outp -4e-15"),
    ("Cw0 outn outp 4e-15", "Cw0 outn outp inf"),
    ("Cw0 outn outp 4e-15", "Lw0 outn outp 4e-15"),
    (".ends transconductor\n", ""),
    ("X2 vss ibias1 tail1 vss__label6xt3 sky130_fd_pr__nfet_01v8", "X2 vss ibias1 tail1 vss__label6xt3 nfet"),
])
def test_garbled_netlists_fail(tmp_path, old, new):
    with pytest.raises(ParasiticsError):
        read(netlist(tmp_path, NETLIST.replace(old, new)))


def test_an_unknown_class_fails(tmp_path):
    with pytest.raises(ParasiticsError):
        reduce(*read(netlist(tmp_path)), ["nokit_r"])


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert parasitics.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
