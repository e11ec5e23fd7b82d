# ---------------------------------------------------------------- test_plots.py
# Run folder parsing of the datasheet plots

import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LOG = "offset_code = 104\ngain_code = 3\nbits 1110\ndensity = 0.890625\ndensity_error = 0.009375\n"


def test_no_matplotlib():
    assert "matplotlib" not in sys.modules


@pytest.mark.parametrize("name, corner, cin", [
    ("typical_cin_200f", "typical", 200e-15),
    ("slow_cin_-200f", "slow", -200e-15),
    ("fast_cin_0", "fast", 0.0),
])
def test_run_names(name, corner, cin):
    found = plots.channel_run(Path("spec/channel") / name, LOG)
    assert found[0] == corner
    assert found[1] == pytest.approx(cin)
    assert found[2] == pytest.approx(0.890625)


@pytest.mark.parametrize("name", ["nominal_cin_0", "typical_0", "typical_cin_x"])
def test_bad_names(name):
    with pytest.raises(plots.PlotError, match="not a channel run folder"):
        plots.channel_run(name, LOG)


@pytest.mark.parametrize("log", ["density_error = 0.01\n", LOG + "density = 0.5\n"])
def test_density_line_count(log):
    with pytest.raises(plots.PlotError, match="density lines"):
        plots.channel_run("typical_cin_0", log)


def test_runs_and_netlists(tmp_path):
    for name in ("typical_cin_200f", "typical_cin_0_sample_1"):
        run = tmp_path / "spec" / "channel" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(LOG)
        (run / "cells.spice").write_text("* The cells of bench channel\n* core, extracted by Magic\n.subckt core\n"
                                         ".ends\n* charge_amp\n.subckt charge_amp\n.ends\n")
    assert plots.channel_runs(tmp_path) == [("typical", 200e-15, 0.890625, "extracted core, other cells schematic")]


def test_missing_runs(tmp_path):
    with pytest.raises(plots.PlotError, match="no channel runs"):
        plots.channel_runs(tmp_path)
    run = tmp_path / "spec" / "channel" / "slow_cin_0"
    run.mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="command.log is missing"):
        plots.channel_runs(tmp_path)
