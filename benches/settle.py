#!/usr/bin/env python3
# ---------------------------------------------------------------- settle.py
# Bias settling times and final values from the startup bench

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tools import guarded  # noqa: E402
from benches import measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

NAMES = ("iref", "ib_ca", "ib_gs")
RUNS = (("startup_fast.txt", "", 10e-6), ("startup_slow.txt", "_slow_ramp", 1e-3))

def report(path, suffix, ramp):
    time, (rtop, ib_ca, ib_gs, planned, replica) = measure.read_wrdata(path, 5)
    if not planned[-1] > 0:
        raise MeasurementError(f"{path}: the replica of R_dac carries no current")
    iref = rtop * planned[-1] / replica[-1]
    expected = {"iref": planned[-1], "ib_ca": planned[-1] / 2, "ib_gs": planned[-1] / 2}
    tail = time[-1] - 20e-6
    worst_time, worst_error, dead = 0.0, 0.0, []
    for name, value in zip(NAMES, (iref, ib_ca, ib_gs)):
        final = measure.final_value(time, value, tail)
        worst_error = max(worst_error, abs(final / expected[name] - 1) * 100)
        print(f"{name}_final_ua{suffix} = {final * 1e6:.4f}")
        try:
            worst_time = max(worst_time, measure.settle_time(time, value, 0.01, tail))
        except MeasurementError as error:
            dead.append(f"{name}: {error}")
    print(f"bias_error_pct{suffix} = {worst_error:.3f}")

    # A bias that never started has no settling time, so none is printed.
    if dead:
        print(f"no settling time{suffix.replace('_', ' ')}: " + "; ".join(dead))
    else:
        print(f"settle_us{suffix} = {max(worst_time - (ramp if suffix else 0.0), 0.0) * 1e6:.3f}")

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    for name, suffix, ramp in RUNS:
        report(Path(folder) / name, suffix, ramp)

if __name__ == "__main__":
    guarded(main, "startup", (MeasurementError, OSError))
