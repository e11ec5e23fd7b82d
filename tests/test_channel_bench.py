# ---------------------------------------------------------------- test_channel_bench.py
# Error paths and arithmetic of the channel bench

import pytest

from benches import channel


def signoff_environment(monkeypatch, tmp_path, corner="typical"):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.62\n.param vref=0.9\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice",
              "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "0.9",
              "SIGNOFF_CIN": "-200f"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_environment_reads_the_corner(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "slow")
    env = channel.environment()
    assert env["cin"] == pytest.approx(-200e-15)
    assert env["vdd"] == pytest.approx(1.62)


def test_unknown_corner_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "nokit_corner")
    with pytest.raises(channel.BenchError, match="unknown corner"):
        channel.environment()


def test_missing_variable_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(channel.BenchError, match="SIGNOFF_HEADER"):
        channel.environment()


def test_spice_numbers():
    assert channel.spice_number("200f") == pytest.approx(200e-15)
    assert channel.spice_number("-0.5p") == pytest.approx(-0.5e-12)
    assert channel.spice_number("0") == 0.0
    with pytest.raises(channel.BenchError):
        channel.spice_number("200ff")


def test_options_default_to_half_duty_and_calibration(monkeypatch):
    monkeypatch.delenv("TUSCA_CLOCK_DUTY", raising=False)
    monkeypatch.delenv("TUSCA_CODES", raising=False)
    assert channel.options() == (0.5, None)


def test_options_read_duty_and_codes(monkeypatch):
    monkeypatch.setenv("TUSCA_CLOCK_DUTY", "0.45")
    monkeypatch.setenv("TUSCA_CODES", "104, 3")
    assert channel.options() == (pytest.approx(0.45), (104, 3))


@pytest.mark.parametrize("name, value", [("TUSCA_CODES", "104"), ("TUSCA_CODES", "128,3"),
                                         ("TUSCA_CODES", "104,8"), ("TUSCA_CLOCK_DUTY", "0.9")])
def test_options_out_of_range_fail(monkeypatch, name, value):
    monkeypatch.delenv("TUSCA_CLOCK_DUTY", raising=False)
    monkeypatch.delenv("TUSCA_CODES", raising=False)
    monkeypatch.setenv(name, value)
    with pytest.raises(channel.BenchError):
        channel.options()


def test_clock_duty_sets_the_high_time():
    half = [line for line in channel.sources(1.8, 0.9, 64, 4, 0.0) if line.startswith("vclk")][0]
    low = [line for line in channel.sources(1.8, 0.9, 64, 4, 0.0, 0.45) if line.startswith("vclk")][0]
    width = lambda line: float(line.split()[-2])
    assert width(half) == pytest.approx(channel.PERIOD / 2 - 5e-9)
    assert width(low) == pytest.approx(0.45 * channel.PERIOD - 5e-9)
