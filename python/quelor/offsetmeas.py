"""Offset bench measurements: slicer flip levels, the model's view of them, residual offset."""

import re

import numpy as np

from quelor import slicerruns
from quelor.lanemeas import MeasurementError

DAC_CODES = 256
SIZES = {"zt_ohm": 1, "gain_pre": 1, "trim_step_mv": 1, "dac_mv": DAC_CODES}


def read_params(path):
    """zt_ohm, gain_pre, trim_step_mv, dac_mv and the limiter's curve from a model parameter file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    items = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key in SIZES or key in ("limit_in_mv", "limit_out_mv"):
            try:
                items[key] = np.array([float(value) for value in values])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {key}: {error}") from error
            if not np.all(np.isfinite(items[key])):
                raise MeasurementError(f"{path}:{number}: {key} has values that are not numbers")
    for key, size in SIZES.items():
        if key not in items:
            raise MeasurementError(f"{path}: no {key}")
        if len(items[key]) != size:
            raise MeasurementError(f"{path}: {key} needs {size} values, has {len(items[key])}")
    params = {key: float(items[key][0]) if size == 1 else items[key] for key, size in SIZES.items()}
    for key in ("limit_in_mv", "limit_out_mv"):
        if key not in items:
            raise MeasurementError(f"{path}: no {key}")
        params[key] = items[key]
    if len(params["limit_in_mv"]) != len(params["limit_out_mv"]) or len(params["limit_in_mv"]) < 2:
        raise MeasurementError(f"{path}: the limiter's curve needs two series of one length")
    if np.any(np.diff(params["limit_in_mv"]) <= 0) or np.any(np.diff(params["dac_mv"]) <= 0):
        raise MeasurementError(f"{path}: limit_in_mv and dac_mv must rise")
    return params


def nearest_code(dac_mv, level_mv):
    return int(np.argmin(np.abs(np.asarray(dac_mv) - level_mv)))


def zero_crossing(x, y):
    """x at which y rises through zero, by linear interpolation; y must cross exactly once."""
    return crossing(x, y, 0.0)


def crossing(x, y, level):
    """x at which y rises through level, by linear interpolation; y must cross it exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if len(x) != len(y) or len(x) < 2 or not np.all(np.isfinite(y)) or np.any(np.diff(x) <= 0):
        raise MeasurementError("the sweep needs two rising series of one length")
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if len(changes) != 1 or y[changes[0]] >= y[changes[0] + 1]:
        raise MeasurementError(f"the output rises through {level:g} {len(changes)} times, not once")
    k = changes[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def zero_estimate(level, output, points=8):
    """Level at which the output would cross zero, from a line through the points nearest zero.

    The postamplifier compresses far from zero, so the estimate of a distant zero
    is rough, and the caller sweeps again from where it points.
    """
    level = np.asarray(level, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(level) != len(output) or len(level) < points or not np.all(np.isfinite(output)):
        raise MeasurementError("the sweep needs two series of one length, as numbers")
    nearest = np.sort(np.argsort(np.abs(output))[:points])
    slope, intercept = np.polyfit(level[nearest], output[nearest], 1)
    if not slope > 1e-3:
        raise MeasurementError("the postamplifier output does not rise with the level")
    return float(-intercept / slope)


def flip_current(currents, bits):
    """Photocurrent at which a slicer's decision flips on a rising ramp (more light, a one)."""
    return slicerruns.flip_level(currents, bits)


def read_draws(text):
    """The mismatch-dependent device quantities that a run printed, by name."""
    draws = {}
    for match in re.finditer(r"^(@\S+\[\w+\])\s*=\s*(\S+)", text, re.M):
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)}: {error}") from error
        if match.group(1) in draws:
            raise MeasurementError(f"{match.group(1)} printed twice")
        draws[match.group(1)] = value
    return draws


def same_draws(runs, wanted):
    """Every run printed every wanted quantity, and each the same value in every run."""
    if not runs:
        raise MeasurementError("no runs to compare")
    for name, draws in runs.items():
        missing = [quantity for quantity in wanted if quantity not in draws]
        if missing:
            raise MeasurementError(f"{name} printed no {missing[0]}")
    first = next(iter(runs))
    for name, draws in runs.items():
        for quantity in wanted:
            if draws[quantity] != runs[first][quantity]:
                raise MeasurementError(f"{name} and {first} drew different mismatch: {quantity} is "
                                       f"{draws[quantity]:.6g} and {runs[first][quantity]:.6g}")


def start_levels(values):
    """Node voltages of the reference operating point that serve as a start at any code.

    With the reference code's own levels on the DAC's bit nodes and the postamplifier's
    outputs, the operating point at another code went through gmin stepping. So the bit
    nodes of the DAC and the trims are left out, and each pair of postamplifier nodes
    starts balanced at the pair's mean.
    """
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("no operating point to start from")
    chosen = {}
    for name, value in values.items():
        if re.fullmatch(r"dac\d|td\d_\d|xpa\.xdac\.(dn|cas|src)\d|xd\d\.(trim[np]\d|t5b)", name):
            continue
        partner = name[:-1] + {"p": "n", "n": "p"}.get(name[-1:], "")
        if (name.startswith("xpa.") or name in ("sp", "sn")) and partner != name and partner in values:
            value = (value + values[partner]) / 2
        chosen[name] = value
    return chosen


def read_nodeset(text):
    """Node voltages of `.nodeset v(NODE) = VALUE` lines."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\.nodeset v\(([^)]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise MeasurementError(f"garbled nodeset line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)}: {error}") from error
    return values


def model_offsets(params, flips_mv, pa_zero_mv):
    """Slicer offsets at the slicer input (mV) that put the model's flips where the transistors' are.

    Levels are in the model's frame, zt_ohm times the photocurrent. Where the
    postamplifier output crosses zero the model has its DAC threshold, and a flip
    above it is a positive offset, carried through gain_pre and the limiter's curve.
    """
    inputs = params["gain_pre"] * (np.asarray(flips_mv, dtype=float) - pa_zero_mv)
    low, high = params["limit_in_mv"][0], params["limit_in_mv"][-1]
    if np.any(inputs < low) or np.any(inputs > high):
        raise MeasurementError("a flip lies beyond the limiter's curve")
    return np.interp(inputs, params["limit_in_mv"], params["limit_out_mv"])


def corrected_dac(params, codes, zeros_mv):
    """The nominal DAC table moved onto this sample's postamplifier zeros at one or two codes.

    One code shifts the table. Two codes also tilt it, which takes the sample's
    error in DAC step and gain out of the codes between them.
    """
    table = np.asarray(params["dac_mv"], dtype=float)
    if len(codes) != len(zeros_mv) or not 1 <= len(codes) <= 2:
        raise MeasurementError("one or two codes, each with its zero")
    shift = zeros_mv[0] - table[codes[0]]
    if len(codes) == 1 or codes[0] == codes[1]:
        return table + shift
    tilt = (zeros_mv[1] - table[codes[1]] - shift) / (codes[1] - codes[0])
    corrected = table + shift + tilt * (np.arange(len(table)) - codes[0])
    if np.any(np.diff(corrected) <= 0):
        raise MeasurementError("the corrected DAC table does not rise")
    return corrected


def figures(text, names):
    """name = number lines of a program's output; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasurementError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)}: {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing " + ", ".join(missing))
    return found


def residuals(flips_mv, intended_mv):
    """|flip - intended| of each slicer, and the largest."""
    each = np.abs(np.asarray(flips_mv, dtype=float) - intended_mv)
    if len(each) == 0 or not np.all(np.isfinite(each)):
        raise MeasurementError("no flip levels to judge")
    return each, float(each.max())
