#!/usr/bin/env python3
# ---------------------------------------------------------------- edges.py
# Front-end node extremes over the clock edges

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import breakpoints, channel  # noqa: E402
from benches.measure import MeasurementError, check_span, read_wrdata  # noqa: E402
from benches.tools import BenchError, block_environment, guarded, run_ngspice  # noqa: E402

PERIOD = channel.PERIOD

# The trim codes of the typical corner. The plate drivers move the same way at
# any code, because a plate either follows its driver or is held at ground.
CODE = 104
GAIN = 3

# Two whole periods after the release, each with a phi1d and a phi2d edge at
# both ends, with steps of at most 5 ns so that a 20 ns excursion is resolved.
START = 2.9 * PERIOD
STOP = 4.6 * PERIOD
MAX_STEP = 5e-9

# Front-end blocks and their instance paths inside the channel
BLOCKS = {"charge_amp": "xdut.xfront.xamp", "offset_trim": "xdut.xfront.xtrim", "gain_stage": "xdut.xfront.xgain"}
SHARED = ["sense_p", "sense_n", "com", "xdut.xfront.amp_p", "xdut.xfront.amp_n", "xdut.in_p", "xdut.in_n"]


# ---------------------------------------------------------------- nodes

def inner_nets(netlist, cell):
    """Nets of a subcircuit that are not its ports, in the order of first use."""
    text = netlist.replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    ports = set(match.group(1).split())
    nets = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            named = [index for index, word in enumerate(words) if "=" in word]
            names = words[1:named[0] if named else len(words)][:-1]
        elif kind in "crmq":
            names = words[1:3] if kind != "m" else words[1:5]
        else:
            continue
        for name in names:
            if name not in ports and name.lower() not in ("0", "gnd") and name not in nets:
                nets.append(name)
    return nets


def front_end_nodes(netlist):
    """Hierarchical names of every front-end net in the channel deck."""
    nodes = list(SHARED)
    for cell, path in BLOCKS.items():
        nodes += [f"{path}.{net}" for net in inner_nets(netlist, cell)]
    return nodes


# ---------------------------------------------------------------- measurement

def extremes(time, values, names, start, stop):
    """Lowest and highest value over all nodes in start..stop, each as (volts, node, time)."""
    if len(values) != len(names) or not names:
        raise MeasurementError(f"{len(values)} waveforms for {len(names)} nodes")
    check_span(time, start, stop, "front-end nodes")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError("fewer than two points between start and stop")
    lowest = highest = None
    for name, value in zip(names, values):
        span, at = value[inside], time[inside]
        low, high = int(np.argmin(span)), int(np.argmax(span))
        if lowest is None or span[low] < lowest[0]:
            lowest = (float(span[low]), name, float(at[low]))
        if highest is None or span[high] > highest[0]:
            highest = (float(span[high]), name, float(at[high]))
    return lowest, highest


# ---------------------------------------------------------------- deck

def deck(header, netlist_path, vdd, vref, nodes, waveform):
    lines = [f"* front-end edges, code {CODE}, gain code {GAIN}", header,
             f".include {netlist_path}", f".include {ROOT}/spice/channel.spice"]
    lines += channel.sources(vdd, vref, CODE, GAIN, 0.0)
    lines += [
        f"vreset reset_s 0 pwl(0 {vdd} {1.75 * PERIOD:.9g} {vdd} {1.75 * PERIOD + 5e-9:.9g} 0)",
        "rreset reset_s reset 1k",
        "vclear clear 0 0",
        breakpoints.OPTIONS,
        "xdut vdd 0 vref clk reset clear sense_p sense_n com",
        "+ code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2 bit channel",
        "cbit bit 0 20f",
        ".control",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran 1n {STOP:.9g} {START - 0.1e-6:.9g} {MAX_STEP:.3g}",
        f"wrdata {waveform} " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- procedure

def main():
    workdir, header, netlist, vdd, vref = block_environment()

    nodes = front_end_nodes(Path(netlist).read_text())
    waveform = workdir / "edges.txt"
    run_ngspice(deck(header, netlist, vdd, vref, nodes, waveform.name), "edges", workdir)
    time, values = read_wrdata(waveform, len(nodes))
    (low, low_node, low_time), (high, high_node, high_time) = extremes(time, values, nodes, START, STOP)

    print(f"{len(nodes)} front-end nodes from {START * 1e6:.2f} to {STOP * 1e6:.2f} us")
    print(f"lowest {low:.4f} V on {low_node} at {low_time * 1e6:.3f} us")
    print(f"highest {high:.4f} V on {high_node} at {high_time * 1e6:.3f} us")
    print(f"lowest_v = {low:.4f}")
    print(f"highest_above_vdd_v = {high - vdd:.4f}")


if __name__ == "__main__":
    guarded(main, "edges", (BenchError, MeasurementError, OSError, ValueError))
