#!/usr/bin/env python3
# ---------------------------------------------------------------- run.py
# OpenROAD flow of trim_sar and its sign-off figures

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DESIGN = Path("sky130hd") / "trim_sar"
STAGES = ["logs", "objects", "reports", "results"]


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- flow

def run_flow(work):
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    for stage in STAGES:
        shutil.rmtree(work / stage / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={HERE / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow failed with exit {result.returncode}, see {log}")


# ---------------------------------------------------------------- reports

def load_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no number for {key} in {path}")
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{key} in {path} is {value}, so no path was timed")
    return value


def figures(work):
    logs = work / "logs" / DESIGN / "base"
    route_path = logs / "5_2_route.json"
    finish_path = logs / "6_report.json"
    route = load_metrics(route_path)
    finish = load_metrics(finish_path)

    # Both slacks are the worst over every corner that the flow loaded.
    setup = number(finish, "finish__timing__setup__ws", finish_path)
    hold = number(finish, "finish__timing__hold__ws", finish_path)

    counts = [
        number(route, "detailedroute__route__drc_errors", route_path),
        number(route, "detailedroute__antenna__violating__nets", route_path),
        number(finish, "finish__timing__drv__max_slew", finish_path),
        number(finish, "finish__timing__drv__max_cap", finish_path),
        number(finish, "finish__timing__drv__max_fanout", finish_path),
    ]
    for count in counts:
        if count != int(count) or count < 0:
            raise FlowError(f"violation count {count} is not a whole number")

    return setup, hold, int(sum(counts))


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", type=Path, metavar="FOLDER",
                        help="read the figures of an earlier run, without the flow")
    arguments = parser.parse_args()

    try:
        if arguments.read:
            work = arguments.read.resolve()
        else:
            work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
            work = work.resolve()
            run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
