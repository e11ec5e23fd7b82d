# ---------------------------------------------------------------- test_loop.py
# Known-answer tests of the loop-gain measurements

import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasurementError

FREQUENCY = np.logspace(0, 9, 1801)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    # unity crossing of the magnitude, then the phase there
    lower, upper = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        lower, upper = (middle, upper) if size > 1 else (lower, middle)
    return 180 - math.degrees(math.atan(lower / first) + math.atan(lower / second)), lower


def test_margin_of_two_pole_loops():
    for second in (1e5, 1e6, 1e7):
        expected, crossing = analytic_margin(1e4, 10.0, second)
        loop = two_pole(1e4, 10.0, second)
        assert measure.phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.3)
        assert measure.unity_frequency(FREQUENCY, loop) == pytest.approx(crossing, rel=0.01)


def test_margin_tells_45_from_90():
    single = two_pole(1e4, 10.0, 1e12)
    assert measure.phase_margin(FREQUENCY, single) == pytest.approx(90, abs=0.5)
    equal = two_pole(1e4, 10.0, 1e5)
    assert measure.phase_margin(FREQUENCY, equal) == pytest.approx(analytic_margin(1e4, 10.0, 1e5)[0], abs=0.3)
    assert measure.phase_margin(FREQUENCY, equal) < 60


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        measure.phase_margin(FREQUENCY, -two_pole(1e4, 10.0, 1e6))


def test_no_crossing_is_refused():
    with pytest.raises(MeasurementError, match="never falls"):
        measure.phase_margin(FREQUENCY[:10], two_pole(1e4, 10.0, 1e6)[:10])
    with pytest.raises(MeasurementError, match="not above one"):
        measure.phase_margin(FREQUENCY, two_pole(0.5, 10.0, 1e6))


def test_combined_injection_recovers_the_loop():
    # a driver of gain -A and output impedance Zs into a load Zl: true T = A Zl / (Zs + Zl)
    gain = two_pole(1e4, 10.0, 1e6)
    for source, load in ((1.0, 1.0), (1.0, 20.0), (5.0, 1.0)):
        loop = gain * load / (source + load)
        voltage_ratio = gain + source / load
        current_ratio = (1 + gain) * load / source
        assert not np.allclose(voltage_ratio, loop)
        combined = measure.combined_loop_gain(voltage_ratio, current_ratio)
        assert np.allclose(combined, loop)
    assert measure.combined_loop_gain(11.0, 11.0) == pytest.approx(5.0)
