# ---------------------------------------------------------------- trim.py
# Offset and gain code arithmetic

import math

from benches.measure import MeasurementError

CODE_MAX = 127
CODE_MID = 64
GAIN_CODES = 8
GAIN_SPAN = (0.88, 1.12)


def gain_factor(code):
    """Gain of the gain stage at a code, relative to nominal."""
    if not 0 <= code < GAIN_CODES:
        raise MeasurementError(f"gain code {code} outside 0 to {GAIN_CODES - 1}")
    low, high = GAIN_SPAN
    return low + (high - low) * code / (GAIN_CODES - 1)


def density_from_charges(charge_zero, charge_one):
    """Density of ones that balances the integrator.

    charge_zero and charge_one are the net charges into the integrator in a window whose DAC
    decision was 0 (push) and 1 (pull). A balanced loop has d * charge_one + (1 - d) * charge_zero = 0.
    """
    span = charge_zero - charge_one
    if not span > 0:
        raise MeasurementError(f"DAC charges do not span the input: q0 = {charge_zero:.4g}, q1 = {charge_one:.4g}")
    return charge_zero / span


def offset_code(code_a, density_a, code_b, density_b, target=0.5):
    """Trim code that brings the density nearest to target, by a line through two codes."""
    if code_a == code_b:
        raise MeasurementError("two different codes are needed")
    step = (density_b - density_a) / (code_b - code_a)
    if not step < 0:
        raise MeasurementError(f"density must fall as the code rises, got {step:.4g} a code")
    exact = code_a + (target - density_a) / step
    return min(CODE_MAX, max(0, int(math.floor(exact + 0.5))))


def gain_code(density_low, density_high, cin_low, cin_high, code_used):
    """Gain code that brings the slope nearest to the ideal 1 / 500 fF, from two inputs at code_used."""
    if cin_high <= cin_low:
        raise MeasurementError("cin_high must exceed cin_low")
    for density in (density_low, density_high):
        if not 0 <= density <= 1:
            raise MeasurementError(f"calibration density {density} lies outside 0 to 1, so the loop overloaded")
    slope = (density_high - density_low) / (cin_high - cin_low)
    if not slope > 0:
        raise MeasurementError(f"density must rise with cin, got {slope:.4g} per farad")
    relative = slope * 500e-15
    wanted = gain_factor(code_used) / relative
    return min(range(GAIN_CODES), key=lambda code: abs(gain_factor(code) - wanted))


def gain_error(density_low, density_high, cin_low, cin_high, code_used, code):
    """Relative slope error left at code, from two inputs measured at code_used."""
    relative = (density_high - density_low) / (cin_high - cin_low) * 500e-15
    return relative * gain_factor(code) / gain_factor(code_used) - 1
