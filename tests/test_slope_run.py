import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import conditions, decks, record
from bench_runs import run_bench

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ".include $ROOT/benches/conditions.spice"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The slope deck at tt on the schematic netlist of the sizing record, and the post script's figures."""
    folder = tmp_path_factory.mktemp("slope")
    design, _ = record.read(ROOT / "design/sizing.toml")
    netlist = folder / "transconductor.spice"
    netlist.write_text(decks.subcircuit(design))
    deck = (ROOT / "benches/slope.sp").read_text()
    assert deck.count(INCLUDE) == 1
    _, _, failed = run_bench(folder, netlist, deck.replace(INCLUDE, conditions.text(design)))
    assert not failed, (folder / "run.sp")

    result = subprocess.run([sys.executable, "benches/slope_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match[1]] = float(match[2])
    return folder, figures


def by_hand(path):
    """Mean tone power and the 90 and 120 MHz product powers, in dB, of the period from 200 to 300 ns."""
    table = np.loadtxt(path)
    start = int(round(200e-9 / (100e-9 / 2048)))
    assert table[start, 0] == pytest.approx(200e-9, rel=1e-6)
    window = table[start:start + 2048, 1]
    amplitude = 2 * np.abs(np.fft.rfft(window)) / 2048
    tones = 10 * math.log10((amplitude[10] ** 2 + amplitude[11] ** 2) / 2)
    return tones, 20 * math.log10(amplitude[9]), 20 * math.log10(amplitude[12])


def test_fixed_slope_fit_error_against_a_hand_fit(run):
    folder, figures = run
    inputs = [20 * math.log10(0.05) - 2.5 * step for step in range(5)]
    levels = [by_hand(folder / f"composite_{step}.txt") for step in range(5)]
    tones = [level[0] for level in levels]

    # with the slope held, the least-squares line passes through the mean point; the top input is step 0
    gain = sum(y - x for x, y in zip(inputs, tones)) / 5
    errors = []
    slopes = []
    for product in (1, 2):
        p3 = [level[product] for level in levels]
        offset = sum(y - 3 * x for x, y in zip(inputs, p3)) / 5
        fitted = (3 * inputs[0] + offset) - (inputs[0] + gain)
        errors.append(abs(fitted - (p3[0] - tones[0])))
        mean_x, mean_y = sum(inputs) / 5, sum(p3) / 5
        slopes.append(sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, p3)) /
                      sum((x - mean_x) ** 2 for x in inputs))

    assert figures["fit_error_composite_db"] == pytest.approx(max(errors), abs=2e-4)
    assert figures["free_slope_composite_lower"] == pytest.approx(slopes[0], abs=2e-4)
    assert figures["free_slope_composite_upper"] == pytest.approx(slopes[1], abs=2e-4)


def test_the_records_step_by_2p5_db_and_the_cases_differ(run):
    folder, figures = run
    top = {case: by_hand(folder / f"{case}_0.txt")[0] for case in ("a1", "a2", "composite")}
    for case in top:
        tones = [by_hand(folder / f"{case}_{step}.txt")[0] for step in range(5)]
        # a1 alone compresses by three times its IMD3 ratio, about 0.14 dB at the top step
        assert np.diff(tones) == pytest.approx([-2.5] * 4, abs=0.15)

    # a2's drains are crossed, so the composite fundamental is a1's less a2's
    amplitude = {case: 10 ** (level / 20) for case, level in top.items()}
    assert 20 * math.log10(amplitude["a1"] - amplitude["a2"]) == pytest.approx(top["composite"], abs=0.5)
    assert amplitude["a1"] > 1.5 * amplitude["composite"]
