# ---------------------------------------------------------------- test_trim.py
# Known-answer tests of the trim and gain arithmetic

import pytest

from model import trim
from benches.measure import MeasurementError


def line(code, offset_ff=400.0, gain=1.0):
    """Density of the trimmed channel at cin = 0 for a given imbalance, ideal 10 fF steps."""
    return 0.5 + gain * (offset_ff - (code - 64) * 10.0) / 500.0


def test_offset_code_of_known_imbalance():
    assert trim.offset_code(96, line(96), 104, line(104)) == 104
    assert trim.offset_code(104, line(104), 96, line(96)) == 104
    assert trim.offset_code(60, line(60, -400.0), 20, line(20, -400.0)) == 24


def test_offset_code_rounds_to_nearest():
    assert trim.offset_code(96, line(96, 404.0), 104, line(104, 404.0)) == 104
    assert trim.offset_code(96, line(96, 406.0), 104, line(104, 406.0)) == 105
    assert trim.offset_code(96, line(96, 394.0), 104, line(104, 394.0)) == 103


def test_offset_code_sign_is_checked():
    with pytest.raises(MeasurementError, match="fall"):
        trim.offset_code(96, line(104), 104, line(96))
    with pytest.raises(MeasurementError):
        trim.offset_code(96, 0.5, 96, 0.6)


def test_offset_code_is_clamped():
    assert trim.offset_code(96, line(96, 900.0), 104, line(104, 900.0)) == 127
    assert trim.offset_code(96, line(96, -900.0), 104, line(104, -900.0)) == 0


def test_gain_factor_ends():
    assert trim.gain_factor(0) == pytest.approx(0.88)
    assert trim.gain_factor(7) == pytest.approx(1.12)
    with pytest.raises(MeasurementError):
        trim.gain_factor(8)


def test_gain_code_of_known_slope():
    # measured at code 4 (1.0171 of nominal) with 10% too much gain
    relative = 1.10
    low, high = 0.5 - relative * 0.4, 0.5 + relative * 0.4
    wanted = trim.gain_factor(4) / relative
    code = trim.gain_code(low, high, -200e-15, 200e-15, 4)
    assert code == 1
    assert abs(trim.gain_factor(code) - wanted) < 0.0172
    # too little gain asks for a higher code, in either order of the inputs
    assert trim.gain_code(0.5 - 0.9 * 0.4, 0.5 + 0.9 * 0.4, -200e-15, 200e-15, 3) == 6
    with pytest.raises(MeasurementError):
        trim.gain_code(0.9, 0.1, -200e-15, 200e-15, 3)
    with pytest.raises(MeasurementError):
        trim.gain_code(0.1, 0.9, 200e-15, -200e-15, 3)


def test_density_from_charges():
    # push 2 units, pull 2 units, input 1 unit: d = 3/4
    assert trim.density_from_charges(3.0, -1.0) == pytest.approx(0.75)
    assert trim.density_from_charges(1.0, -3.0) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        trim.density_from_charges(-1.0, 3.0)
