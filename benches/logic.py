#!/usr/bin/env python3
# ---------------------------------------------------------------- logic.py
# Trim search benches in Icarus

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tools import BenchError, guarded  # noqa: E402
from model import params  # noqa: E402

SEARCH_SOURCES = ("rtl/trim_sar.sv", "model/channel_model.sv", "tests/logic/tb_trim.sv")
RESET_SOURCES = ("rtl/trim_sar.sv", "tests/logic/tb_reset.sv")
CASES = ROOT / "tests" / "cases"
CORNERS = (("typical", 1), ("slow", 2), ("fast", 3))
RESIDUAL_LIMIT_AF = 10000
NOMINAL_GAIN = 3
RUN_SECONDS = 60


# ---------------------------------------------------------------- model balance

def front_end_gain(parameters, gain_code):
    if not 0 <= gain_code <= 7:
        raise BenchError(f"gain code {gain_code} out of range")
    low, high = parameters["fe_gain_low"], parameters["fe_gain_high"]
    return low + (high - low) * gain_code / 7.0


def balance_af(parameters, gain_code):
    """Input C1 - C2 at code 64, in aF, at which the model's density is one half.

    There the converter current equals (dac_pull - dac_push) / 2, so the
    converter's polynomial is solved for the held voltage and referred back
    through the front end.
    """
    target = ((parameters["dac_pull"] - parameters["dac_push"]) / 2 - parameters["conv_offset"]) \
        / parameters["conv_gm"]
    a2, a3 = parameters["conv_a2"], parameters["conv_a3"]
    voltage = target
    for _ in range(50):
        slope = 1 + 2 * a2 * voltage + 3 * a3 * voltage ** 2
        if slope <= 0:
            raise BenchError("converter characteristic is not monotonic near balance")
        step = (voltage + a2 * voltage ** 2 + a3 * voltage ** 3 - target) / slope
        voltage -= step
        if abs(step) < 1e-12:
            break
    else:
        raise BenchError("converter balance did not converge")
    return (voltage - parameters["fe_offset"]) / front_end_gain(parameters, gain_code) * 1e18


def step_af(parameters):
    return parameters["trim_step"] * 1e18


def judge(cimb_af, code, gain_code, parameters):
    """(residual in aF, best code, reasons for a failure) of one final code."""
    target = cimb_af - balance_af(parameters, gain_code)
    best = min(127, max(0, math.floor(target / step_af(parameters) + 0.5) + 64))
    if not 0 <= code <= 127:
        return None, best, ["final code unknown"]
    residual = target - (code - 64) * step_af(parameters)
    reasons = []
    if abs(residual) > RESIDUAL_LIMIT_AF:
        reasons.append(f"residual {residual / 1000:+.2f} fF beyond {RESIDUAL_LIMIT_AF / 1000:g} fF")
    if abs(code - best) > 1:
        reasons.append(f"code {code} is {code - best:+d} steps from the best code {best}")
    return residual, best, reasons


# ---------------------------------------------------------------- cases

def cases(parameters):
    """(name, imbalance in aF, gain code, cycles before a second reset) of every run.

    Cases near a rounding midpoint and at fractions of a step are placed from
    the model's balance and trim step, because every parameter set moves both.
    """
    balance = balance_af(parameters, NOMINAL_GAIN)
    step = step_af(parameters)

    def steps(count):
        return round(balance + count * step)

    rows = [
        ("zero", 0, NOMINAL_GAIN, 0),
        ("plus_400", 400000, NOMINAL_GAIN, 0),
        ("minus_400", -400000, NOMINAL_GAIN, 0),
        ("plus_318", 318000, NOMINAL_GAIN, 0),
    ]

    # a quarter step either side of the midpoints near +315 and -245 fF
    rows += [
        ("below_midway_plus", steps(31.25), NOMINAL_GAIN, 0),
        ("above_midway_plus", steps(31.75), NOMINAL_GAIN, 0),
        ("below_midway_minus", steps(-24.75), NOMINAL_GAIN, 0),
        ("above_midway_minus", steps(-24.25), NOMINAL_GAIN, 0),
    ]

    # end codes, and odd tenths of a step across the range
    rows += [("top_code", steps(63), NOMINAL_GAIN, 0), ("bottom_code", steps(-64), NOMINAL_GAIN, 0)]
    for count, tenths in ((-35, 1), (-17, 3), (6, 5), (22, 7), (37, 9)):
        rows.append((f"fraction_{tenths}", steps(count + tenths / 10), NOMINAL_GAIN, 0))

    # end gain codes, and a reset in the window of bit 4
    for gain in (0, 7):
        rows += [(f"plus_400_gain_{gain}", 400000, gain, 0), (f"minus_400_gain_{gain}", -400000, gain, 0)]
    rows.append(("reset_in_search", 400000, NOMINAL_GAIN, 700))
    return rows


# ---------------------------------------------------------------- simulator output

ERROR_LINE = re.compile(r"error (\S+) (.+)$")
CASE_LINE = re.compile(r"case (\S+) cimb_af=(-?\d+) gain=([0-7]) code=(-1|\d+) finished=([01]) errors=(\d+)$")
RESET_LINE = re.compile(r"reset unknown_outputs=(\d+) finished=([01]) errors=(\d+)$")
CHATTER = re.compile(r"\S+: \$finish called at \d+")


def read_lines(text):
    """Error, case, reset and summary lines of a run; any other line stops the bench."""
    errors, results, summary = {}, {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line or CHATTER.match(line):
            continue
        if match := ERROR_LINE.match(line):
            errors.setdefault(match.group(1), []).append(match.group(2))
        elif match := CASE_LINE.match(line):
            name = match.group(1)
            if name in results:
                raise BenchError(f"case {name} reported twice")
            results[name] = {"cimb_af": int(match.group(2)), "gain": int(match.group(3)),
                             "code": int(match.group(4)), "finished": match.group(5) == "1",
                             "errors": int(match.group(6))}
        elif match := RESET_LINE.match(line):
            if "reset" in summary:
                raise BenchError("reset test reported twice")
            summary["reset"] = {"unknown": int(match.group(1)), "finished": match.group(2) == "1",
                                "errors": int(match.group(3))}
        elif match := re.fullmatch(r"cases_run (\d+)", line):
            summary["cases_run"] = int(match.group(1))
        else:
            raise BenchError(f"unreadable line from the testbench: {line!r}")
    return errors, results, summary


def attach(errors, name, result):
    reasons = errors.pop(name, [])
    if result["errors"] and not reasons:
        raise BenchError(f"{name} counts {result['errors']} errors and shows none")
    if len(reasons) > result["errors"]:
        raise BenchError(f"{name} shows {len(reasons)} errors and counts {result['errors']}")
    result["reasons"] = reasons
    return result


def parse_search(text, rows):
    """Results of the model runs by case name, checked against the cases asked."""
    errors, results, summary = read_lines(text)
    if "reset" in summary:
        raise BenchError("reset summary in the model run")
    names = [row[0] for row in rows]
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} cases, first {missing[0]}")
    extra = [name for name in results if name not in names]
    if extra:
        raise BenchError(f"unexpected case {extra[0]}")
    if summary.get("cases_run") != len(names):
        raise BenchError(f"the testbench ran {summary.get('cases_run', 'no')} cases of {len(names)}")
    for name, cimb, gain, _ in rows:
        if (results[name]["cimb_af"], results[name]["gain"]) != (cimb, gain):
            raise BenchError(f"case {name} ran at another imbalance or gain")
        attach(errors, name, results[name])
    if errors:
        raise BenchError(f"errors of an unknown case {next(iter(errors))}")
    return results


def parse_reset(text):
    """(unknown output bits, reasons for a failure) of the reset test."""
    errors, results, summary = read_lines(text)
    if results or "cases_run" in summary:
        raise BenchError("case results in the reset test")
    if "reset" not in summary:
        raise BenchError("the reset test ended without its summary")
    result = attach(errors, "reset", summary["reset"])
    if errors:
        raise BenchError(f"errors of an unknown case {next(iter(errors))}")
    reasons = list(result["reasons"])
    if not result["finished"] and not reasons:
        reasons.append("done not asserted")
    return result["unknown"], reasons


# ---------------------------------------------------------------- runs

def compile_bench(workdir, name, sources):
    image = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name}: {result.stderr.strip()[:400]}")
    return image


def simulate(image, arguments, log):
    command = ["vvp", "-n", str(image)] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran over {RUN_SECONDS} s, {' '.join(arguments)}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"FATAL|ERROR:", output):
        raise BenchError(f"vvp failed (exit {result.returncode}), see {log}")
    return output


def load_corners():
    """Checked model parameters of every corner, read before anything runs."""
    paths = [(corner, seed, CASES / f"model_{corner}.txt") for corner, seed in CORNERS]
    return [(corner, seed, path, params.read(path)) for corner, seed, path in paths]


def failing_lines(corner, rows, results, parameters):
    """(worst |residual| in aF, one line per failing case)."""
    worst, lines = 0.0, []
    for name, *_ in rows:
        result = results[name]
        residual, best, judged = judge(result["cimb_af"], result["code"], result["gain"], parameters)
        if residual is not None:
            worst = max(worst, abs(residual))
        reasons = list(dict.fromkeys(result["reasons"])) + judged
        if not result["finished"] and not result["errors"]:
            reasons.append("done not asserted")
        if reasons:
            lines.append(f"FAIL {corner} {name} (cimb {result['cimb_af'] / 1000:+.2f} fF, gain "
                         f"{result['gain']}, code {result['code']}, best {best}): {'; '.join(reasons)}")
    return worst, lines


def run():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    corners = load_corners()
    search_image = compile_bench(workdir, "tb_trim", SEARCH_SOURCES)
    reset_image = compile_bench(workdir, "tb_reset", RESET_SOURCES)

    failures = 0
    for corner, seed, path, parameters in corners:
        rows = cases(parameters)
        cases_path = workdir / f"cases_{corner}.txt"
        cases_path.write_text("".join(f"{name} {cimb} {gain} {interrupt}\n"
                                      for name, cimb, gain, interrupt in rows))
        output = simulate(search_image, [f"+params={path}", f"+seed={seed}", f"+cases={cases_path}"],
                          workdir / f"{corner}.log")
        results = parse_search(output, rows)
        worst, lines = failing_lines(corner, rows, results, parameters)
        print(f"{corner}: model balance {balance_af(parameters, NOMINAL_GAIN) / 1000:+.2f} fF at gain code "
              f"{NOMINAL_GAIN}, trim step {step_af(parameters) / 1000:.3f} fF, seed {seed}, {len(rows)} cases, "
              f"{len(lines)} failing, worst residual {worst / 1000:.2f} fF")
        for line in lines:
            print(line)
        failures += len(lines)

    unknown, reasons = parse_reset(simulate(reset_image, [], workdir / "reset.log"))
    print(f"reset: {unknown} output bits unknown after reset")
    if reasons:
        print(f"FAIL reset: {'; '.join(reasons)}")
        failures += 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    guarded(run, "logic", (BenchError, params.ParameterError, OSError))


if __name__ == "__main__":
    main()
