# ---------------------------------------------------------------- test_decisions.py
# Comparator decision counting, delay, kickback and supply

import numpy as np
import pytest

from benches import decisions
from benches.measure import MeasurementError

SUPPLY = 1.8
PERIOD = 200e-9
STEP = 0.05e-9


def grid(count):
    return np.arange(0, (count + 1.5) * PERIOD, STEP)


def strobe_wave(time):
    """Strobe high in the first half of each period from PERIOD on, 1 ns edges."""
    phase = np.mod(time, PERIOD)
    rising = np.clip(phase / 1e-9, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 1e-9, 0, 1)
    wave = SUPPLY * (rising - falling)
    wave[time < PERIOD] = 0
    return wave


def bit_wave(time, levels, delays, extra=()):
    """bit moves to levels[k] delays[k] after strobe k (at (k + 1) PERIOD), with 0.2 ns edges.

    extra holds (time, duration, level) pulses laid over the result.
    """
    wave = np.full_like(time, SUPPLY if levels[0] else 0.0)
    for index, (level, delay) in enumerate(zip(levels, delays)):
        start = (index + 1) * PERIOD + 0.5e-9 + delay
        target = SUPPLY if level else 0.0
        inside = time >= start
        ramp = np.clip((time[inside] - start) / 0.2e-9, 0, 1)
        wave[inside] = wave[inside] + (target - wave[inside]) * ramp
    for at, duration, level in extra:
        wave[(time >= at) & (time < at + duration)] = level
    return wave


def difference_wave(time, inputs):
    """int - vref, set to inputs[k] from the middle of the period before strobe k."""
    wave = np.full_like(time, inputs[0])
    for index, value in enumerate(inputs):
        wave[time >= (index + 0.7) * PERIOD] = value
    return wave


def count_wrong(time, bit, inputs, regeneration=10e-9):
    records = decisions.decisions(time, bit, strobe_wave(time), difference_wave(time, inputs), SUPPLY,
                                  first=0.9 * PERIOD, count=len(inputs), regeneration=regeneration)
    return records, sum(not record["held"] for record in records)


INPUTS = [5e-3, -5e-3, 0.2, -20e-3, -0.1]
LEVELS = [1, 0, 1, 0, 0]


def test_right_decisions_and_their_delay():
    time = grid(len(INPUTS))
    bit = bit_wave(time, LEVELS, [3e-9] * 5)
    records, wrong = count_wrong(time, bit, INPUTS)
    assert wrong == 0
    assert [record["expected"] for record in records] == LEVELS
    assert records[1]["delay"] == pytest.approx(3.1e-9, abs=0.05e-9)
    assert records[4]["delay"] is None


def test_wrong_level_and_swapped_sign_are_counted():
    time = grid(len(INPUTS))
    bit = bit_wave(time, [1, 1, 1, 0, 0], [3e-9] * 5)
    _, wrong = count_wrong(time, bit, INPUTS)
    assert wrong == 1
    _, wrong = count_wrong(time, bit, [-value for value in INPUTS])
    assert wrong == 4


@pytest.mark.parametrize("at, level", [
    (3 * PERIOD + 15e-9, 0.0),          # undone 15 ns after the decision
    (3 * PERIOD + PERIOD / 2, 0.0),     # changed when the strobe falls
    (3 * PERIOD + 0.8 * PERIOD, 0.9),   # mid-level during the next DAC window
])
def test_a_decision_that_does_not_hold_is_counted(at, level):
    time = grid(len(INPUTS))
    bit = bit_wave(time, LEVELS, [3e-9] * 5, extra=[(at, 5e-9, level)])
    _, wrong = count_wrong(time, bit, INPUTS)
    assert wrong == 1


def test_late_regeneration_is_wrong_only_past_the_allowance():
    time = grid(len(INPUTS))
    bit = bit_wave(time, LEVELS, [3e-9, 8e-9, 3e-9, 3e-9, 3e-9])
    assert count_wrong(time, bit, INPUTS)[1] == 0
    assert count_wrong(time, bit, INPUTS, regeneration=5e-9)[1] == 1


@pytest.mark.parametrize("delays", [[2e-9, 5e-9, 2e-9, 2e-9, 2e-9], [2e-9, 2e-9, 5e-9, 2e-9, 2e-9]])
def test_report_prints_the_longest_delay(tmp_path, capsys, monkeypatch, delays):
    path = write_record(tmp_path, delays)
    monkeypatch.setattr(decisions, "FIRST_DECISION", 0.9 * PERIOD)
    monkeypatch.setattr(decisions, "DECISIONS", 5)
    monkeypatch.setattr(decisions, "PERIOD", PERIOD)
    decisions.report(path)
    values = figures(capsys)
    assert float(values["wrong_decisions"]) == 0
    assert float(values["decisions"]) == 5
    assert float(values["decision_delay_ns"]) == pytest.approx(5.1, abs=0.05)
    assert float(values["smallest_input_mv"]) == pytest.approx(5.0)
    assert float(values["comparator_supply_ua"]) == pytest.approx(0.3, rel=1e-3)
    assert float(values["kickback_vref_mv"]) == pytest.approx(0.0, abs=1e-9)


def write_record(folder, delays, current=-0.3e-6, reference=None):
    time = grid(5)
    inputs = [5e-3, -5e-3, 0.2, -20e-3, 0.1]
    bit = bit_wave(time, [1, 0, 1, 0, 1, 1], delays + [2e-9])
    strobe = strobe_wave(time)
    vref = np.full_like(time, 0.9) if reference is None else reference
    integrator = vref + difference_wave(time, inputs)
    columns = [bit, strobe, integrator, vref, np.full_like(time, current), np.full_like(time, SUPPLY)]
    path = folder / "comparator.txt"
    with open(path, "w") as handle:
        for row in range(0, len(time), 2):
            handle.write(" ".join(f"{time[row]:.12e} {column[row]:.9e}" for column in columns) + "\n")
    return path


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_kickback_is_the_largest_excursion_after_a_rising_strobe(first, second):
    time = grid(4)
    strobe = strobe_wave(time)
    reference = np.full_like(time, 0.9)
    for at, size in ((2 * PERIOD, first), (3 * PERIOD, -second), (3 * PERIOD + PERIOD / 2, 9e-3)):
        reference[(time > at + 1e-9) & (time < at + 3e-9)] += size
    assert decisions.kickback(time, reference, strobe, SUPPLY, first=0.9 * PERIOD) == pytest.approx(3e-3)


def test_wrong_strobe_count_fails():
    time = grid(len(INPUTS))
    bit = bit_wave(time, LEVELS, [3e-9] * 5)
    with pytest.raises(MeasurementError, match="rising strobes"):
        decisions.decisions(time, bit, strobe_wave(time), difference_wave(time, INPUTS), SUPPLY,
                            first=0.9 * PERIOD, count=7)


def test_input_without_a_clear_sign_fails():
    time = grid(len(INPUTS))
    bit = bit_wave(time, LEVELS, [3e-9] * 5)
    with pytest.raises(MeasurementError, match="not a clear step"):
        count_wrong(time, bit, [5e-3, 0.5e-3, 0.2, -20e-3, -0.1])


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        decisions.report(tmp_path / "comparator.txt")
    path = write_record(tmp_path, [2e-9] * 5)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        decisions.report(path)
