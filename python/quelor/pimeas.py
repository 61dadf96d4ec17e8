"""Interpolator figures from the phase file that the pi bench writes."""

import math

from quelor import picode

PERIOD_PS = 1000.0
CODES = picode.CODES
PATHS = ("data", "edge")
COLUMNS = ["path", "code", "sel", "si", "sq", "rise", "fall", "ckbrise", "ref"]


class PhaseFileError(Exception):
    pass


def wrap(value_ps):
    """Into (-period/2, period/2]."""
    folded = math.fmod(value_ps, PERIOD_PS)
    if folded > PERIOD_PS / 2:
        folded -= PERIOD_PS
    elif folded <= -PERIOD_PS / 2:
        folded += PERIOD_PS
    return folded


def read_phase_file(path):
    """{interpolator: {code: crossings in ps}}, after checking that the file is whole.

    The bench writes a line for each code of each interpolator: the rising and falling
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


def phases(rows):
    """Clock phase after the I input of each code, in ps within one period."""
    return [(rows[code]["rise"] - rows[code]["ref"]) % PERIOD_PS for code in range(CODES)]


def steps(phase_ps):
    """Step from each code to the next, 63 to 0 included."""
    return [wrap(phase_ps[(code + 1) % CODES] - phase_ps[code]) for code in range(CODES)]


def inl_deg(phase_ps):
    """Largest distance from the end-point line, in degrees of the period.

    The phase is unwrapped along the steps, so the line runs through code 0 and its repeat
    one step after code 63.
    """
    step_ps = steps(phase_ps)
    unwrapped = [phase_ps[0]]
    for step in step_ps:
        unwrapped.append(unwrapped[-1] + step)
    slope = (unwrapped[CODES] - unwrapped[0]) / CODES
    worst = max(abs(unwrapped[code] - unwrapped[0] - slope * code) for code in range(CODES))
    return worst * 360.0 / PERIOD_PS


def duty_pct(rows):
    return [(rows[code]["fall"] - rows[code]["rise"]) % PERIOD_PS / PERIOD_PS * 100 for code in range(CODES)]


def skew_ps(rows):
    """Rising edge of the complement against the falling edge of the clock."""
    return [wrap(rows[code]["ckbrise"] - rows[code]["fall"]) for code in range(CODES)]


def figures(table):
    """The worse interpolator's figures, and a few more for the datasheet."""
    inl, reversals, smallest, largest, duty, skew = [], [], [], [], [], []
    for name in PATHS:
        rows = table[name]
        phase_ps = phases(rows)
        step_ps = steps(phase_ps)
        inl.append(inl_deg(phase_ps))
        reversals.append(sum(step <= 0 for step in step_ps))
        smallest.append(min(step_ps))
        largest.append(max(step_ps))
        duty += duty_pct(rows)
        skew += skew_ps(rows)
    return {
        "inl_deg": max(inl),
        "reversals": max(reversals),
        "min_step_ps": min(smallest),
        "max_step_ps": max(largest),
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "skew_max_ps": max(abs(value) for value in skew),
        "delay_code0_ps": phases(table["data"])[0],
    }
