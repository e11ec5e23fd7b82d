# ---------------------------------------------------------------- measure.py
# Waveform reading and channel measurements

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform or figure that cannot be measured."""


# ---------------------------------------------------------------- waveforms

def read_wrdata(path, columns, complex_values=False):
    """Read an ngspice wrdata file as (scale, [values]) for the given number of vectors.

    wrdata writes the scale (time or frequency) again before every vector, then one number for a
    real vector or two (real, imaginary) for a complex one.
    """
    width = 3 if complex_values else 2
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != width * columns:
                    raise MeasurementError(f"{path}:{number}: expected {width * columns} fields, got {len(fields)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no waveform")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.all(np.diff(scale) >= 0):
        raise MeasurementError(f"{path}: the scale is not monotonic")
    if complex_values:
        return scale, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
    return scale, [data[:, 2 * index + 1] for index in range(columns)]


def check_span(time, start, stop, what):
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasurementError(f"{what}: {start:.6g} to {stop:.6g} s lies outside the waveform "
                               f"({time[0]:.6g} to {time[-1]:.6g} s); the simulation did not finish")


# ---------------------------------------------------------------- bitstream

def sample_bits(time, voltage, first, period, count, supply):
    """Logic levels of a bitstream sampled once a period, starting at time first.

    A sample between 20% and 80% of the supply is neither level, and is an error.
    """
    if count < 1 or period <= 0:
        raise MeasurementError("need a positive count and period")
    instants = first + period * np.arange(count)
    check_span(time, instants[0], instants[-1], "bit samples")
    levels = np.interp(instants, time, voltage) / supply
    undecided = np.nonzero((levels > 0.2) & (levels < 0.8))[0]
    if undecided.size:
        at = instants[undecided[0]]
        raise MeasurementError(f"bit is {levels[undecided[0]] * supply:.3f} V at {at * 1e6:.3f} us, neither level")
    return (levels >= 0.5).astype(int)


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a bitstream holds only 0 and 1")
    return float(bits.mean())


def ideal_density(cin):
    """Ideal line of the channel, cin in farads."""
    return 0.5 + cin / 500e-15


def density_error(measured, cin):
    return abs(measured - ideal_density(cin))


def excursion(time, value, reference, start, stop):
    """Largest distance of a waveform from a reference level between start and stop."""
    _, samples = window(time, value, start, stop, "excursion")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("excursion: the waveform holds a value that is not a number")
    return float(np.max(np.abs(samples - reference)))


# ---------------------------------------------------------------- averages

def window(time, value, start, stop, what):
    """The record's own points between start and stop, with both ends interpolated."""
    if stop <= start:
        raise MeasurementError(f"{what} needs stop after start")
    check_span(time, start, stop, what)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def average(time, value, start, stop):
    """Time average of a waveform between start and stop, trapezoidal."""
    grid, samples = window(time, value, start, stop, "average")
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


# ---------------------------------------------------------------- distortion

def harmonics(time, value, frequency, periods, count=5, points_per_period=512):
    """Amplitudes of the first count harmonics over the last whole periods of a record."""
    stop = time[-1]
    start = stop - periods / frequency
    check_span(time, start, stop, "spectrum")
    points = periods * points_per_period
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / points
    return np.array([abs(spectrum[periods * order]) for order in range(1, count + 1)])


def thd_db(time, value, frequency, periods, count=5):
    """Total harmonic distortion in dB, harmonics 2 to count against the fundamental."""
    amplitudes = harmonics(time, value, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ---------------------------------------------------------------- loop gain

def combined_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break point (Middlebrook).

    voltage_ratio = -v(y)/v(x) with a series source between the driving side y and the loaded
    side x, and current_ratio = i(y)/i(x) for a current injected at the point, where i(x) flows
    into the loaded side and i(y) into the driving side.
    """
    voltage_ratio = np.asarray(voltage_ratio)
    current_ratio = np.asarray(current_ratio)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T (stable at low frequency).

    T is the return ratio, positive and large at low frequency. The margin is 180 degrees plus
    the phase of T where its magnitude falls through one, taken at the first such crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasurementError("loop gain needs matching frequency and gain vectors")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to one in the swept range")
    index = below[0]
    if np.real(loop_gain[0]) <= 0:
        raise MeasurementError("loop gain is not positive at low frequency: the loop is not negative feedback")
    phase = np.unwrap(np.angle(loop_gain[:index + 1]))
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(crossing))


def unity_frequency(frequency, loop_gain):
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("no unity crossing")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    return float(np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))))


# ---------------------------------------------------------------- settling

def final_value(time, value, start):
    """Mean of a waveform from start to its end, the value it settled to."""
    return average(time, value, start, time[-1])


def settle_time(time, value, band, final_start):
    """Time after which a waveform stays within band (a fraction) of its final value.

    A final value of zero has no band, and is an error: a bias that never started has not settled.
    """
    final = final_value(time, value, final_start)
    if abs(final) < 1e-12:
        raise MeasurementError("final value is zero: nothing started")
    outside = np.nonzero(np.abs(np.asarray(value) - final) > band * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] + 1 >= len(time):
        raise MeasurementError("waveform leaves its band at the end of the record")
    return float(time[outside[-1] + 1])
