import math

from analysis.intercept import oip3_from_tones, third_order_level


def residual(g1, oip3_1, g2, oip3_2, k1=0, k2=0):
    """3(G1 - G2 - K1 - K2) - 2(OIP3_1 - OIP3_2 - K2).

    This is A1's third-order output level less A2's, after the couplers, in dB.
    It is zero at cancellation, positive where A2 is too weak and negative where A2 is too strong.
    """
    return 3 * (g1 - g2 - k1 - k2) - 2 * (oip3_1 - oip3_2 - k2)


def satisfied(g1, oip3_1, g2, oip3_2, k1=0.0, k2=0.0, tolerance_db=0.05):
    """Whether the condition holds to within tolerance_db, with the linear signal not cancelled."""
    if abs(g1 - (g2 + k1 + k2)) < tolerance_db:
        raise ValueError("G1 = G2 + K1 + K2 cancels the linear signal as well")
    return abs(residual(g1, oip3_1, g2, oip3_2, k1, k2)) <= tolerance_db


def difference_db(level_1, level_2):
    """Level of the difference of two in-phase amplitudes given in dB: 20 log |10^(L1/20) - 10^(L2/20)|."""
    amplitude = abs(10.0 ** (float(level_1) / 20.0) - 10.0 ** (float(level_2) / 20.0))
    return 20.0 * math.log10(amplitude) if amplitude > 0.0 else -math.inf


def predict(g1, oip3_1, g2, oip3_2, pin, k1=0.0, k2=0.0):
    """Composite output predicted from the gain and OIP3 of each amplifier at the input level pin."""
    pout_1 = pin + g1
    pout_2 = pin + k1 + g2 + k2
    p3_1 = third_order_level(oip3_1, pout_1)
    p3_2 = third_order_level(oip3_2, pin + k1 + g2) + k2
    pout = difference_db(pout_1, pout_2)
    if pout == -math.inf:
        raise ValueError("G1 = G2 + K1 + K2 cancels the linear signal as well")
    p3 = difference_db(p3_1, p3_2)
    return {
        "pout_1": pout_1,
        "pout_2": pout_2,
        "p3_1": p3_1,
        "p3_2": p3_2,
        "pout": pout,
        "p3": p3,
        "imd3_1_dbc": p3_1 - pout_1,
        "imd3_dbc": p3 - pout,
        "improvement_db": float(p3_1 - pout_1) - (p3 - pout),
    }


def predict_from_tones(pout_1, p3_1, pout_2, p3_2):
    """The same prediction from the tone and product levels of A1-only and A2-only runs at one input."""
    return predict(pout_1, oip3_from_tones(pout_1, p3_1), pout_2, oip3_from_tones(pout_2, p3_2), 0.0)


def improvement_for_ratio(ratio_db, gain_loss_db):
    """Improvement where A2's product stands ratio_db against A1's and the composite loses gain_loss_db of gain."""
    return -difference_db(0.0, ratio_db) - gain_loss_db
