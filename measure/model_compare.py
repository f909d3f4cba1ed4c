"""The model's settled figures, the transistors' settled gain, and the comparison of the two."""

import math
import re

import numpy as np

from tone import mean, settled_gain
from waves import MeasureError, read_table

LEVELS = {"100pa": 100e-12, "3na": 3e-9, "100na": 100e-9}
MODEL_FIGURES = ("gain_db", "ipd", "q", "f0_hz")


def model_figures(text, label="the model run"):
    """gain_db, ipd, q and f0_hz from what a model run printed, each exactly once."""
    errors = [line.strip() for line in text.splitlines() if line.strip().startswith("Error")]
    if errors:
        raise MeasureError(f"{label}: {errors[0]}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in MODEL_FIGURES:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{label} printed {name} twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{label} printed {name} = {match.group(2)[:40]}, not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{label} printed {name} = {match.group(2)}")
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{label} printed no {', '.join(missing)}")
    if found["ipd"] <= 0:
        raise MeasureError(f"{label} printed a settled Ipd of {found['ipd']:.4g} A")
    return found


def transistor_run(folder, frequency, label):
    """(settled gain in dB, mean detector capacitor voltage) over the last 8 cycles of the measured run."""
    table = read_table("model_channel.txt", folder)
    time = table.scale
    gain = settled_gain(time, table["i(vin)"], table["i(vout)"], frequency, label=label)
    return gain, mean(time, table["v(x1.xlpf.cap)"], time[-1] - 8 / frequency, time[-1])


def worst_error(model, transistor):
    """(level, model minus transistor in dB) of the level with the largest absolute difference."""
    if set(model) != set(transistor) or not model:
        raise MeasureError(f"the model has levels {sorted(model)} and the transistors {sorted(transistor)}")
    errors = {level: model[level] - transistor[level] for level in model}
    for level, error in errors.items():
        if not math.isfinite(error):
            raise MeasureError(f"the gain difference at {level} is not a finite number")
    level = max(errors, key=lambda name: abs(errors[name]))
    return level, errors[level]


def ipd_from_cap(cap, table):
    """Ipd for a capacitor voltage inside the detector's DC table, linear in log Ipd."""
    currents, voltages = table
    if not voltages[0] <= cap <= voltages[-1]:
        raise MeasureError(f"the capacitor voltage {cap:.4g} V lies outside the detector table "
                           f"({voltages[0]:.4g} to {voltages[-1]:.4g} V)")
    return float(np.exp(np.interp(cap, voltages, np.log(currents))))
