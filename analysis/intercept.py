import math
from decimal import Decimal


def third_order_level(oip3, pout):
    """P3 = OIP3 - 3 (OIP3 - Pout)."""
    return _finite(oip3, "OIP3") - 3 * (oip3 - _finite(pout, "Pout"))


def oip3_from_tones(pout, p3):
    """OIP3 from the linear and third-order output levels of one two-tone reading."""
    if _finite(p3, "P3") >= _finite(pout, "Pout"):
        raise ValueError(f"a third-order level of {p3} is not below the linear level of {pout}")
    return pout + (pout - p3) / 2


def iip3(oip3, gain):
    return _finite(oip3, "OIP3") - _finite(gain, "gain")


def oip3_from_input(iip3_level, gain):
    return _finite(iip3_level, "IIP3") + _finite(gain, "gain")


def intercept_amplitudes(c1, c3):
    """Input and output amplitudes at the third-order intercept of y = c1 x + c3 x^3."""
    if c1 == 0 or c3 == 0 or not math.isfinite(c1) or not math.isfinite(c3):
        raise ValueError(f"c1 = {c1} and c3 = {c3} give no finite intercept")
    a_in = math.sqrt(4.0 / 3.0 * abs(c1 / c3))
    return a_in, abs(c1) * a_in


def level_db(amplitude):
    """Level in dB of a peak amplitude against 1 (dBV for volts)."""
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise ValueError(f"an amplitude of {amplitude} has no level")
    return 20.0 * math.log10(amplitude)


def _finite(value, name):
    """A level as given, float or Decimal, so that published figures can be worked exactly."""
    if isinstance(value, bool) or not isinstance(value, (int, float, Decimal)) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite level")
    return value
