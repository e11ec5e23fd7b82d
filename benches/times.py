#!/usr/bin/env python3
# ---------------------------------------------------------------- times.py
# Wall time of every bench run in a sign-off folder

import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?[0-9.]", re.MULTILINE)


def finished(folder):
    """True when the run printed its figures: post script ran, command or measures printed."""
    if (folder / "post.log.cmd").is_file():
        log = folder / "post.log"
    elif (folder / "command.log.cmd").is_file():
        log = folder / "command.log"
    elif (folder / "run.log.cmd").is_file():
        log = folder / "run.log"
    else:
        raise ValueError(f"{folder} holds no command file of a run")
    return log.is_file() and bool(FIGURE.search(log.read_text(errors="replace")))


def run_seconds(folder, limit=None):
    """(seconds, stopped) of one run folder, from its start to its end.

    A run starts when its command file is written. A finished run ends with its last file.
    A run that never printed its figures was stopped at its limit, or crashed before it, and
    a run that reached its limit counts the whole limit, because its last file can be far
    older than the moment it was stopped.
    """
    commands = list(folder.glob("*.cmd"))
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not commands or len(stamps) < 2:
        raise ValueError(f"{folder} holds too few files to time")
    start = min(path.stat().st_mtime for path in commands)
    seconds = max(stamps) - start
    if finished(folder):
        return seconds, False
    if limit is not None:
        return max(seconds, limit), True
    return seconds, True


def limits(config):
    """Seconds of each bench's `minutes`, from the sign-off configuration."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return {bench["name"]: bench["minutes"] * 60 for bench in data.get("bench", []) if "minutes" in bench}


def bench_times(spec_folder, bench_limits=None):
    """(bench, runs, total seconds, longest seconds, stopped runs) for each bench folder."""
    bench_limits = bench_limits or {}
    rows = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run_seconds(folder, bench_limits.get(bench.name))
                for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if runs:
            seconds = [value for value, _ in runs]
            stopped = sum(1 for _, flag in runs if flag)
            rows.append((bench.name, len(runs), sum(seconds), max(seconds), stopped))
    if not rows:
        raise ValueError(f"no bench runs under {spec_folder}")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: times.py build/signoff/NAME signoff/NAME.toml")
    spec_folder = Path(sys.argv[1]) / "spec"
    try:
        rows = bench_times(spec_folder, limits(sys.argv[2]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"bench times: {error}")
    print("Each run is timed from its command file to its last file; a run that printed no")
    print("figures is counted as stopped, at its bench's limit where the configuration sets one.")
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10} {'stopped':>8}")
    for name, count, total, longest, stopped in rows:
        print(f"{name:<12} {count:>5} {total:>9.0f} {longest:>10.0f} {stopped:>8}")
    total = sum(row[2] for row in rows)
    print(f"{'all':<12} {sum(row[1] for row in rows):>5} {total:>9.0f}  ({total / 60:.0f} CPU-minutes)")


if __name__ == "__main__":
    main()
