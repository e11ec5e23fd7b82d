# ---------------------------------------------------------------- params.py
# Model parameter files

import math
from pathlib import Path


class ParameterError(ValueError):
    """A parameter file that cannot be used."""


# name, unit, description
PARAMETERS = (
    ("fe_gain_low",    "V/F", "front-end gain at gain code 0, differential output over input capacitance"),
    ("fe_gain_high",   "V/F", "front-end gain at gain code 7"),
    ("fe_offset",      "V",   "front-end output offset at code 64"),
    ("trim_step",      "F",   "offset trim step, one code"),
    ("noise_sigma",    "F",   "input-referred noise of one sample, white"),
    ("conv_gm",        "A/V", "converter transconductance in the window"),
    ("conv_a2",        "1/V", "converter second-order term"),
    ("conv_a3",        "1/V2", "converter third-order term"),
    ("conv_offset",    "A",   "converter and DAC offset current in the window"),
    ("dac_push",       "A",   "DAC unit current, decision 0"),
    ("dac_pull",       "A",   "DAC unit current, decision 1"),
    ("window",         "s",   "converter and DAC window"),
    ("c_int",          "F",   "integrating capacitor"),
    ("vref",           "V",   "reference"),
    ("comp_threshold", "V",   "comparator threshold against vref"),
)
NAMES = tuple(name for name, _, _ in PARAMETERS)
POSITIVE = ("dac_push", "dac_pull", "window", "c_int", "vref", "trim_step")


def read(path):
    """Parameters of a file of 'name value' lines; '#' starts a comment line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, text_value = fields
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {text_value!r}") from None
        values[name] = value
    check(values, str(path))
    return values


def check(values, where="parameters"):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(values[name]):
            raise ParameterError(f"{where}: {name} is {values[name]}")
    for name in POSITIVE:
        if not values[name] > 0:
            raise ParameterError(f"{where}: {name} must be positive, got {values[name]}")
    if values["fe_gain_low"] * values["conv_gm"] <= 0 or values["fe_gain_high"] * values["conv_gm"] <= 0:
        raise ParameterError(f"{where}: front end and converter together must raise the density with the input")


def write(path, values, header):
    """Write a parameter file whose comment lines are header (a list of lines)."""
    check(values, str(path))
    lines = [f"# {line}" for line in header]
    lines += [f"{name:<16} {values[name]:.8g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
