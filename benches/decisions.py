#!/usr/bin/env python3
# ---------------------------------------------------------------- decisions.py
# Comparator decisions, delay and kickback from the comparator bench

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tools import guarded  # noqa: E402
from benches import measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

PERIOD = 1 / 51.2e3
FIRST_DECISION = 1.9 * PERIOD
DECISIONS = 17
REGENERATION = 10e-9
INPUT_BEFORE_STROBE = 50e-9
SMALLEST_INPUT = 2e-3
KICKBACK_WINDOW = 100e-9


# ---------------------------------------------------------------- edges

def rising_edges(time, voltage, threshold):
    """Times at which voltage crosses threshold upwards, interpolated between samples."""
    above = voltage >= threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        v0, v1 = voltage[index], voltage[index + 1]
        edges.append(time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index]))
    return np.array(edges)


def falling_edges(time, voltage, threshold):
    return rising_edges(time, -voltage, -threshold)


# ---------------------------------------------------------------- decisions

def decisions(time, bit, strobe, difference, supply, first=FIRST_DECISION, count=DECISIONS,
              regeneration=REGENERATION):
    """One record a decision: input sign, whether it held, and its delay.

    A decision is taken at each rising strobe from time first on. It is wrong when bit leaves the
    band of the expected level (below 20% or above 80% of the supply) at any time from the strobe
    plus the regeneration allowance to the next rising strobe.
    """
    if supply <= 0:
        raise MeasurementError("the supply is not positive")
    edges = rising_edges(time, strobe, supply / 2)
    edges = edges[edges >= first]
    if len(edges) != count + 1:
        raise MeasurementError(f"expected {count + 1} rising strobes from {first * 1e6:.3f} us, found {len(edges)}")
    measure.check_span(time, edges[0] - INPUT_BEFORE_STROBE, edges[-1], "decisions")

    records = []
    for start, stop in zip(edges[:-1], edges[1:]):
        applied = float(np.interp(start - INPUT_BEFORE_STROBE, time, difference))
        if abs(applied) < SMALLEST_INPUT:
            raise MeasurementError(f"input of {applied * 1e3:.3f} mV at {start * 1e6:.3f} us is not a clear step")
        expected = 1 if applied > 0 else 0
        before = float(np.interp(start, time, bit)) / supply

        inside = (time > start + regeneration) & (time < stop)
        levels = np.concatenate(([np.interp(start + regeneration, time, bit)], bit[inside],
                                 [np.interp(stop, time, bit)])) / supply
        held = bool(np.all(levels > 0.8)) if expected else bool(np.all(levels < 0.2))

        # delay to the last crossing of mid-supply inside the allowance
        delay = None
        if (before >= 0.5) != bool(expected):
            crossings = (rising_edges if expected else falling_edges)(time, bit, supply / 2)
            crossings = crossings[(crossings > start) & (crossings <= start + regeneration)]
            if crossings.size:
                delay = float(crossings[-1] - start)
        records.append({"strobe": float(start), "input": applied, "expected": expected, "held": held,
                        "delay": delay})
    return records


def kickback(time, reference, strobe, supply, first=FIRST_DECISION, window=KICKBACK_WINDOW):
    """Largest excursion of the reference in the window after each rising strobe, from its level before.

    Falling strobes are left out because the DAC steering of core switches there too.
    """
    edges = rising_edges(time, strobe, supply / 2)
    edges = edges[edges >= first]
    if edges.size == 0:
        raise MeasurementError("no strobe edges for the kickback")
    worst = 0.0
    for edge in edges:
        base = float(np.interp(edge - INPUT_BEFORE_STROBE, time, reference))
        inside = (time >= edge - 10e-9) & (time <= edge + window)
        if np.any(inside):
            worst = max(worst, float(np.max(np.abs(reference[inside] - base))))
    return worst


# ---------------------------------------------------------------- report

def report(path):
    time, (bit, strobe, integrator, reference, current, supply_node) = measure.read_wrdata(path, 6)
    supply = float(np.median(supply_node))
    records = decisions(time, bit, strobe, integrator - reference, supply, FIRST_DECISION, DECISIONS)
    wrong = [record for record in records if not record["held"]]
    for record in wrong:
        print(f"wrong decision at {record['strobe'] * 1e6:.3f} us: input {record['input'] * 1e3:+.1f} mV, "
              f"expected {record['expected']}")
    delays = [record["delay"] for record in records if record["delay"] is not None]

    start, stop = records[0]["strobe"], records[-1]["strobe"] + PERIOD
    measure.check_span(time, start, stop, "supply current")
    print(f"decisions = {len(records)}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"smallest_input_mv = {min(abs(record['input']) for record in records) * 1e3:.2f}")
    if delays:
        print(f"decision_delay_ns = {max(delays) * 1e9:.3f}")
    else:
        print("no decision changed bit, so no delay is printed")
    print(f"kickback_vref_mv = {kickback(time, reference, strobe, supply, FIRST_DECISION) * 1e3:.3f}")
    print(f"comparator_supply_ua = {-measure.average(time, current, start, stop) * 1e6:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    report(Path(folder) / "comparator.txt")


if __name__ == "__main__":
    guarded(main, "comparator", (MeasurementError, OSError))
