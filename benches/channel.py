#!/usr/bin/env python3
# ---------------------------------------------------------------- channel.py
# Channel bench: trim codes, then the counted bitstream

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tools import BenchError, guarded, run_ngspice  # noqa: E402
from model import measure, trim  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

PERIOD = 1 / 51.2e3
CIMB = 400e-15
SETTLING_CYCLES = 8
COUNTED_CYCLES = 64
CALIBRATION_CYCLES = 5
CORNERS = ("typical", "slow", "fast")
GAIN_CODE_USED = 4
OFFSET_CODES = (100, 108)
CALIBRATION_INPUTS = (-200e-15, 200e-15)


# ---------------------------------------------------------------- environment

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": corner,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "cin": spice_number(os.environ.get("SIGNOFF_CIN", "0")),
    }


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*([fpnum]?)\s*", text, re.IGNORECASE)
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def calibration_header(header):
    """The corner's header at 27 C and 1.8 V, on the corner's own process, res and cap."""
    if not re.search(r"^\.temp\s", header, re.MULTILINE) or not re.search(r"^\.param vdd=", header, re.MULTILINE):
        raise BenchError("the header sets no .temp or vdd")
    header = re.sub(r"^\.temp\s.*$", ".temp 27", header, flags=re.MULTILINE)
    return re.sub(r"^\.param vdd=.*$", ".param vdd=1.8", header, flags=re.MULTILINE)


# ---------------------------------------------------------------- decks

def sources(vdd, vref, code, gain, cin, duty=0.5):
    lines = [
        f"vdd  vdd 0 {vdd}",
        f"vrs  vref_s 0 {vref}",
        "rrs  vref_s vref 100",
        f"vclk clk_s 0 pulse(0 {vdd} {PERIOD / 2:.9g} 5n 5n {duty * PERIOD - 5e-9:.9g} {PERIOD:.9g})",
        "rclk clk_s clk 1k",
        f"c1   com sense_p {4e-12 + (cin + CIMB) / 2:.6g}",
        f"c2   com sense_n {4e-12 - (cin + CIMB) / 2:.6g}",
    ]
    for bit in range(7):
        lines += [f"vcode{bit} code{bit}_s 0 {vdd if code >> bit & 1 else 0}", f"rcode{bit} code{bit}_s code{bit} 10k"]
    for bit in range(3):
        lines += [f"vgain{bit} gain{bit}_s 0 {vdd if gain >> bit & 1 else 0}", f"rgain{bit} gain{bit}_s gain{bit} 10k"]
    return lines


def calibration_deck(header, netlist, vdd, vref, code, gain, inputs):
    """Front end and core with int held at vref, one transient for each input, bit driven.

    Bench phases stand in for clock_gen here: the windows are the same, and the run is three
    times faster.
    """
    stop = CALIBRATION_CYCLES * PERIOD + 0.45 * PERIOD
    bit_points = ["0 0"]
    for cycle in range(1, CALIBRATION_CYCLES + 1):
        level = vdd if cycle % 2 else 0
        at = cycle * PERIOD + 0.25 * PERIOD
        bit_points += [f"{at:.9g} {bit_points[-1].split()[1]}", f"{at + 5e-9:.9g} {level}"]
    lines = [f"* channel calibration at code {code}, gain code {gain}", header,
             f".include {netlist}", f".include {ROOT}/spice/channel.spice", f".include {ROOT}/benches/phases.spice"]
    lines += sources(vdd, vref, code, gain, inputs[0])
    lines += [
        f"vreset reset_s 0 pwl(0 {vdd} {1.75 * PERIOD:.9g} {vdd} {1.75 * PERIOD + 5e-9:.9g} 0)",
        "rreset reset_s reset 1k",
        "vclear clear 0 0",
        "vbit bit_s 0 pwl(" + " ".join(bit_points) + ")",
        "rbit bit_s bit 1k",
        "xphases phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n strobe conv conv_n rz rz_n",
        f"+ reset_int reset_int_n vdd 0 bench_phases high={vdd} release={2 * PERIOD:.9g}",
        "xfront sense_p sense_n com in_p in_n vref ib_ca ib_gs",
        "+ code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2",
        "+ phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd 0 front_end",
        "xcore in_p in_n vref int bit conv conv_n rz rz_n reset_int reset_int_n ib_ca ib_gs vdd 0 core",
        f"vhold int 0 {vref}",
        ".control",
    ]
    for index, cin in enumerate(inputs):
        if index:
            lines += [f"alter c1 = {4e-12 + (cin + CIMB) / 2:.6g}", f"alter c2 = {4e-12 - (cin + CIMB) / 2:.6g}"]
        lines += [f"tran 20n {stop:.9g} 0 500n"]
        for cycle in (CALIBRATION_CYCLES - 2, CALIBRATION_CYCLES - 1):
            start = cycle * PERIOD + 0.4 * PERIOD
            lines += [f"meas tran q{index}_{cycle} integ i(vhold) from={start:.9g} to={start + PERIOD:.9g}"]
            lines += [f"echo \"charge {index} {cycle} $&q{index}_{cycle}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_densities(output, count):
    """Densities that balance the integrator, one for each input of a calibration deck."""
    charges = {}
    for index, cycle, value in re.findall(r"^charge (\d+) (\d+) (\S+)", output, re.MULTILINE):
        try:
            charges[int(index), int(cycle)] = float(value)
        except ValueError:
            raise BenchError(f"calibration charge {index} {cycle} is {value!r}") from None
    odd, even = CALIBRATION_CYCLES - 2, CALIBRATION_CYCLES - 1
    if odd % 2 == 0:
        odd, even = even, odd
    densities = []
    for index in range(count):
        if (index, odd) not in charges or (index, even) not in charges:
            raise BenchError(f"calibration run {index} measured no charge")
        densities.append(trim.density_from_charges(charges[index, even], charges[index, odd]))
    return densities


def channel_deck(header, netlist, vdd, vref, code, gain, cin, waveform, duty=0.5):
    total = SETTLING_CYCLES + COUNTED_CYCLES
    stop = (total + 1) * PERIOD
    clear_release = (SETTLING_CYCLES - 1) * PERIOD + 0.75 * PERIOD
    lines = [f"* channel at cin {cin:.4g} F, code {code}, gain code {gain}", header,
             f".include {netlist}", f".include {ROOT}/spice/channel.spice"]
    lines += sources(vdd, vref, code, gain, cin, duty)
    lines += [
        f"vreset reset_s 0 pwl(0 {vdd} {1.75 * PERIOD:.9g} {vdd} {1.75 * PERIOD + 5e-9:.9g} 0)",
        "rreset reset_s reset 1k",
        f"vclear clear_s 0 pwl(0 {vdd} {clear_release:.9g} {vdd} {clear_release + 5e-9:.9g} 0)",
        "rclear clear_s clear 1k",
        "* The default trapezoidal rule rings on the latch nodes, and the default charge",
        "* tolerance exceeds a latch node's whole charge, so a latch can flip inside one",
        "* long step. Gear integration with these tolerances and 20 ns steps matches",
        "* runs held to 0.5 ns steps.",
        ".option method=gear trtol=1 chgtol=1e-16",
        "xdut vdd 0 vref clk reset clear sense_p sense_n com",
        "+ code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2 bit channel",
        "cbit bit 0 20f",
        ".control",
        "save v(bit) i(vdd) v(xdut.int)",
        f"tran 20n {stop:.9g} 0 20n",
        f"wrdata {waveform} v(bit) i(vdd) v(xdut.int)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- procedure

def main():
    env = environment()
    workdir = env["dir"]
    vdd, vref, cin = env["vdd"], env["vref"], env["cin"]
    duty, fixed = options()

    if fixed:
        code, gain = fixed
        print(f"codes given, no calibration: offset code {code}, gain code {gain}")
    else:
        code, gain = calibrated_codes(env)
    print(f"offset_code = {code}")
    print(f"gain_code = {gain}")

    # counted run
    waveform = workdir / "channel.txt"
    deck = channel_deck(env["header"], env["netlist"], vdd, vref, code, gain, cin, waveform.name, duty)
    run_ngspice(deck, "channel", workdir)
    time, (bit, current, integrator) = measure.read_wrdata(waveform, 3)
    first = (SETTLING_CYCLES + 1.75) * PERIOD
    bits = measure.sample_bits(time, bit, first, PERIOD, COUNTED_CYCLES, vdd)
    value = measure.density(bits)
    start = (SETTLING_CYCLES + 1) * PERIOD
    stop = start + COUNTED_CYCLES * PERIOD
    supply = -measure.average(time, current, start, stop)
    if duty != 0.5:
        print(f"clock duty cycle {duty:.3f}")
    print("bits " + "".join(str(b) for b in bits))
    print(f"density = {value:.6f}")
    print(f"density_error = {measure.density_error(value, cin):.6f}")
    print(f"int_excursion_v = {measure.excursion(time, integrator, vref, start, stop):.5f}")
    print(f"supply_ua = {supply * 1e6:.4f}")


def options():
    """Clock duty cycle and fixed codes of a run outside sign-off (make duty)."""
    duty = float(os.environ.get("TUSCA_CLOCK_DUTY", "0.5"))
    if not 0.3 <= duty <= 0.7:
        raise BenchError(f"clock duty cycle {duty} outside 0.3 to 0.7")
    text = os.environ.get("TUSCA_CODES", "")
    if not text:
        return duty, None
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", text)
    if not match or int(match.group(1)) > trim.CODE_MAX or int(match.group(2)) >= trim.GAIN_CODES:
        raise BenchError(f"TUSCA_CODES must be 'offset,gain' within range, got {text!r}")
    return duty, (int(match.group(1)), int(match.group(2)))


def calibrated_codes(env):
    """Gain code at 27 C and 1.8 V on the corner's process, then the offset code at the corner."""
    vdd, vref = env["vdd"], env["vref"]
    deck = calibration_deck(calibration_header(env["header"]), env["netlist"], 1.8, vref,
                            104, GAIN_CODE_USED, CALIBRATION_INPUTS)
    low, high = calibration_densities(run_ngspice(deck, "gain_calibration", env["dir"]), 2)
    gain = trim.gain_code(low, high, *CALIBRATION_INPUTS, GAIN_CODE_USED)
    print(f"calibration at 27 C and 1.8 V, gain code {GAIN_CODE_USED}: densities {low:.4f} and {high:.4f} "
          f"at cin -200 fF and +200 fF")

    densities = []
    for code in OFFSET_CODES:
        deck = calibration_deck(env["header"], env["netlist"], vdd, vref, code, gain, (0.0,))
        densities += calibration_densities(run_ngspice(deck, f"offset_calibration_{code}", env["dir"]), 1)
    code = trim.offset_code(OFFSET_CODES[0], densities[0], OFFSET_CODES[1], densities[1])
    print(f"calibration at the corner, gain code {gain}: densities {densities[0]:.4f} and {densities[1]:.4f} "
          f"at codes {OFFSET_CODES[0]} and {OFFSET_CODES[1]}, cin 0")
    print("codes from transistor-level block runs (front end and core, integrator held at vref)")
    return code, gain


if __name__ == "__main__":
    guarded(main, "channel", (BenchError, MeasurementError, OSError))
