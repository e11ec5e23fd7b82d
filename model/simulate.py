# ---------------------------------------------------------------- simulate.py
# Model runs in Icarus: records, tones and the trim search

import re
import subprocess
from pathlib import Path

import numpy as np

from model import spectrum

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "channel_model.sv"
RECORD_BENCH = ROOT / "model" / "channel_tb.sv"
SEARCH_BENCH = ROOT / "model" / "search_tb.sv"
TRIM_SAR = ROOT / "rtl" / "trim_sar.sv"
FULL_SCALE = 250e-15
SEED = 1


class SimulationError(RuntimeError):
    """A model run that did not finish."""


def attofarads(capacitance):
    return int(round(capacitance * 1e18))


def compile_bench(workdir, name, sources):
    """Compile one Icarus bench in workdir and return its image."""
    image = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise SimulationError(f"iverilog failed on {name}: {result.stderr.strip()}")
    return image


def run_image(image, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|error", output, re.IGNORECASE):
        raise SimulationError(f"vvp {image.name} failed: {output.strip()[-400:]}")
    return output


class Model:
    """The channel model with one parameter file, run from a work folder."""

    def __init__(self, parameter_path, workdir, seed=SEED):
        self.parameters = Path(parameter_path).resolve()
        self.workdir = Path(workdir)
        self.seed = seed
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.record_image = compile_bench(self.workdir, "channel_tb", (MODEL, RECORD_BENCH))
        self.search_image = None
        self.runs = 0

    def record(self, imbalance, code, gain, cin=0.0, settle=8, count=64, amplitude=0.0, tone=0):
        """Bits of a record from the integrator's release, one a cycle."""
        self.runs += 1
        out = self.workdir / f"record_{self.runs}.txt"
        arguments = [f"+params={self.parameters}", f"+seed={self.seed}",
                     f"+imbalance_af={attofarads(imbalance)}", f"+cin_af={attofarads(cin)}",
                     f"+amplitude_af={attofarads(amplitude)}", f"+tone_cycles={tone}",
                     f"+settle={settle}", f"+count={count}", f"+code={code}", f"+gain={gain}", f"+out={out}"]
        run_image(self.record_image, arguments)
        try:
            text = out.read_text().strip()
        except OSError as error:
            raise SimulationError(f"the record left no bits: {error}") from None
        if len(text) != count:
            raise SimulationError(f"the record holds {len(text)} bits, not {count}")
        return np.array([int(bit) for bit in text])

    def density(self, imbalance, code, gain, cin=0.0, settle=8, count=64):
        return float(self.record(imbalance, code, gain, cin, settle, count).mean())

    def sndr(self, imbalance, code, gain, count=65536, tone=29, amplitude=FULL_SCALE * 10 ** (-1 / 20)):
        """SNDR of a coherent tone of tone cycles in the record."""
        bits = self.record(imbalance, code, gain, settle=8, count=count, amplitude=amplitude, tone=tone)
        return spectrum.sndr_db(bits * 2.0 - 1.0, tone), bits

    def search(self, imbalance, gain):
        """Offset code that trim_sar reaches on the model, and the cycles it took."""
        if self.search_image is None:
            self.search_image = compile_bench(self.workdir, "search_tb", (MODEL, TRIM_SAR, SEARCH_BENCH))
        output = run_image(self.search_image, [f"+params={self.parameters}", f"+seed={self.seed}",
                                               f"+imbalance_af={attofarads(imbalance)}", f"+gain={gain}"])
        found = re.findall(r"^search code (\d+) cycles (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"the search printed no single result: {output.strip()[-400:]}")
        return int(found[0][0]), int(found[0][1])
