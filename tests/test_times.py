# ---------------------------------------------------------------- test_times.py
# Bench run times from known file stamps

import os

import pytest

from benches import times


def run_folder(root, name, start, end, kind="command", figures=True):
    folder = root / name
    folder.mkdir(parents=True)
    command = folder / f"{'command' if kind == 'command' else 'run'}.log.cmd"
    command.write_text("cd . && true\n")
    log = folder / f"{'command' if kind == 'command' else 'run'}.log"
    log.write_text("density = 0.5\n" if figures else "still running\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return folder


def test_finished_run_from_start_to_end(tmp_path):
    folder = run_folder(tmp_path, "typical", 1000, 1600)
    assert times.run_seconds(folder) == (600, False)


def test_stopped_run_counts_its_limit(tmp_path):
    folder = run_folder(tmp_path, "typical", 1000, 2000, figures=False)
    assert times.run_seconds(folder, limit=3600) == (3600, True)
    assert times.run_seconds(folder) == (1000, True)


def test_deck_run_with_measures(tmp_path):
    folder = run_folder(tmp_path, "slow", 50, 170, kind="deck")
    assert times.run_seconds(folder) == (120, False)


def test_bench_totals_and_longest(tmp_path):
    bench = tmp_path / "spec" / "channel"
    run_folder(bench, "a", 0, 100)
    run_folder(bench, "b", 0, 300)
    run_folder(bench, "c", 0, 10, figures=False)
    rows = times.bench_times(tmp_path / "spec", {"channel": 3600})
    assert rows == [("channel", 3, 4000, 3600, 1)]


def test_folder_without_command_fails(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "a.txt").write_text("1")
    (tmp_path / "x" / "b.txt").write_text("2")
    with pytest.raises(ValueError):
        times.run_seconds(tmp_path / "x")


def test_empty_spec_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        times.bench_times(tmp_path / "spec")
