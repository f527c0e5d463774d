import math

import pytest

from bench_runs import run_bench

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

CONDITIONS = """* conditions of the ideal stand-ins
.param ibias1=100u ibias2=40u vcm=1.2 tone_peak=0.05 cload=100f mirror_ratio=4
"""

# an ideal block of known figures: each pair a transconductance into ideal loads, each tail a
# current-controlled source of a stated share of N times its reference
IDEAL = """.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss
vsense1 ibias1 ref1 0
rref1 ref1 vss 1k
vsense2 ibias2 ref2 0
rref2 ref2 vss 1k
ftail1 vdd tail1 vsense1 {share1 * 4}
ftail2 vdd tail2 vsense2 {share2 * 4}
rtail1 tail1 vss 1k
rtail2 tail2 vss 1k
gplus vdd outp inplant inn {gm / 2}
gminus vdd outn inn inplant {gm / 2}
rloadp vdd outp {rload}
rloadn vdd outn {rload}
vplant inplant inp {offset}
rplant inplant vss 1g
.ends transconductor
"""


def bench(tmp_path, name, netlist_text, **values):
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(CONDITIONS)
    netlist = tmp_path / "ideal.spice"
    parameters = dict(gm=1e-3, rload=3e3, share1=0.95, share2=0.9, offset=0.0)
    parameters.update(values)
    netlist.write_text("".join(f".param {key}={value}\n" for key, value in parameters.items()) + netlist_text)
    body = (BENCHES / name).read_text().replace("$ROOT/benches/conditions.spice", str(conditions))
    return run_bench(tmp_path / "run", netlist, body)


# ac

def test_ac_gain_and_bandwidth_of_an_ideal_block_by_hand(tmp_path):
    figures, _, failed = bench(tmp_path, "ac.sp", IDEAL)
    assert not failed

    # gm R over a single pole of R and the load capacitance
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1e-3 * 3e3), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(1 / (2 * math.pi * 3e3 * 100e-15) / 1e6, rel=0.005)


def test_ac_bandwidth_follows_the_load(tmp_path):
    figures, _, failed = bench(tmp_path, "ac.sp", IDEAL, rload=1.5e3)
    assert not failed
    assert figures["bw_mhz"] == pytest.approx(1 / (2 * math.pi * 1.5e3 * 100e-15) / 1e6, rel=0.005)


def test_ac_without_its_conditions_fails(tmp_path):
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(".param gm=1e-3 rload=3e3 share1=1 share2=1 offset=0\n" + IDEAL)
    body = (BENCHES / "ac.sp").read_text().replace("$ROOT/benches/conditions.spice", str(tmp_path / "none.spice"))
    figures, _, failed = run_bench(tmp_path / "run", netlist, body)
    assert failed or "gain_db" not in figures


# dc

def test_dc_tail_ratios_are_read_apart(tmp_path):
    figures, _, failed = bench(tmp_path, "dc.sp", IDEAL, share1=0.95, share2=0.9)
    assert not failed
    assert figures["tail1_ratio"] == pytest.approx(0.95, rel=1e-3)
    assert figures["tail2_ratio"] == pytest.approx(0.9, rel=1e-3)


def test_dc_tail_ratios_in_the_other_order(tmp_path):
    figures, _, failed = bench(tmp_path, "dc.sp", IDEAL, share1=0.9, share2=0.95)
    assert not failed
    assert figures["tail1_ratio"] == pytest.approx(0.9, rel=1e-3)
    assert figures["tail2_ratio"] == pytest.approx(0.95, rel=1e-3)


def test_dc_supply_current_counts_references_and_tails(tmp_path):
    figures, _, failed = bench(tmp_path, "dc.sp", IDEAL, share1=0.95, share2=0.9)
    assert not failed

    # references and tails; the ideal pairs carry no current at zero input, so the outputs sit at vdd
    references = 100e-6 + 40e-6
    tails = 0.95 * 4 * 100e-6 + 0.9 * 4 * 40e-6
    assert figures["idd_ma"] == pytest.approx((references + tails) * 1e3, rel=1e-3)
    assert figures["out_cm_v"] == pytest.approx(1.8, abs=1e-6)


# offset

@pytest.mark.parametrize("planted_mv", [3.0, -2.0])
def test_offset_reads_the_input_that_nulls_the_output(tmp_path, planted_mv):
    figures, _, failed = bench(tmp_path, "offset.sp", IDEAL, offset=planted_mv * 1e-3)
    assert not failed

    # a source in series with inp adds to the input, so the nulling input is its negative
    assert figures["vos_mv"] == pytest.approx(-planted_mv, abs=0.01)
