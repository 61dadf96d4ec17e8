"""Interpolator figures from the pi bench: phase steps over every code, and the spacing of the
quarter-rate lane's eight decision instants."""

import math
import re

import numpy as np

from quelor import lanemeas, picode

PERIOD_PS = 1000.0
CODES = picode.CODES
PATHS = ("data", "edge")
COLUMNS = ["path", "code", "sel", "si", "sq", "rise", "fall", "ckbrise", "ref"]
# slicers in the order of their decision instants, half a UI apart
SLICER_ORDER = ("D0", "E0", "D1", "E1", "D2", "E2", "D3", "E3")


class PhaseFileError(Exception):
    pass


def wrap(value_ps, period_ps=PERIOD_PS):
    """Into (-period/2, period/2]."""
    folded = math.fmod(value_ps, period_ps)
    if folded > period_ps / 2:
        folded -= period_ps
    elif folded <= -period_ps / 2:
        folded += period_ps
    return folded


def read_phase_file(path):
    """{interpolator: {code: crossings in ps}}, after checking that the file is whole.

    The 2 Gb/s bench writes a line for each code of each interpolator: the rising and falling
    crossings of ck, the rising crossing of ckb and the I input's rising crossing, all in
    the last settled period, with the pins it set for the code.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PhaseFileError(f"{path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise PhaseFileError(f"{path}: the header must read '{' '.join(COLUMNS)}'")
    table = {name: {} for name in PATHS}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS) or words[0] not in PATHS:
            raise PhaseFileError(f"{path}:{number}: garbled line '{' '.join(words)}'")
        try:
            code, sel, si, sq = (int(float(word)) for word in words[1:5])
            times = [float(word) * 1e12 for word in words[5:]]
        except ValueError as error:
            raise PhaseFileError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(time) for time in times):
            raise PhaseFileError(f"{path}:{number}: a crossing is not a number")
        if not 0 <= code < CODES or code in table[words[0]]:
            raise PhaseFileError(f"{path}:{number}: code {code} is out of range or repeated")
        levels = picode.pins(code)
        if (sel, si, sq) != (picode.select_word(code), levels["si"], levels["sq"]):
            raise PhaseFileError(f"{path}:{number}: the bench set other pins than picode for code {code}")
        table[words[0]][code] = dict(zip(["rise", "fall", "ckbrise", "ref"], times))
    for name in PATHS:
        if len(table[name]) != CODES:
            raise PhaseFileError(f"{path}: {len(table[name])} codes of the {name} interpolator, not {CODES}")
    return table


def phases(rows, period_ps=PERIOD_PS):
    """Clock phase after the interpolator's first input for each code, in ps within one period."""
    return [(rows[code]["rise"] - rows[code]["ref"]) % period_ps for code in range(len(rows))]


def steps(phase_ps, period_ps=PERIOD_PS):
    """Step from each code to the next, the last code to code 0 included."""
    codes = len(phase_ps)
    return [wrap(phase_ps[(code + 1) % codes] - phase_ps[code], period_ps) for code in range(codes)]


def inl_deg(phase_ps, period_ps=PERIOD_PS):
    """Largest distance from the end-point line, in degrees of the period.

    The phase is unwrapped along the steps, so the line runs through code 0 and its repeat
    one step after the last code.
    """
    codes = len(phase_ps)
    step_ps = steps(phase_ps, period_ps)
    unwrapped = [phase_ps[0]]
    for step in step_ps:
        unwrapped.append(unwrapped[-1] + step)
    slope = (unwrapped[codes] - unwrapped[0]) / codes
    worst = max(abs(unwrapped[code] - unwrapped[0] - slope * code) for code in range(codes))
    return worst * 360.0 / period_ps


def duty_pct(rows, period_ps=PERIOD_PS):
    return [(row["fall"] - row["rise"]) % period_ps / period_ps * 100 for row in rows.values()]


def skew_ps(rows, period_ps=PERIOD_PS):
    """Rising edge of the complement against the falling edge of the clock."""
    return [wrap(row["ckbrise"] - row["fall"], period_ps) for row in rows.values()]


def step_figures(table, period_ps=PERIOD_PS):
    """The worse interpolator's INL, reversals and extreme steps."""
    inl, reversals, smallest, largest = [], [], [], []
    for rows in table.values():
        phase_ps = phases(rows, period_ps)
        step_ps = steps(phase_ps, period_ps)
        inl.append(inl_deg(phase_ps, period_ps))
        reversals.append(sum(step <= 0 for step in step_ps))
        smallest.append(min(step_ps))
        largest.append(max(step_ps))
    return {
        "inl_deg": max(inl),
        "reversals": max(reversals),
        "min_step_ps": min(smallest),
        "max_step_ps": max(largest),
    }


def figures(table):
    """The 2 Gb/s bench's figures: the worse interpolator's, and a few more for the datasheet."""
    values = step_figures(table)
    duty = [value for name in PATHS for value in duty_pct(table[name])]
    skew = [value for name in PATHS for value in skew_ps(table[name])]
    values.update({
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "skew_max_ps": max(abs(value) for value in skew),
        "delay_code0_ps": phases(table["data"])[0],
    })
    return values


def log_figures(text, names):
    """Values that a deck echoed into its log as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise PhaseFileError(f"the log holds {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise PhaseFileError(f"{name}: {error}") from error
        if not math.isfinite(values[name]):
            raise PhaseFileError(f"{name} is not a number")
    return values


def last_rise_per_window(t, v, level, edges, counts, settle):
    """The last rising crossing of v in each window (edges[k], edges[k+1]].

    The sweep changes code at each edge and holds code k for counts[k] periods, so window k must
    hold exactly counts[k] crossings, the last at least settle after its start. Anything else
    means the schedule missed the clock.
    """
    if len(counts) != len(edges) - 1:
        raise PhaseFileError(f"{len(counts)} periods given for {len(edges) - 1} windows")
    rises = lanemeas.crossings(t, v, level, rising=True)
    found = []
    for start, stop, count in zip(edges[:-1], edges[1:], counts):
        inside = rises[(rises > start) & (rises <= stop)]
        if len(inside) != count:
            raise PhaseFileError(f"{len(inside)} rising crossings between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, "
                                 f"not {count}")
        if inside[-1] - start < settle:
            raise PhaseFileError(f"a crossing at {inside[-1] * 1e9:.4f} ns comes {(inside[-1] - start) * 1e12:.0f} ps "
                                 "after its code change")
        found.append(inside[-1])
    return np.array(found)


def spacing_error_ps(instants_ps, period_ps):
    """Largest error of the eight decision instants from a grid of period/8 steps.

    instants_ps are in SLICER_ORDER. The grid's offset is the mean of the eight errors, so a
    delay common to all of them does not count.
    """
    if len(instants_ps) != len(SLICER_ORDER):
        raise PhaseFileError(f"{len(instants_ps)} decision instants, not {len(SLICER_ORDER)}")
    if not all(math.isfinite(value) for value in instants_ps):
        raise PhaseFileError("a decision instant is not a number")
    place = period_ps / len(SLICER_ORDER)
    errors = [wrap(time - instants_ps[0] - index * place, period_ps) for index, time in enumerate(instants_ps)]
    offset = sum(errors) / len(errors)
    return max(abs(error - offset) for error in errors)
