# ---------------------------------------------------------------- test_settle.py
# Worst settling time and bias error of the startup bench

import numpy as np
import pytest

from benches import settle


def write_record(path, late, scale=(1.0, 1.0, 1.0)):
    """rtop, ib_ca, ib_gs, planned and replica; the waveform named late settles ten times slower."""
    time = np.linspace(0, 300e-6, 3001)
    planned = np.full_like(time, 2e-6)
    replica = np.full_like(time, 0.9)
    columns = []
    for index, name in enumerate(settle.NAMES):
        tau = 20e-6 if name == late else 2e-6
        final = (0.9 if name == "iref" else 1e-6) * scale[index]
        columns.append(final * (1 - np.exp(-time / tau)))
    columns += [planned, replica]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("late", ["iref", "ib_gs"])
def test_worst_settling_is_the_slowest(tmp_path, capsys, late):
    write_record(tmp_path / "record.txt", late)
    settle.report(tmp_path / "record.txt", "", 10e-6)
    values = figures(capsys)
    assert float(values["settle_us"]) == pytest.approx(20 * np.log(100), rel=0.02)
    assert float(values["bias_error_pct"]) < 0.1


@pytest.mark.parametrize("scale", [(1.0, 1.1, 1.0), (1.0, 1.0, 0.9)])
def test_worst_bias_error_in_either_sink(tmp_path, capsys, scale):
    write_record(tmp_path / "record.txt", "ib_ca", scale)
    settle.report(tmp_path / "record.txt", "", 10e-6)
    assert float(figures(capsys)["bias_error_pct"]) == pytest.approx(10.0, rel=0.01)


def test_dead_reference_has_no_settling_time(tmp_path, capsys):
    write_record(tmp_path / "record.txt", "ib_ca", (0.0, 0.0, 0.0))
    settle.report(tmp_path / "record.txt", "", 10e-6)
    values = figures(capsys)
    assert "settle_us" not in values
    assert float(values["bias_error_pct"]) == pytest.approx(100.0)
