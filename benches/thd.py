#!/usr/bin/env python3
# ---------------------------------------------------------------- thd.py
# Converter distortion and transconductance from its output current

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tools import guarded  # noqa: E402
from benches import measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

FREQUENCY = 100.0
PERIODS = 2
INPUT_PEAK = 0.2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    time, (current,) = measure.read_wrdata(Path(folder) / "converter.txt", 1)
    amplitudes = measure.harmonics(time, current, FREQUENCY, PERIODS)
    print(f"gm_ua_per_v = {amplitudes[0] / INPUT_PEAK * 1e6:.5f}")
    print(f"thd_db = {measure.thd_db(time, current, FREQUENCY, PERIODS):.3f}")


if __name__ == "__main__":
    guarded(main, "converter", (MeasurementError, OSError))
