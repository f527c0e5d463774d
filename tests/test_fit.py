import numpy as np
import pytest

from analysis.fit import FitError, odd_fit, slope_fit

INPUTS = np.arange(-30.0, -9.0, 5.0)


def sweep(slope, gain=10.0, oip3=20.0):
    """Outputs on a 1:1 line, products on a slope:1 line through the 3:1 line's point at -10 dBm."""
    outputs = INPUTS + gain
    products = 3 * outputs - 2 * oip3 + (slope - 3) * (INPUTS + 10.0)
    return INPUTS, outputs, products


# slope fit

def test_intercept_from_3_to_1_data():
    fit = slope_fit(*sweep(3))
    assert fit.gain_db == pytest.approx(10.0)
    assert fit.oip3_db == pytest.approx(20.0)
    assert fit.iip3_db == pytest.approx(10.0)
    assert fit.free_slope == pytest.approx(3.0)
    assert fit.fit_error_db == pytest.approx(0.0, abs=1e-9)


def test_5_to_1_data_fail_1_db():
    fit = slope_fit(*sweep(5))
    assert fit.free_slope == pytest.approx(5.0)
    assert fit.fit_error_db > 1.0


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_reference_is_the_top_input_in_either_order(order):
    inputs, outputs, products = (values[order] for values in sweep(5))
    fit = slope_fit(inputs, outputs, products)
    assert fit.reference_db == -10.0
    assert fit.direct_imd3_dbc == pytest.approx(products[inputs == -10.0][0] - outputs[inputs == -10.0][0])


@pytest.mark.parametrize("count, refused", [(2, True), (3, False)])
def test_fewest_points(count, refused):
    inputs, outputs, products = (values[:count] for values in sweep(3))
    if refused:
        with pytest.raises(FitError, match="too few"):
            slope_fit(inputs, outputs, products)
    else:
        assert slope_fit(inputs, outputs, products).oip3_db == pytest.approx(20.0)


@pytest.mark.parametrize("offset, refused", [(0.9e-9, False), (1.1e-9, True)])
def test_reference_on_the_sweep(offset, refused):
    if refused:
        with pytest.raises(FitError, match="not a point of the sweep"):
            slope_fit(*sweep(3), reference_db=-20.0 + offset)
    else:
        assert slope_fit(*sweep(3), reference_db=-20.0 + offset).fit_error_db == pytest.approx(0.0, abs=1e-8)


def test_sweep_faults():
    inputs, outputs, products = sweep(3)
    with pytest.raises(FitError, match="lengths differ"):
        slope_fit(inputs, outputs[:-1], products)
    with pytest.raises(FitError, match="one input level"):
        slope_fit(np.full(5, -10.0), outputs, products)
    with pytest.raises(FitError, match="finite numbers"):
        slope_fit(inputs, outputs, np.where(inputs == -20.0, np.nan, products))


# odd fit

def test_odd_fit_third_order():
    x = np.linspace(-0.5, 0.5, 21)
    fit = odd_fit(x, 0.01 + 3.0 * x - 0.8 * x**3)
    assert sorted(fit) == [0, 1, 3]
    assert [fit[0], fit[1], fit[3]] == pytest.approx([0.01, 3.0, -0.8])


def test_odd_fit_fifth_order_without_offset():
    x = np.linspace(-2e-3, 2e-3, 41)
    fit = odd_fit(x, 3.0 * x - 800.0 * x**3 + 5e4 * x**5, order=5, offset=False)
    assert sorted(fit) == [1, 3, 5]
    assert fit[1] == pytest.approx(3.0, rel=1e-9)
    assert fit[3] == pytest.approx(-800.0, rel=1e-6)
    assert fit[5] == pytest.approx(5e4, rel=1e-4)


@pytest.mark.parametrize("count, refused", [(5, True), (6, False)])
def test_odd_fit_fewest_points(count, refused):
    x = np.linspace(-1.0, 1.0, count)
    if refused:
        with pytest.raises(FitError, match="too few"):
            odd_fit(x, 2 * x + x**3)
    else:
        assert odd_fit(x, 2 * x + x**3)[3] == pytest.approx(1.0)


def test_odd_fit_faults():
    with pytest.raises(FitError, match="3 or 5"):
        odd_fit(np.linspace(-1, 1, 20), np.zeros(20), order=4)
    with pytest.raises(FitError, match="inputs against"):
        odd_fit(np.linspace(-1, 1, 20), np.zeros(19))
    with pytest.raises(FitError, match="no input but zero"):
        odd_fit(np.zeros(8), np.zeros(8))
    with pytest.raises(FitError, match="every coefficient"):
        odd_fit(np.array([-1.0, 1.0] * 4), np.zeros(8))

