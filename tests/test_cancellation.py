import math

import pytest

from analysis.cancellation import (difference_db, improvement_for_ratio, predict, predict_from_tones, residual,
                                   satisfied)

LINEAR = (13.0, 20.0)
WEAK = (5.0, 6.0)


@pytest.mark.parametrize("first, second, sign", [(LINEAR, WEAK, -1.0), (WEAK, LINEAR, 1.0)])
def test_residual_sign_in_both_orders(first, second, sign):
    # at -10 dBm the products are -31 dBm (LINEAR) and -27 dBm (WEAK)
    levels = predict(*first, *second, pin=-10.0)
    difference = residual(*first, *second)
    assert difference == pytest.approx(sign * 4.0)
    assert difference == pytest.approx(levels["p3_1"] - levels["p3_2"])


def test_residual_with_couplers_is_the_level_difference():
    levels = predict(13.0, 20.0, 5.0, 6.0, pin=-10.0, k1=-1.0, k2=-3.0)
    assert residual(13.0, 20.0, 5.0, 6.0, -1.0, -3.0) == pytest.approx(levels["p3_1"] - levels["p3_2"])
    assert residual(13.0, 20.0, 5.0, 6.0, -1.0, -3.0) > 0


@pytest.mark.parametrize("error, held", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_satisfied_tolerance(error, held):
    # 3(13 - 5) = 24, so OIP3_2 = 8 + error / 2 leaves a residual of error
    assert residual(13.0, 20.0, 5.0, 8.0 + error / 2) == pytest.approx(error)
    assert satisfied(13.0, 20.0, 5.0, 8.0 + error / 2) is held


@pytest.mark.parametrize("g1, refused", [(5.04, True), (5.06, False), (4.96, True), (4.94, False)])
def test_linear_signal_cancelled(g1, refused):
    if refused:
        with pytest.raises(ValueError, match="cancels the linear signal"):
            satisfied(g1, 20.0, 5.0, 5.0)
    else:
        satisfied(g1, 20.0, 5.0, 5.0)


def test_predict_linear_cancellation_refused():
    with pytest.raises(ValueError, match="cancels the linear signal"):
        predict(5.0, 20.0, 6.0, 5.0, pin=-10.0, k2=-1.0)


def test_composite_output():
    # 20 log(10^(3/20) - 10^(-9/20)) by hand: 1.41254 - 0.35481 = 1.05773
    assert difference_db(3.0, -9.0) == pytest.approx(0.4874, abs=1e-4)
    assert difference_db(-9.0, 3.0) == difference_db(3.0, -9.0)
    assert difference_db(-31.0, -31.0) == -math.inf


@pytest.mark.parametrize("ratio_db, improvement_db", [(-1.8, 10.0), (1.5, 10.0), (-2.35, 8.0), (1.85, 8.0),
                                                      (0.5, 20.0)])
def test_design_review_windows(ratio_db, improvement_db):
    assert improvement_for_ratio(ratio_db, 4.5) == pytest.approx(improvement_db, abs=0.1)

    # A2 alone 7.87 dB under A1 leaves the composite 4.5 dB under A1
    pout_2 = 20 * math.log10(1 - 10 ** (-4.5 / 20))
    levels = predict_from_tones(0.0, -60.0, pout_2, -60.0 + ratio_db)
    assert levels["pout"] == pytest.approx(-4.5)
    assert levels["improvement_db"] == pytest.approx(improvement_db, abs=0.1)


@pytest.mark.parametrize("ratio_db", [-1.9, 1.6])
def test_just_outside_the_10_db_window(ratio_db):
    assert improvement_for_ratio(ratio_db, 4.5) < 10.0 - 0.05
