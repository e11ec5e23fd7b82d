#!/usr/bin/env python3
# ---------------------------------------------------------------- times.py
# Wall time of every bench run in a sign-off folder

import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise ValueError(f"{folder} holds too few files to time")
    return max(stamps) - min(stamps)


def bench_times(spec_folder):
    """(bench, runs, total seconds, longest seconds) for each bench folder."""
    rows = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if runs:
            rows.append((bench.name, len(runs), sum(runs), max(runs)))
    if not rows:
        raise ValueError(f"no bench runs under {spec_folder}")
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: times.py build/signoff/NAME")
    spec_folder = Path(sys.argv[1]) / "spec"
    try:
        rows = bench_times(spec_folder)
    except (OSError, ValueError) as error:
        sys.exit(f"bench times: {error}")
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for name, count, total, longest in rows:
        print(f"{name:<12} {count:>5} {total:>9.0f} {longest:>10.0f}")


if __name__ == "__main__":
    main()
