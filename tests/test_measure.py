# ---------------------------------------------------------------- test_measure.py
# Known-answer tests of the channel measurements

import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasurementError

PERIOD = 1 / 51.2e3


def square_bits(pattern, supply=1.8, edge=5e-9):
    """A bit waveform that changes at the start of every period."""
    time, value = [0.0], [pattern[0] * supply]
    for index, bit in enumerate(pattern):
        start = index * PERIOD
        time += [start + edge, start + PERIOD]
        value += [bit * supply, bit * supply]
    return np.array(time), np.array(value)


# ---------------------------------------------------------------- bitstream

def test_density_of_known_pattern():
    pattern = [1, 1, 0, 1] * 16
    time, value = square_bits(pattern)
    bits = measure.sample_bits(time, value, PERIOD / 2, PERIOD, 64, 1.8)
    assert list(bits) == pattern
    assert measure.density(bits) == pytest.approx(0.75)


def test_sampling_half_a_period_late_reads_the_next_bit():
    pattern = [1, 0] * 8
    time, value = square_bits(pattern)
    bits = measure.sample_bits(time, value, PERIOD * 1.5, PERIOD, 8, 1.8)
    assert list(bits) == [0, 1] * 4


def test_density_error_both_signs():
    assert measure.density_error(0.12, -200e-15) == pytest.approx(0.02)
    assert measure.density_error(0.88, 200e-15) == pytest.approx(0.02)
    assert measure.density_error(0.92, 200e-15) == pytest.approx(0.02)
    assert measure.ideal_density(250e-15) == pytest.approx(1.0)


def test_undecided_bit_fails():
    time = np.array([0.0, 10 * PERIOD])
    value = np.array([0.9, 0.9])
    with pytest.raises(MeasurementError, match="neither level"):
        measure.sample_bits(time, value, PERIOD / 2, PERIOD, 4, 1.8)


def test_short_record_fails():
    time, value = square_bits([1, 0, 1])
    with pytest.raises(MeasurementError, match="did not finish"):
        measure.sample_bits(time, value, PERIOD / 2, PERIOD, 64, 1.8)


def test_density_rejects_other_levels():
    with pytest.raises(MeasurementError):
        measure.density([0, 1, 2])
    with pytest.raises(MeasurementError):
        measure.density([])


# ---------------------------------------------------------------- averages

def test_average_of_pulse_train():
    time = np.array([0, 1, 1.000001, 2, 2.000001, 4])
    value = np.array([3, 3, 1, 1, 3, 3])
    assert measure.average(time, value, 0, 2) == pytest.approx(2.0, rel=1e-5)
    assert measure.average(time, value, 1.5, 3.5) == pytest.approx(2.5, rel=1e-5)


def test_average_outside_record_fails():
    with pytest.raises(MeasurementError):
        measure.average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


# ---------------------------------------------------------------- distortion

def distorted(second, third, frequency=100.0, periods=2, points=4001, offset=0.3e-6):
    time = np.linspace(0, periods / frequency, points)
    phase = 2 * math.pi * frequency * time
    value = offset + 1e-6 * np.sin(phase) + second * 1e-6 * np.sin(2 * phase) + third * 1e-6 * np.cos(3 * phase)
    return time, value


def test_thd_of_known_harmonics():
    time, value = distorted(0.01, 0.0)
    assert measure.thd_db(time, value, 100.0, 2) == pytest.approx(-40.0, abs=0.05)
    time, value = distorted(0.003, 0.004)
    assert measure.thd_db(time, value, 100.0, 2) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_thd_catches_a_factor_of_two():
    time, value = distorted(0.002, 0.0)
    assert measure.thd_db(time, value, 100.0, 2) == pytest.approx(-53.98, abs=0.05)


def test_harmonic_amplitudes():
    time, value = distorted(0.01, 0.02)
    amplitudes = measure.harmonics(time, value, 100.0, 2, count=3)
    assert amplitudes == pytest.approx([1e-6, 1e-8, 2e-8], rel=1e-3)


# ---------------------------------------------------------------- reading

# ---------------------------------------------------------------- integrator excursion

def test_excursion_of_a_triangle_on_vref():
    time = np.linspace(0, 4e-3, 4001)
    triangle = 0.9 + 0.3 * (2 * np.abs((time / 1e-3) % 1 - 0.5) * 2 - 1)
    assert measure.excursion(time, triangle, 0.9, 0, 4e-3) == pytest.approx(0.3, rel=1e-3)


def test_excursion_takes_the_larger_side_in_both_orders():
    time = np.linspace(0, 2e-3, 2001)
    high_first = np.where(time < 1e-3, 0.9 + 0.25, 0.9 - 0.1)
    low_first = np.where(time < 1e-3, 0.9 - 0.25, 0.9 + 0.1)
    assert measure.excursion(time, high_first, 0.9, 0, 2e-3) == pytest.approx(0.25)
    assert measure.excursion(time, low_first, 0.9, 0, 2e-3) == pytest.approx(0.25)


def test_excursion_ignores_the_reset_before_start():
    time = np.linspace(0, 2e-3, 2001)
    value = np.where(time < 0.5e-3, 1.8, 0.95)
    assert measure.excursion(time, value, 0.9, 0.6e-3, 2e-3) == pytest.approx(0.05)


def test_excursion_outside_record_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        measure.excursion(time, np.zeros(11), 0.9, 0, 2e-3)
    with pytest.raises(MeasurementError):
        measure.excursion(time, np.full(11, np.nan), 0.9, 0, 1e-3)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 3.0 1.0 4.0\n")
    time, (first, second) = measure.read_wrdata(path, 2)
    assert list(time) == [0.0, 1.0]
    assert list(first) == [1.0, 3.0]
    assert list(second) == [2.0, 4.0]


def test_read_complex_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 1.0 -0.5 1e3 2.0 0.0\n 1e4 0.5 -1.0 1e4 1.0 0.25\n")
    frequency, (first, second) = measure.read_wrdata(path, 2, complex_values=True)
    assert list(frequency) == [1e3, 1e4]
    assert list(first) == [1.0 - 0.5j, 0.5 - 1.0j]
    assert list(second) == [2.0 + 0.0j, 1.0 + 0.25j]
    with pytest.raises(MeasurementError, match="expected"):
        measure.read_wrdata(path, 2)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1.0 nonsense\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure.read_wrdata(path, 1)
    path.write_text(" 0.0 1.0 0.0\n")
    with pytest.raises(MeasurementError, match="expected"):
        measure.read_wrdata(path, 1)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# ---------------------------------------------------------------- settling

def exponential(tau=10e-6, final=2e-6, stop=300e-6):
    time = np.linspace(0, stop, 30001)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time_of_exponential():
    time, value = exponential()
    # 1% band of a first-order rise: tau * ln(100)
    assert measure.settle_time(time, value, 0.01, 280e-6) == pytest.approx(10e-6 * math.log(100), rel=0.01)
    assert measure.settle_time(time, value, 0.02, 280e-6) == pytest.approx(10e-6 * math.log(50), rel=0.01)
    # a fall from 4 uA to 2 uA has the same excursion, and the same time
    assert measure.settle_time(time, 4e-6 - value, 0.01, 280e-6) == pytest.approx(10e-6 * math.log(100), rel=0.01)


def test_final_value():
    time, value = exponential()
    assert measure.final_value(time, value, 280e-6) == pytest.approx(2e-6, rel=1e-6)


def test_dead_bias_is_not_settled():
    time = np.linspace(0, 300e-6, 101)
    with pytest.raises(MeasurementError, match="nothing started"):
        measure.settle_time(time, np.zeros_like(time), 0.01, 280e-6)


def test_late_excursion_is_not_settled():
    time, value = exponential()
    value = value.copy()
    value[-1] *= 1.5
    with pytest.raises(MeasurementError, match="end of the record"):
        measure.settle_time(time, value, 0.01, 200e-6)
