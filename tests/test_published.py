import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from analysis.cancellation import predict, residual, satisfied
from analysis.intercept import oip3_from_tones, third_order_level

with open(Path(__file__).parent / "fixtures" / "published.toml", "rb") as file:
    PUBLISHED = tomllib.load(file)

# decimal's ROUND_HALF_UP takes ties away from zero, as the documents round
ROUNDING = {"half away from zero": ROUND_HALF_UP}[PUBLISHED["rounding"]["mode"]]
QUANTUM = Decimal(PUBLISHED["rounding"]["quantum"])


def levels(section):
    return {key: Decimal(value) for key, value in section.items() if key != "source" and isinstance(value, str)}


def published(value):
    return value.quantize(QUANTUM, rounding=ROUNDING)


@pytest.mark.parametrize("exact, rounded", [("10.25", "10.3"), ("-25.15", "-25.2"), ("15.55", "15.6")])
def test_published_rounding(exact, rounded):
    assert published(Decimal(exact)) == Decimal(rounded)


# worked example

EXAMPLE = levels(PUBLISHED["worked_example"])


def test_worked_example_levels():
    e = EXAMPLE
    assert third_order_level(e["oip3_1"], e["pin"] + e["g1"]) == e["p3_1"]
    assert third_order_level(e["oip3_2"], e["pin"] + e["k1"] + e["g2"]) == e["p3_2"]
    assert e["p3_2"] + e["k2"] == e["p3_2_after_k2"]
    assert e["pin"] + e["g1"] == e["pout_1"]
    assert e["pin"] + e["k1"] + e["k2"] + e["g2"] == e["pout_2"]


def test_worked_example_condition():
    e = EXAMPLE
    arguments = (e["g1"], e["oip3_1"], e["g2"], e["oip3_2"], e["k1"], e["k2"])
    assert residual(*arguments) == 0
    assert satisfied(*arguments)


def test_worked_example_predict():
    e = {key: float(value) for key, value in EXAMPLE.items()}
    result = predict(e["g1"], e["oip3_1"], e["g2"], e["oip3_2"], e["pin"], e["k1"], e["k2"])
    assert (result["p3_1"], result["p3_2"]) == (e["p3_1"], e["p3_2_after_k2"])
    assert (result["pout_1"], result["pout_2"]) == (e["pout_1"], e["pout_2"])


def test_worked_example_predict_in_decimals():
    e = EXAMPLE
    result = predict(e["g1"], e["oip3_1"], e["g2"], e["oip3_2"], e["pin"], e["k1"], e["k2"])
    assert (result["p3_1"], result["p3_2"]) == (e["p3_1"], e["p3_2_after_k2"])


# 1 MHz table check

TABLE = PUBLISHED["table_check"]
A1 = levels(TABLE["a1"])
A2 = levels(TABLE["a2"])


def sides(g1, oip3_1, g2, oip3_2):
    return published(2 * (oip3_1 - oip3_2)), published(3 * (g1 - g2))


def test_table_check_from_the_table_columns():
    intercept_side, gain_side = sides(A1["g"], A1["oip3"], A2["g"], A2["oip3"])
    assert intercept_side == Decimal(TABLE["intercept_side"])
    assert gain_side == Decimal(TABLE["gain_side"])


@pytest.mark.parametrize("row", [A1, A2], ids=["a1", "a2"])
def test_table_columns_from_the_readings(row):
    assert published(row["pout"] - row["pin"]) == row["g"]
    assert published(oip3_from_tones(row["pout"], row["p3rd"])) == row["oip3"]


def test_table_check_from_the_readings():
    g1, g2 = (published(row["pout"] - row["pin"]) for row in (A1, A2))
    oip3_1, oip3_2 = (published(oip3_from_tones(row["pout"], row["p3rd"])) for row in (A1, A2))
    assert sides(g1, oip3_1, g2, oip3_2) == (Decimal(TABLE["intercept_side"]), Decimal(TABLE["gain_side"]))


# 1 GHz intercepts

ONE_GHZ = PUBLISHED["one_ghz"]


@pytest.mark.parametrize("name", ["nmos", "nmos_and_pmos"])
def test_one_ghz_intercept(name):
    reading = levels(ONE_GHZ[name])
    assert published(oip3_from_tones(reading["pout"], reading["p3"])) == reading["oip3"]


def test_one_ghz_differences():
    nmos, both = levels(ONE_GHZ["nmos"]), levels(ONE_GHZ["nmos_and_pmos"])
    gained = oip3_from_tones(both["pout"], both["p3"]) - oip3_from_tones(nmos["pout"], nmos["p3"])
    assert published(gained) == Decimal(ONE_GHZ["oip3_improvement"])
    assert nmos["p3"] - both["p3"] == Decimal(ONE_GHZ["distortion_reduction"])
