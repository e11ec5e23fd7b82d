# ---------------------------------------------------------------- tools.py
# Shared pieces of the command benches

import re
import subprocess
import sys


class BenchError(RuntimeError):
    """A bench that cannot give a figure."""


def run_ngspice(deck_text, name, workdir):
    """Run one deck in batch mode in workdir, keep its log, and fail on any error or abort."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    if re.search(r"^error|simulation\(s\) aborted|timestep too small|singular matrix", output,
                 re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice did not finish {name}, see {log}")
    return result.stdout


def guarded(main, label, errors):
    """Run a bench's main, turning an expected failure into a message and exit status 1."""
    try:
        main()
    except errors as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
