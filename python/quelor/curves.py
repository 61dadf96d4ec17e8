"""Datasheet curves from the model: sensitivity, jitter tolerance and the sampling-phase bathtub."""

import math
import pathlib

import numpy as np

from quelor import modelrun
from quelor.lanemeas import MeasurementError
from quelor.spicerun import BenchError

CODES = 64
PERIOD_PS = 1000.0
UI_PS = 500.0


def checked(figures, want, what):
    """figures, once every name in want is there and finite."""
    missing = [name for name in want if name not in figures]
    if missing:
        raise MeasurementError(f"{what} printed no {', '.join(missing)}")
    bad = [name for name in want if not math.isfinite(figures[name])]
    if bad:
        raise MeasurementError(f"{what} printed {', '.join(bad)} that is not a finite number")
    return figures


def parse_figures(text, want, what="quelor_model"):
    """The `name = number` lines of a model run, every name in want present and finite."""
    try:
        return checked(modelrun.figures_of(text, what), want, what)
    except BenchError as error:
        raise MeasurementError(str(error)) from error


def run_model(mode, arguments, want, program=modelrun.MODEL):
    """Figures of one model run, which must exit 0 and print every name in want, finite."""
    try:
        return checked(modelrun.run(mode, arguments, (), program), want, f"quelor_model {mode}")
    except BenchError as error:
        raise MeasurementError(str(error)) from error


def parameter_list(text, key, count=None):
    """The numbers of one key of a model parameter file."""
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != key:
            continue
        if found is not None:
            raise MeasurementError(f"parameter file: {key} given twice (line {number})")
        try:
            found = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"parameter file line {number}: {key}: {error}") from error
    if found is None:
        raise MeasurementError(f"parameter file: no {key}")
    if count is not None and len(found) != count:
        raise MeasurementError(f"parameter file: {key} needs {count} values, has {len(found)}")
    if not all(math.isfinite(value) for value in found):
        raise MeasurementError(f"parameter file: {key} has values that are not numbers")
    return found


def log_crossing(x, y, level):
    """First x at which y falls through level, interpolated linearly in log10(y).

    y must be positive at both points of the bracketing pair, so a zero estimate next to the
    crossing stops the measurement instead of pulling the answer towards it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasurementError("a crossing needs two series of one length, at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("values that are not numbers")
    for index in range(len(x) - 1):
        if y[index] >= level > y[index + 1]:
            if y[index] <= 0 or y[index + 1] <= 0:
                raise MeasurementError(f"an estimate of zero next to the crossing at x = {x[index]:g}")
            high, low = math.log10(y[index]), math.log10(y[index + 1])
            fraction = (high - math.log10(level)) / (high - low)
            return float(x[index] + fraction * (x[index + 1] - x[index]))
    raise MeasurementError(f"the values from {y[0]:.3g} to {y[-1]:.3g} never fall through {level:g}")


def bathtub_edges(phase, ber, level):
    """Phases at which the estimate rises through level on either side of its lowest point."""
    phase = np.asarray(phase, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if len(phase) != len(ber) or len(phase) < 3:
        raise MeasurementError("a bathtub needs two series of one length, at least three points")
    if np.any(np.diff(phase) <= 0):
        raise MeasurementError("the phases must rise")
    lowest = int(np.argmin(ber))
    if ber[lowest] >= level:
        raise MeasurementError(f"the lowest estimate, {ber[lowest]:.3g}, is not below {level:g}")
    return inner_crossing(phase[:lowest + 1], ber[:lowest + 1], level), \
        inner_crossing(phase[lowest:][::-1], ber[lowest:][::-1], level)


def inner_crossing(phase, ber, level):
    # the last point at or above level before the lowest one bounds the opening around it
    above = np.flatnonzero(ber >= level)
    if len(above) == 0:
        raise MeasurementError(f"the estimate stays below {level:g} out to {phase[0]:+.3f} UI")
    return log_crossing(phase[above[-1]:], ber[above[-1]:], level)


def geometric_grid(low, high, per_octave):
    """Amplitudes from low to high, per_octave of them to each doubling."""
    octaves = math.log2(high / low)
    steps = round(octaves * per_octave)
    if steps < 1 or not math.isclose(steps, octaves * per_octave):
        raise MeasurementError(f"{low:g} to {high:g} is not a whole number of grid steps")
    return [low * 2.0 ** (step / per_octave) for step in range(steps + 1)]


def bisect_largest(passes, grid):
    """Largest grid value that passes, by bisection between a passing and a failing point.

    The end points are tried first. A failure at the smallest value is an error, and a pass at
    the largest returns it as capped. Every other case takes at most ceil(log2(len(grid) - 1))
    further trials, since passing is taken to hold below a pass and failing above a failure.
    """
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise MeasurementError("the grid must rise and hold at least two values")
    trials = []

    def attempt(index):
        result = bool(passes(grid[index]))
        trials.append((grid[index], result))
        return result

    if not attempt(0):
        raise MeasurementError(f"fails already at the smallest value, {grid[0]:g}")
    if attempt(len(grid) - 1):
        return {"largest_pass": grid[-1], "smallest_fail": None, "capped": True, "trials": trials}
    low, high = 0, len(grid) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if attempt(middle):
            low = middle
        else:
            high = middle
    return {"largest_pass": grid[low], "smallest_fail": grid[high], "capped": False, "trials": trials}


def unwrapped_table(table_ps, period_ps=PERIOD_PS):
    """Instant table unwrapped along the codes, each step the nearest copy, as the model reads it."""
    unwrapped = [float(table_ps[0])]
    for previous, current in zip(table_ps, table_ps[1:]):
        step = (current - previous + period_ps / 2) % period_ps - period_ps / 2
        unwrapped.append(unwrapped[-1] + step)
    closing = (table_ps[0] - table_ps[-1] + period_ps / 2) % period_ps - period_ps / 2
    turns = (unwrapped[-1] + closing - unwrapped[0]) / period_ps
    if not math.isclose(turns, 1.0, abs_tol=1e-6):
        raise MeasurementError(f"the instant table winds {turns:.0f} times round the period, not once")
    return unwrapped


def code_instant_ps(unwrapped, code, period_ps=PERIOD_PS):
    """Instant of a code on an unwrapped table, one period further for every CODES codes past its ends."""
    turns, index = divmod(code, len(unwrapped))
    return unwrapped[index] + turns * period_ps


def code_phase_ui(tables_ps, code, centre, period_ps=PERIOD_PS, ui_ps=UI_PS):
    """Shift of the data samples at code from those at centre, in UI, averaged over the tables."""
    shifts = []
    for table in tables_ps:
        unwrapped = unwrapped_table(table, period_ps)
        shifts.append(code_instant_ps(unwrapped, code, period_ps)
                      - code_instant_ps(unwrapped, centre, period_ps))
    return float(np.mean(shifts)) / ui_ps


def pulse_centre_ps(pulse_mv, grid_ps):
    """Middle of the pulse's span above half its height, the model's centre of a bit."""
    pulse = np.asarray(pulse_mv, dtype=float)
    if len(pulse) < 2 or not np.all(np.isfinite(pulse)) or pulse.max() <= 0:
        raise MeasurementError("the pulse needs at least two finite values and a positive peak")
    above = np.flatnonzero(pulse >= 0.5 * pulse.max())
    return grid_ps * 0.5 * (above[0] + above[-1])


def same_bit_offsets(tables_ps, centre, centre_ps, offsets, period_ps=PERIOD_PS, ui_ps=UI_PS):
    """The offsets from centre whose samples the model still assigns to the bit of the centre code.

    The model compares a sample with the bit whose pulse centre lies nearest, so a code more than
    half a UI from that centre is judged against the neighbouring bit. Every table must agree.
    """
    unwrapped = [unwrapped_table(table, period_ps) for table in tables_ps]

    def bit(table, code):
        position = code_instant_ps(table, code, period_ps) - centre_ps
        return math.floor(position / ui_ps + 0.5)

    kept = [offset for offset in offsets
            if all(bit(table, centre + offset) == bit(table, centre) for table in unwrapped)]
    if not kept or kept != list(range(kept[0], kept[-1] + 1)) or 0 not in kept:
        raise MeasurementError(f"the codes of one bit are not a run around the centre: {kept}")
    return kept


def same_assumptions(points, names=("noise_input_ua", "noise_slicer_mv", "jitter_rms_ps")):
    """The noise and jitter that every run printed, which must agree."""
    if not points:
        raise MeasurementError("no runs")
    first = {name: points[0][name] for name in names}
    for point in points[1:]:
        for name in names:
            if point[name] != first[name]:
                raise MeasurementError(f"{name} differs between runs: {first[name]} and {point[name]}")
    return first
