#!/usr/bin/env python3
# ---------------------------------------------------------------- comparator.py
# Comparator bench with breakpoints at the strobe edges

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import breakpoints, decisions, measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402
from benches.tools import BenchError, block_environment, guarded, run_ngspice  # noqa: E402

BODY = ROOT / "benches" / "comparator.sp"


def deck(body, header, netlist, spans):
    """The plain deck body with the header, netlist, options and breakpoint source added."""
    if body.count(".control") != 1 or "MAX_STEP" not in body:
        raise BenchError(f"{BODY} lacks its .control block or its MAX_STEP")
    title, rest = body.split("\n", 1)
    lines = [title, header, f".include {netlist}", breakpoints.OPTIONS]
    source = "\n".join(breakpoints.source(spans))
    rest = rest.replace(".control", source + "\n.control", 1)
    rest = rest.replace("MAX_STEP", f"{breakpoints.MAX_STEP:.3g}").replace("wrdata", "rusage all\nwrdata", 1)
    return "\n".join(lines) + "\n" + rest


def main():
    workdir, header, netlist, vdd, vref = block_environment()

    rise, fall = breakpoints.measure_strobe(header, netlist, vdd, vref, workdir)
    spans = breakpoints.windows(rise, fall)
    print(f"strobe delays {rise * 1e9:.2f} ns rising, {fall * 1e9:.2f} ns falling")

    run_ngspice(deck(BODY.read_text(), header, netlist, spans), "comparator", workdir)
    waveform = workdir / "comparator.txt"
    time, columns = measure.read_wrdata(waveform, 6)
    strobe = columns[1]
    checked = breakpoints.check_strobes(time, strobe, vdd, spans, decisions.FIRST_DECISION, time[-1])
    print(f"{checked} strobe edges inside their breakpoint windows")
    decisions.report(waveform)


if __name__ == "__main__":
    guarded(main, "comparator", (BenchError, MeasurementError, breakpoints.TimingError, OSError))
