import math
from pathlib import Path

import numpy as np
import pytest

from analysis import conditions, decks, fit, intercept, record, twotone
from analysis.runs import PRODUCTS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INCLUDE = ".include $ROOT/benches/conditions.spice"

# harmonics of 10 MHz that carry the products and the tones
HARMONICS = {90e6: 9, 100e6: 10, 110e6: 11, 120e6: 12}


def deck(path, folder, control=""):
    """A deck at tt on the schematic netlist of the sizing record, with the header that sign-off would add."""
    design, _ = record.read(ROOT / "design/sizing.toml")
    netlist = folder / "transconductor.spice"
    netlist.write_text(decks.subcircuit(design))
    title, rest = path.read_text().split("\n", 1)
    assert rest.count(INCLUDE) == 1
    rest = rest.replace(INCLUDE, conditions.text(design).rstrip("\n"))
    rest = rest.replace(".control\n", ".control\n" + control, 1).replace("\n.endc", "\necho gatil done\n.endc", 1)
    tt = decks.CORNER["tt"]
    return (f"{title}\n{decks.models(tt)}\n.temp {tt.temp:g}\n.param vdd={decks.VDD:g}\n"
            f".include {netlist}\n{rest}")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """One run of the two-tone bench, with ngspice's fourier of the composite and A1-only outputs."""
    folder = tmp_path_factory.mktemp("twotone")
    harmonics = max(HARMONICS.values()) + 1
    text = deck(ROOT / "benches/twotone.sp", folder, f"set nfreqs={harmonics}\nset fourgridsize=2048\n")
    for case in ("composite", "a1"):
        written = f"wrdata tran_{case}.txt out\n"
        assert text.count(written) == 1
        text = text.replace(written, f"{written}echo fourier of {case}\nfourier 10e6 out\n")
    decks.run(text, folder)
    return folder


def fourier_table(log, case):
    """Magnitude of each harmonic from ngspice's fourier table printed after the case's mark."""
    part = log.split(f"fourier of {case}\n", 1)
    assert len(part) == 2, f"no fourier table of {case}"
    rows = {}
    for line in part[1].splitlines()[:40]:
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            rows[int(words[0])] = (float(words[1]), float(words[2]))
        if len(rows) == max(HARMONICS.values()) + 1:
            break
    for frequency, k in HARMONICS.items():
        assert rows[k][0] == pytest.approx(frequency), f"harmonic {k} of {case} is not at {frequency:g} Hz"
    return {frequency: rows[k][1] for frequency, k in HARMONICS.items()}


def fourier_imd3(log, case):
    lines = fourier_table(log, case)
    tones = 10 * math.log10((lines[100e6] ** 2 + lines[110e6] ** 2) / 2)
    return {frequency: 20 * math.log10(lines[frequency]) - tones for frequency in PRODUCTS}


def test_a1_imd3_against_the_two_tone_relation_by_hand(bench, tmp_path):
    decks.run(deck(CASES / "twotone_transfer.sp", tmp_path), tmp_path)
    x, y = np.loadtxt(tmp_path / "transfer.txt", unpack=True)
    assert len(x) == 201 and x[0] == pytest.approx(-0.2) and x[-1] == pytest.approx(0.2)

    # the fifth-order term keeps c3 to the curve's own third order over the 0.2 V sweep
    coefficients = fit.odd_fit(x, y, order=5)
    c1, c3 = coefficients[1], coefficients[3]
    _, output_intercept = intercept.intercept_amplitudes(c1, c3)
    oip3 = intercept.level_db(output_intercept)
    pout = intercept.level_db(abs(c1) * decks.TONE_PEAK)
    hand = intercept.third_order_level(oip3, pout) - pout

    figures = twotone.figures(bench)

    # a DC fit leaves out the output pole and the drain capacitances, which move the products
    # against the tones by tenths of a dB at 100 MHz; 1.5 dB is a quarter of the 6 dB that a
    # factor of 2 in the product's amplitude gives, and A2 alone reads further off than that
    tolerance = 1.5
    assert figures["imd3_a1_dbc"] == pytest.approx(hand, abs=tolerance)
    assert abs(figures["imd3_a2_dbc"] - hand) > tolerance
    assert abs(figures["imd3_dbc"] - hand) > tolerance


def test_improvement_against_ngspice_fourier(bench):
    log = (bench / "run.log").read_text()
    composite = fourier_imd3(log, "composite")
    a1 = fourier_imd3(log, "a1")
    improvement = min(a1[f] - composite[f] for f in PRODUCTS)

    readings = twotone.readings(bench)
    figures = twotone.figures(bench)

    # fourier reads the same samples over the same last 100 ns, so the two agree to far better
    # than 0.001 dB, while a swapped product or a factor of 2 moves a figure by a tenth of a dB or more
    tolerance = 0.001
    assert figures["improvement_db"] == pytest.approx(improvement, abs=tolerance)
    for f in PRODUCTS:
        assert readings["composite"]["imd3"][f] == pytest.approx(composite[f], abs=tolerance)
        assert readings["a1"]["imd3"][f] == pytest.approx(a1[f], abs=tolerance)
    swapped = min(a1[f] - composite[sum(PRODUCTS) - f] for f in PRODUCTS)
    assert abs(swapped - improvement) > tolerance
