import pytest

from analysis.decks import CORNERS
from analysis.study import INPUT_COMMON_MODES, difference, window

LIMITS = {"gain_db": 6.0, "bw_mhz": 300.0, "imd3_dbc": -50.0, "improvement_db": 10.0}
INSIDE = {"gain_db": 6.5, "bw_mhz": 350.0, "imd3_dbc": -55.0, "improvement_db": 12.0}


def rows(**change):
    """Every corner at every input common mode inside the limits; `change` moves one figure of one row."""
    table = [{"corner": corner.name, "vcm_v": vcm, **INSIDE} for corner in CORNERS for vcm in INPUT_COMMON_MODES]
    if change:
        for row in table:
            if row["corner"] == change["corner"] and row["vcm_v"] == change["vcm"]:
                row[change["key"]] = change["value"]
    return table


def test_window_of_every_common_mode():
    assert window(rows(), **LIMITS) == list(INPUT_COMMON_MODES)


@pytest.mark.parametrize("key, past, inside", [("gain_db", 5.99, 6.01), ("bw_mhz", 299.9, 300.1),
                                               ("imd3_dbc", -49.9, -50.1), ("improvement_db", 9.99, 10.01)])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "fs_hot"])
def test_one_corner_past_one_limit(key, past, inside, corner):
    vcm = INPUT_COMMON_MODES[3]
    kept = [v for v in INPUT_COMMON_MODES if v != vcm]
    assert window(rows(corner=corner, vcm=vcm, key=key, value=past), **LIMITS) == kept
    assert window(rows(corner=corner, vcm=vcm, key=key, value=inside), **LIMITS) == list(INPUT_COMMON_MODES)


def test_common_mode_without_a_corner():
    vcm = INPUT_COMMON_MODES[3]
    table = [row for row in rows() if not (row["corner"] == "ss_cold" and row["vcm_v"] == vcm)]
    assert vcm not in window(table, **LIMITS)


@pytest.mark.parametrize("unit, hand, simulated, text", [
    ("dB", 7.0, 6.5, "+0.50 dB"),
    ("dB", 6.5, 7.0, "-0.50 dB"),
    ("dBV", 12.0, 12.25, "-0.25 dB"),
    ("dBc", -58.0, -60.0, "+2.00 dB"),
    ("MHz", 330.0, 300.0, "+10.0%"),
    ("MHz", 270.0, 300.0, "-10.0%"),
    ("V", 1.21, 1.1, "+10.0%"),
    ("mA", 0.99, 1.1, "-10.0%"),
    ("", 1.02, 1.0, "+2.0%"),
    ("V", -1.1, -1.0, "-10.0%"),
])
def test_difference(unit, hand, simulated, text):
    assert difference(unit, hand, simulated) == text
