import math
from decimal import Decimal

import numpy as np
import pytest

from analysis.intercept import (intercept_amplitudes, iip3, level_db, oip3_from_input, oip3_from_tones,
                                third_order_level)
from analysis.spectrum import two_tone
from conftest import F1, F2, PERIOD, POINTS


def test_third_order_level():
    assert third_order_level(20.0, 3.0) == -31.0
    assert third_order_level(Decimal("15.55"), Decimal("-11.5")) == Decimal("-65.6")


def test_oip3_from_tones_inverts_third_order_level():
    assert oip3_from_tones(-11.5, third_order_level(15.6, -11.5)) == pytest.approx(15.6)


def test_oip3_from_tones_keeps_decimals():
    assert oip3_from_tones(Decimal("-11.4"), Decimal("-54.7")) == Decimal("10.25")


@pytest.mark.parametrize("p3, refused", [(-10.0, True), (-10.001, False)])
def test_product_not_below_the_tone(p3, refused):
    if refused:
        with pytest.raises(ValueError, match="not below"):
            oip3_from_tones(-10.0, p3)
    else:
        assert oip3_from_tones(-10.0, p3) == pytest.approx(-9.9995)


def test_input_and_output_intercepts():
    assert iip3(20.0, 13.0) == 7.0
    assert oip3_from_input(7.0, 13.0) == 20.0


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, True, "10", None])
def test_level_not_finite(value):
    with pytest.raises(ValueError, match="not a finite level"):
        third_order_level(value, 0.0)
    with pytest.raises(ValueError, match="not a finite level"):
        iip3(10.0, value)


@pytest.mark.parametrize("c1, c3", [(3.0, 1.0), (3.0, -1.0), (-3.0, 1.0)])
def test_intercept_amplitudes_by_hand(c1, c3):
    # 3/4 |c3| A^3 = |c1| A gives A = 2 and |c1| A = 6
    assert intercept_amplitudes(c1, c3) == pytest.approx((2.0, 6.0))


def test_intercept_amplitudes_against_a_two_tone():
    c1, c3, amplitude = 3.0, -1.0, 0.01
    t = np.arange(2 * POINTS) * (PERIOD / POINTS)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    result = two_tone(t, c1 * x + c3 * x**3, F1, F2, PERIOD, POINTS)

    # products at 3/4 |c3| A^3 and tones at c1 A + 9/4 c3 A^3
    tone = abs(c1 * amplitude + 2.25 * c3 * amplitude**3)
    product = 0.75 * abs(c3) * amplitude**3
    assert result.imd3_dbc[90e6] == pytest.approx(20 * math.log10(product / tone), abs=1e-6)

    # the 3:1 line rises 2 dB a dB toward the intercept
    a_in, a_out = intercept_amplitudes(c1, c3)
    assert amplitude * 10 ** (-result.worst_imd3_dbc / 40) == pytest.approx(a_in, rel=1e-3)
    assert a_out == pytest.approx(abs(c1) * a_in)


@pytest.mark.parametrize("c1, c3", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_no_intercept(c1, c3):
    with pytest.raises(ValueError, match="no finite intercept"):
        intercept_amplitudes(c1, c3)


def test_level_db():
    assert level_db(1.0) == 0.0
    assert level_db(0.1) == pytest.approx(-20.0)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, math.nan])
def test_amplitude_without_a_level(amplitude):
    with pytest.raises(ValueError, match="has no level"):
        level_db(amplitude)


def test_infinite_amplitude_without_a_level():
    with pytest.raises(ValueError):
        level_db(math.inf)
