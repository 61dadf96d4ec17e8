"""Front-end block runs for the model: pulse response, last-stage curve and pole, DAC table, noise."""

import math
import re
import resource

import numpy as np

from quelor import clockruns, lanemeas, slicerruns, stimulus
from quelor.lanemeas import MeasurementError
from quelor.spicerun import FRONTEND_LOADS

UI = stimulus.UI
GRID = 5e-12
# The pulse is kept on a grid that divides the UI, 2.5 ps at 3.2 Gb/s. Its step run keeps the
# 5 ps step of 2 Gb/s, which the pulse is interpolated from.
GRIDS = {"2": GRID, "3.2": 2.5e-12}
AVERAGE = 10e-6
CODES = 256
DAC_PINS = [f"d{bit}" for bit in range(8)]

# a 1 uA step moves stage 2's output by about 8 mV, well inside its linear range
STEP_CURRENT = 1e-6
STEP_START = 2e-9
PULSE_SPAN = 6e-9

# The DAC table is kept in photocurrent terms: each entry is zt times the photocurrent at which
# that code flips the output. The model has no TIA offset, and with this table it flips at the
# same photocurrent as the circuit.
TRANSFER_SWEEP = (-40e-6, 130e-6, 2.5e-6)
END_SWEEP = (-0.08, 0.16, 0.004)
# each measured code is solved at four inputs around the line through the end codes' thresholds
WINDOW = (-0.012, -0.004, 0.004, 0.012)
# Every code step costs Newton iterations, and at the cold corners a third of them fall back to
# gmin stepping, so only codes 0 to 3 and every fourth code are measured and the rest filled in.
# On full 256-code tables of the four corners the fill stayed within 0.04 mV.
STRIDE = 4
MEASURED = sorted(set(range(STRIDE)) | set(range(0, CODES, STRIDE)) | {CODES - 1})
# Code steps. On the package a bit that flipped in one step sent Newton into a cycle at ss_cold,
# and the solve from scratch that followed fell back to the transient operating point. So the
# changed bit moves over LEAD points ahead of each window while a 10 mS hold ties each DAC
# inverter output to its bit's complement, as the postamp bench does. The hold is off at every
# point that is read.
LEAD = 6


def sweep_order():
    """MEASURED in the order the sweep takes them: codes 0 to 3, then every fourth code in Gray order.

    Each step then switches one DAC bit, except two between codes 2 and 4, two from 252 to 255 and
    three from 255 on. A binary count switches up to seven bits at once, and at ss_cold such a step
    needed source stepping, which made the sweep take three times as long.
    """
    order = [0, 1, 3, 2]
    for count in range(1, CODES // STRIDE):
        order.append(STRIDE * (count ^ (count >> 1)))
        if order[-1] == CODES - STRIDE:
            order.append(CODES - 1)
    return order

# Starting guesses for the bias lines and the TIA's levels, the PMOS gate lines given below vdd.
# On the package the linear run's first solve at ss_cold failed every stepping method and the
# transient fallback without them. The solution does not depend on them.
GUESSES = """.nodeset v(iref)=0.44 v(ib_tia)=0.44 v(ib_pa1)=0.39 v(ib_pa2)=0.39 v(ib_pa3)=0.39 v(ib_dac)=0.39
+ v(xbias.pg)={vdd - 0.6} v(xpa.x1.pg)={vdd - 0.63} v(xpa.x2.pg)={vdd - 0.63} v(xpa.x3.pg)={vdd - 0.63}
+ v(xpa.xdac.casg)=0.69 v(xpa.xdac.pg)={vdd - 0.67}
+ v(xtia.pbias)={vdd - 0.6} v(xtia.vcas)=0.94 v(xtia.vcg)={vdd - 0.4} v(xtia.vsink)=0.67
+ v(pad)=0.6 v(tia_out)=0.75 v(tia_ref)=0.75
"""

GAIN_SWEEP = (AVERAGE - 1e-6, AVERAGE + 1e-6, 0.5e-6)
CURVE_SWEEP = (AVERAGE - 50e-6, AVERAGE + 50e-6, 0.2e-6)
CURVE_SPACING_MV = 2.0
NOISE_BAND = (100e3, 2e9)
# At 3.2 Gb/s the slicer input's output noise over the whole band is referred to the input by
# the front end's gain at 1 MHz, because most of the input-referred power to 3.2 GHz lies above
# the front end's corner, where no decision sees it.
WHOLE_BAND = (100e3, 50e9)
LOW_FREQUENCY = 1e6


# measurements

def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasurementError("a slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def rising_crossing(x, y):
    """The one x at which y rises through zero, by linear interpolation.

    y must start at or below zero, end above it and change sign exactly once.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    positive = y > 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if len(changes) != 1 or positive[0] or not positive[-1]:
        raise MeasurementError(f"{len(changes)} sign changes where one rising crossing is expected")
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def serpentine(count, offsets):
    """Offsets for each step of one sweep through count codes, reversed on odd codes.

    Every step then moves either the input by one offset step or the code by one,
    never both and never back across the window.
    """
    order = []
    for code in range(count):
        order.extend(offsets if code % 2 == 0 else offsets[::-1])
    return np.asarray(order, dtype=float)


def window_crossings(centres, offsets, output):
    """Crossing input of every code from a serpentine sweep of its window."""
    centres = np.asarray(centres, dtype=float)
    output = np.asarray(output, dtype=float)
    width = len(offsets)
    if len(output) != len(centres) * width:
        raise MeasurementError(f"{len(output)} sweep points are not {len(centres)} codes of {width}")
    output = output.reshape(len(centres), width)
    crossings = []
    for code, centre in enumerate(centres):
        values = output[code] if code % 2 == 0 else output[code][::-1]
        try:
            crossings.append(rising_crossing(centre + np.asarray(offsets), values))
        except MeasurementError as error:
            raise MeasurementError(f"DAC code {code} has no crossing in its window: {error}") from error
    return np.asarray(crossings)


def fill_table(codes, thresholds, count=CODES):
    """Every code's threshold from those measured at codes, which must hold 0 to the largest gap.

    Between two measured codes a and b, code a + j takes the share of the step from a to b that
    code j takes of the step from 0 to b - a, so the low bits keep their own weights.
    """
    codes = [int(code) for code in codes]
    at = dict(zip(codes, np.asarray(thresholds, dtype=float)))
    gaps = np.diff(codes)
    if len(at) != len(codes) or codes[0] != 0 or codes[-1] != count - 1 or np.any(gaps <= 0):
        raise MeasurementError("measured codes must rise from 0 to the last code")
    if any(code not in at for code in range(int(gaps.max()) + 1)):
        raise MeasurementError(f"codes 0 to {int(gaps.max())} must all be measured")
    table = np.empty(count)
    for low, high in zip(codes[:-1], codes[1:]):
        shape = at[high - low] - at[0]
        if shape == 0:
            raise MeasurementError(f"codes 0 and {high - low} set the same threshold")
        for offset in range(high - low):
            table[low + offset] = at[low] + (at[high] - at[low]) * (at[offset] - at[0]) / shape
    table[-1] = at[count - 1]
    return table


def photocurrent_at(transfer_current, transfer_voltage, voltage):
    """Photocurrents at which the TIA output reaches each voltage, from its DC transfer."""
    transfer_voltage = np.asarray(transfer_voltage, dtype=float)
    if np.any(np.diff(transfer_voltage) <= 0):
        raise MeasurementError("the TIA's DC transfer is not monotonic")
    voltage = np.asarray(voltage, dtype=float)
    if np.min(voltage) < transfer_voltage[0] or np.max(voltage) > transfer_voltage[-1]:
        raise MeasurementError("a DAC threshold lies outside the TIA's swept range")
    return np.interp(voltage, transfer_voltage, transfer_current)


def check_dac_table(table):
    """Raise unless every code sets a higher threshold than the one below it."""
    steps = np.diff(np.asarray(table, dtype=float))
    if len(steps) == 0 or np.any(steps <= 0):
        codes = np.nonzero(steps <= 0)[0]
        raise MeasurementError(f"DAC table not monotonic at codes {list(codes[:8])}")


def balance_code(table, level):
    """Code whose threshold lies nearest level."""
    return int(np.argmin(np.abs(np.asarray(table, dtype=float) - level)))


def pulse_from_step(t, v, start, size, grid=GRID, ui=UI, span=PULSE_SPAN):
    """Pulse response, one UI long from `start`, from the response v to a step of `size` at `start`.

    The baseline is v's mean over the nanosecond before the light begins to move.
    Returns the pulse on grid from start on, per unit of size, and the largest
    pulse value before start (the part cut off, because the fibre's kernel is centred).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    early = start - 2 * ui - 1e-9
    if t[0] > early or t[-1] < start + span:
        raise MeasurementError(f"the step run covers {t[0]:g} to {t[-1]:g} s, not {early:g} to {start + span:g} s")
    window = (t >= early) & (t <= start - 2 * ui)
    baseline = lanemeas.mean_over(t, v, early, start - 2 * ui) if np.count_nonzero(window) else v[0]
    offsets = np.arange(-int(round(2 * ui / grid)), int(round(span / grid))) * grid
    step = (np.interp(start + offsets, t, v) - baseline) / size
    shift = int(round(ui / grid))
    pulse = step[shift:] - step[:-shift]
    before = offsets[shift:] < -grid / 2
    return pulse[~before], float(np.max(np.abs(pulse[before])))


def pole_time(frequency, magnitude):
    """Time constant of the single pole whose -3 dB point matches the response's."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("the pole needs a rising frequency axis and a positive magnitude")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB")
    index = below[0]
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    log_corner = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return 1.0 / (2 * math.pi * math.exp(log_corner))


def limiter_curve(vin, vout, spacing=CURVE_SPACING_MV):
    """The last stage's static curve, thinned to inputs at least `spacing` apart.

    The input must rise along the sweep and the output must not fall.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 3 or len(vin) != len(vout):
        raise MeasurementError("the static curve needs three or more points")
    if np.any(np.diff(vin) < 0) or np.any(np.diff(vout) < 0):
        raise MeasurementError("the static curve is not monotonic")
    keep = [0]
    for index in range(1, len(vin)):
        if vin[index] - vin[keep[-1]] >= spacing:
            keep.append(index)
    if len(keep) < 3:
        raise MeasurementError("the static curve spans too little input")
    return vin[keep], vout[keep]


def printed(log, name):
    """A value that ngspice's `print` left in the log as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} values of {name} in the log")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name} = {found[0]} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {found[0]}")
    return value


# decks

def sweep_text(sweep):
    low, high, step = sweep
    return f"{low:.4e} {high:.4e} {step:.4e}"


def pwl_rows(levels):
    """Index and value pairs of one swept pwl, with a point only where the value moves."""
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            if points[-1][0] < index - 1:
                points.append((index - 1, levels[index - 1]))
            points.append((index, levels[index]))
    if points[-1][0] < len(levels) - 1:
        points.append((len(levels) - 1, levels[-1]))
    return points


def level_sources(vdd, levels):
    """The DAC pins from the swept source vindex, each bit at levels[i][bit] times vdd at index i.

    The bit sources only set static logic levels, or the steps between them, on the DAC's switch gates.
    """
    levels = np.asarray(levels, dtype=float)
    lines = ["vindex index 0 0"]
    for bit in range(8):
        pairs = "\n".join(f"+ , {index}, {level * vdd:.4f}" for index, level in pwl_rows(list(levels[:, bit])))
        lines.append(f"bd{bit} d{bit} 0 v = pwl(v(index)\n{pairs}\n+ )")
    return "\n".join(lines) + "\n"


def code_bits(code):
    return [(int(code) >> bit) & 1 for bit in range(8)]


def code_sources(vdd, codes):
    """The DAC pins from the swept source vindex, code codes[i] at index i."""
    return level_sources(vdd, [code_bits(code) for code in codes])


def code_steps(codes, width, lead=LEAD):
    """Bit levels, hold and window flags of every point of a sweep through codes.

    Each code has `lead` points and then `width` window points. Over the lead points the bits
    that change move in steps of 1/lead, and the hold is on wherever a bit changes.
    """
    if len(codes) == 0 or any(not 0 <= int(code) < CODES for code in codes):
        raise MeasurementError(f"codes must be 0 to {CODES - 1}, not {list(codes)[:8]}")
    levels, hold, window = [], [], []
    previous = code_bits(codes[0])
    for code in codes:
        target = code_bits(code)
        moving = target != previous
        for step in range(1, lead + 1):
            levels.append([old + (new - old) * step / lead for old, new in zip(previous, target)])
            hold.append(1 if moving else 0)
            window.append(False)
        for _ in range(width):
            levels.append(target)
            hold.append(0)
            window.append(True)
        previous = target
    return np.asarray(levels, dtype=float), np.asarray(hold), np.asarray(window)


def hold_sources(hold):
    """A 10 mS hold of each DAC inverter output at its bit's complement while hold is on."""
    pairs = "\n".join(f"+ , {index}, {level}" for index, level in pwl_rows(list(hold)))
    lines = [f"bhold hold 0 v = pwl(v(index)\n{pairs}\n+ )"]
    for bit in range(8):
        node = f"xpa.xdac.dn{bit}"
        complement = f"v(vdda) - (v(vdda) - v(vssa))*v(d{bit})/{{vdd}}"
        lines.append(f"bgate{bit} {node} vssa i = v(hold)*10m*(v({node}) - ({complement}))")
    return "\n".join(lines) + "\n"


def frontend_block(runner, rate, dac_pins=None):
    load, postamp = FRONTEND_LOADS[rate.name]
    return runner.frontend_block(dac_pins, load, postamp)


def dac_deck(runner, title, offset_source, rate=stimulus.RATES["2"]):
    """Front end with a source in series with the TIA output, ahead of the postamplifier."""
    body = runner.head(title)
    # Stage 1's output moves only 2.4 mV a microampere, so the solution is held to reltol 1e-5.
    # The higher iteration limit lets most code steps converge by Newton instead of gmin stepping.
    body += ".options reltol=1e-5 itl2=500\n" + GUESSES
    body += runner.frontend(f"ipd pdbias pdn dc {AVERAGE}\n")
    return body + offset_source + frontend_block(runner, rate, DAC_PINS).replace(
        "xpa tia_ref tia_out ", "xpa tia_ref inn ")


def dac_ends_run(runner, rate):
    """The TIA's DC transfer and zt, and the end codes' thresholds at the postamplifier input."""
    transfer_table = runner.folder / "frontend_transfer.txt"
    low_table = runner.folder / "frontend_code0.txt"
    high_table = runner.folder / "frontend_code255.txt"
    body = dac_deck(runner, "front end, TIA transfer and end codes", "voffset tia_out inn dc 0\n", rate)
    body += code_sources(runner.vdd, [0, CODES - 1])
    analysis = "\n".join([
        f"dc ipd {sweep_text(TRANSFER_SWEEP)}",
        f"wrdata {transfer_table} v(tia_ref) v(tia_out)",
        f"dc voffset {sweep_text(END_SWEEP)}",
        f"wrdata {low_table} v(tia_ref) v(inn) v(xpa.o1p) v(xpa.o1n)",
        "alter vindex dc = 1",
        f"dc voffset {sweep_text(END_SWEEP)}",
        f"wrdata {high_table} v(tia_ref) v(inn) v(xpa.o1p) v(xpa.o1n)",
    ])
    body += runner.control(analysis, [], None)
    runner.run("frontend_dac_ends", body)

    transfer = lanemeas.read_table(transfer_table, ["i-sweep", "v(tia_ref)", "v(tia_out)"])
    current = transfer["i-sweep"]
    voltage = transfer["v(tia_ref)"] - transfer["v(tia_out)"]
    near = np.abs(current - AVERAGE) <= 2.5e-6 + 1e-9
    zt = slope(current[near], voltage[near])
    ends = []
    for path in (low_table, high_table):
        table = lanemeas.read_table(path, ["v-sweep", "v(tia_ref)", "v(inn)", "v(xpa.o1p)", "v(xpa.o1n)"])
        ends.append(rising_crossing(table["v(tia_ref)"] - table["v(inn)"], table["v(xpa.o1p)"] - table["v(xpa.o1n)"]))
    return current, voltage, zt, ends


def dac_window_run(runner, ends, tia_level, codes, rate):
    """Thresholds of codes, in the order given, at the postamplifier input, from one serpentine sweep.

    tia_level is the TIA output's own level at the average photocurrent; the series
    source adds the rest. Each code's lead points sit at its first window input.
    """
    table = runner.folder / "frontend_dac.txt"
    centres = ends[0] + (ends[1] - ends[0]) * np.asarray(codes) / (CODES - 1)
    offsets = serpentine(len(codes), list(WINDOW)).reshape(len(codes), len(WINDOW))
    inputs = np.concatenate([np.concatenate([np.full(LEAD, centre + row[0]), centre + row])
                             for centre, row in zip(centres, offsets)])
    levels, hold, window = code_steps(codes, len(WINDOW))
    pairs = [f"+ , {index}, {value - tia_level:.6e}" for index, value in enumerate(inputs)]
    source = "boffset tia_out inn v = pwl(v(index)\n" + "\n".join(pairs) + "\n+ )\n"
    body = dac_deck(runner, "front end, DAC table", source, rate)
    body += level_sources(runner.vdd, levels) + hold_sources(hold)
    analysis = "\n".join([
        f"dc vindex 0 {len(inputs) - 1} 1",
        "let o1 = v(xpa.o1p) - v(xpa.o1n)",
    ])
    body += runner.control(analysis, ["o1"], table)
    runner.run("frontend_dac", body)
    values = lanemeas.read_table(table, ["v-sweep", "o1"])
    if len(values["o1"]) != len(window):
        raise MeasurementError(f"{len(values['o1'])} sweep points where {len(window)} were run")
    return window_crossings(centres, list(WINDOW), values["o1"][window])


def dac_table(runner, rate=stimulus.RATES["2"]):
    """zt, and the DAC table in mV at the TIA output (zt times each code's crossing photocurrent)."""
    current, voltage, zt, ends = dac_ends_run(runner, rate)
    tia_level = float(np.interp(AVERAGE, current, voltage))
    order = sweep_order()
    measured = dict(zip(order, dac_window_run(runner, ends, tia_level, order, rate)))
    thresholds = fill_table(MEASURED, [measured[code] for code in MEASURED])
    return zt, zt * photocurrent_at(current, voltage, thresholds) * 1e3


def linear_run(runner, code, rate=stimulus.RATES["2"]):
    """DC gain to stage 2, the last stage's static curve and pole, and the input noise.

    At 3.2 Gb/s the input noise is the whole band's output noise over the gain at 1 MHz.
    """
    quarter = rate.name != "2"
    gain_table = runner.folder / "frontend_gain.txt"
    curve_table = runner.folder / "frontend_curve.txt"
    pole_table = runner.folder / "frontend_pole.txt"
    body = runner.head("front end, gain, limiter and noise") + GUESSES
    body += runner.frontend(f"ipd pdbias pdn dc {AVERAGE} ac 1\n")
    body += runner.codes(0, 16, code, [32, 32]) + frontend_block(runner, rate)
    low, high = WHOLE_BAND if quarter else NOISE_BAND
    # noise first, so that its integrated plot is noise2
    analysis = "\n".join([
        f"noise v(sp, sn) ipd dec 50 {low:g} {high:g}",
        "setplot noise2",
        "print onoise_total" if quarter else "print inoise_total",
        *([f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}", "let low_gain = mag(v(sp) - v(sn))", "print low_gain"]
          if quarter else []),
        f"dc ipd {sweep_text(GAIN_SWEEP)}",
        f"wrdata {gain_table} v(tia_ref) v(tia_out) v(xpa.o2p) v(xpa.o2n)",
        f"dc ipd {sweep_text(CURVE_SWEEP)}",
        f"wrdata {curve_table} v(xpa.o2p) v(xpa.o2n) v(sp) v(sn)",
        "ac dec 50 1e7 4e10",
        "let ratio = mag((v(sp) - v(sn))/(v(xpa.o2p) - v(xpa.o2n)))",
        "let hertz = real(frequency)",
        f"wrdata {pole_table} hertz ratio",
    ])
    body += runner.control(analysis, [], None)
    log = runner.run("frontend_linear", body)

    gain = lanemeas.read_table(gain_table, ["i-sweep", "v(tia_ref)", "v(tia_out)", "v(xpa.o2p)", "v(xpa.o2n)"])
    gain_pre = slope(gain["v(tia_ref)"] - gain["v(tia_out)"], gain["v(xpa.o2p)"] - gain["v(xpa.o2n)"])
    curve = lanemeas.read_table(curve_table, ["i-sweep", "v(xpa.o2p)", "v(xpa.o2n)", "v(sp)", "v(sn)"])
    limit_in, limit_out = limiter_curve(1e3 * (curve["v(xpa.o2p)"] - curve["v(xpa.o2n)"]),
                                        1e3 * (curve["v(sp)"] - curve["v(sn)"]))
    pole = lanemeas.read_table(pole_table, ["hertz", "ratio"])
    if quarter:
        noise = referred_noise(printed(log, "onoise_total"), printed(log, "low_gain"))
    else:
        noise = printed(log, "inoise_total")
    return {
        "gain_pre": gain_pre,
        "limit_in_mv": limit_in,
        "limit_out_mv": limit_out,
        "pole_ps": pole_time(pole["hertz"], pole["ratio"]) * 1e12,
        "noise_input_ua": noise * 1e6,
    }


def referred_noise(output_rms, gain):
    """Output noise (V rms) referred to the photocurrent by the gain (V/A), in A rms."""
    if not output_rms >= 0 or not gain > 0:
        raise MeasurementError(f"output noise {output_rms:g} V over a gain of {gain:g} Ohm")
    return output_rms / gain


def step_current(rate=stimulus.RATES["2"]):
    """A 1 uA light step on the average, its edge centred on STEP_START, through the rate's fibre."""
    stop = STEP_START + PULSE_SPAN + rate.ui
    t = np.arange(0.0, stop + GRID / 2, GRID)
    light = stimulus.nrz([1], t, STEP_START, 80e-12, ui=rate.ui, initial=0.0)
    light = stimulus.gaussian_lowpass(light, GRID, stimulus.fibre_sigma(rate.fibre_loss_db))
    return t, AVERAGE - STEP_CURRENT / 2 + STEP_CURRENT * light


def step_run(runner, code, rate=stimulus.RATES["2"]):
    """Stage 2's response to the light step, in volts."""
    t, current = step_current(rate)
    t, current = stimulus.simplify(t, current, STEP_CURRENT * 1e-3)
    table = runner.folder / "frontend_step.txt"
    body = runner.head("front end, step response") + GUESSES
    body += runner.frontend(stimulus.pwl_text(t, current, "ipd", "pdbias", "pdn"))
    body += runner.codes(0, 16, code, [32, 32]) + frontend_block(runner, rate)
    body += runner.control(f"tran {GRID:.1e} {t[-1]:.4e}", ["v(xpa.o2p)", "v(xpa.o2n)"], table)
    runner.run("frontend_step", body)
    waves = lanemeas.read_table(table, ["time", "v(xpa.o2p)", "v(xpa.o2n)"])
    return waves["time"], waves["v(xpa.o2p)"] - waves["v(xpa.o2n)"]


def measure(runner, rate=stimulus.RATES["2"]):
    """Parameter items of the front end at the runner's corner, and figures to print."""
    zt, dac_mv = dac_table(runner, rate)
    if zt <= 0:
        raise MeasurementError(f"zt = {zt:g} Ohm")
    check_dac_table(dac_mv)
    code = balance_code(dac_mv, zt * AVERAGE * 1e3)

    items = {"zt_ohm": zt}
    items.update(linear_run(runner, code, rate))
    t, stage2 = step_run(runner, code, rate)
    grid = GRIDS[rate.name]
    pulse, precursor = pulse_from_step(t, stage2, STEP_START, STEP_CURRENT * 1e6, grid, rate.ui)
    # mV at stage 2 per uA, referred back to the TIA output
    items["pulse_mv"] = pulse * 1e3 / items["gain_pre"]
    items["dac_mv"] = dac_mv

    ui_samples = int(round(rate.ui / grid))
    pulse_sum = max(np.sum(items["pulse_mv"][phase::ui_samples]) for phase in range(ui_samples))
    figures = {
        "zt_ohm": zt,
        "gain_pre": items["gain_pre"],
        "pole_ps": items["pole_ps"],
        "noise_input_ua": items["noise_input_ua"],
        "dac_low_mv": dac_mv[0],
        "dac_high_mv": dac_mv[-1],
        "dac_step_min_mv": float(np.min(np.diff(dac_mv))),
        "dac_balance_code": code,
        "pulse_peak_mv": float(np.max(items["pulse_mv"])),
        # the pulse summed over every UI gives back zt, less what the 6 ns window leaves out
        "pulse_dc_error_pct": 100 * (pulse_sum / (zt * 1e-3) - 1),
        "pulse_precursor_pct": 100 * precursor * 1e3 / items["gain_pre"] / float(np.max(items["pulse_mv"])),
    }
    return items, figures


# parameter file

UI_PS = UI * 1e12
GRID_PS = GRID * 1e12
# stated assumptions, not measured
NOISE_SLICER_MV = 0.5
JITTER_RMS_PS = 2.0
VDDC_RIPPLE_MVPP = 10.0
ORDER = ["corner", "ui_ps", "grid_ps", "zt_ohm", "pulse_mv", "gain_pre", "limit_in_mv", "limit_out_mv",
         "pole_ps", "dac_mv", "trim_step_mv", "slicer_offset_mv", "kickback_mv", "instant_rise_ps",
         "instant_fall_ps", "decision_rise_ps", "decision_fall_ps", "clock_ps_per_mv", "noise_input_ua",
         "noise_slicer_mv", "jitter_rms_ps"]
LENGTHS = {"dac_mv": CODES, "slicer_offset_mv": 4, "instant_rise_ps": 64, "instant_fall_ps": 64}

# quarter rate: eight slicers, their places in UI after the data clock's rising edge and their lags
SLICER_NAMES_32 = ["D0", "D1", "D2", "D3", "E0", "E1", "E2", "E3"]
SLICER_PLACE_UI_32 = [0, 1, 2, 3, 0.5, 1.5, 2.5, 3.5]
SLICER_LAG_32 = [0, 0, 0, 1, 0, 0, 1, 1]
PI_CODES_32 = 128
ORDER_32 = ["corner", "ui_ps", "grid_ps", "zt_ohm", "pulse_mv", "gain_pre", "limit_in_mv", "limit_out_mv",
            "pole_ps", "dac_mv", "trim_step_mv", "slicer_names", "slicer_place_ui", "slicer_lag",
            "slicer_offset_mv", "kickback_mv", "pi_codes", "instant_rise_ps", "instant_fall_ps", "decision_rise_ps",
            "decision_fall_ps", "slicer_skew_ps", "clock_ps_per_mv", "noise_input_ua", "noise_slicer_mv",
            "jitter_rms_ps", "vddc_ripple_mvpp"]
LENGTHS_32 = {"dac_mv": CODES, "slicer_names": 8, "slicer_place_ui": 8, "slicer_lag": 8, "slicer_offset_mv": 8,
              "instant_rise_ps": PI_CODES_32, "instant_fall_ps": PI_CODES_32, "slicer_skew_ps": 8}
# keys that may be left out, and the comment written above a key
OPTIONAL = {"clock_ps_per_mv"}
WORDS = {"corner", "slicer_names"}
FORMATS = {"2": (ORDER, LENGTHS), "3.2": (ORDER_32, LENGTHS_32)}


def parameter_text(items, source="schematic", rate="2", notes=None):
    """The model's parameter file, one item a line in a fixed order.

    notes maps a key to a comment line written above it.
    """
    order, lengths = FORMATS[rate]
    missing = [key for key in order if key not in items and key not in OPTIONAL]
    extra = [key for key in items if key not in order]
    if missing or extra:
        raise MeasurementError(f"parameter items missing {missing}, unknown {extra}")
    notes = notes or {}
    lines = [f"# generated by benches/model.py at corner {items['corner']} ({source}); do not edit"]
    for key in order:
        if key not in items:
            continue
        value = items[key]
        if key == "noise_slicer_mv":
            lines.append("# stated assumptions, not measured")
        if key in notes:
            lines.append(f"# {notes[key]}")
        if key in WORDS:
            words = [value] if isinstance(value, str) else list(value)
            if key in lengths and len(words) != lengths[key]:
                raise MeasurementError(f"{key} has {len(words)} words, not {lengths[key]}")
            if any(not str(word) or any(char.isspace() for char in str(word)) for word in words):
                raise MeasurementError(f"{key} holds an empty word or one with a space")
            lines.append(f"{key} " + " ".join(str(word) for word in words))
            continue
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{key} holds a value that is not a number")
        if key in lengths and len(values) != lengths[key]:
            raise MeasurementError(f"{key} has {len(values)} values, not {lengths[key]}")
        lines.append(f"{key} " + " ".join(f"{number:.6g}" for number in values))
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reported(lines, name):
    """The value of `name = value` among report lines, which must hold it once."""
    found = [line.split("=", 1)[1] for line in lines if re.fullmatch(rf"{name} = \S+", line)]
    if len(found) != 1:
        raise MeasurementError(f"the block runs reported {len(found)} values of {name}")
    return float(found[0])


# spacing and supply runs of the quarter-rate clock path, each optional until its module has it
def slicer_skews(runner, report):
    """Each slicer's skew in ps from the spacing runs, or None where they are not built."""
    try:
        from quelor import spacingruns
    except ImportError:
        return None
    if not hasattr(spacingruns, "skews"):
        return None
    skews = [float(value) for value in spacingruns.skews(runner, spacingruns.DEFAULT_CODES, report)]
    if len(skews) != len(SLICER_NAMES_32):
        raise MeasurementError(f"{len(skews)} slicer skews, not {len(SLICER_NAMES_32)}")
    return skews


def clock_supply_sensitivity(runner):
    """The clock path's delay in ps per mV of vddc, or None where the supply runs lack it."""
    from quelor import supplyruns
    if not hasattr(supplyruns, "clock_ps_per_mv"):
        return None
    return float(supplyruns.clock_ps_per_mv(runner))


def model_parameters(runner, report=print, rate=stimulus.RATES["2"]):
    """Every parameter item of the model at the runner's corner and rate, from the block runs.

    report gets the figures of the runs as `name = value` lines. The second value returned
    holds the comments for the parameter file.
    """
    lines = []

    def keep(line):
        lines.append(line)
        if report:
            report(line)

    quarter = rate.name != "2"
    started = cpu_seconds()
    items, figures = measure(runner, rate)
    figures["frontend_runs_cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        keep(f"{name} = {value:.6g}")
    rise_ps, fall_ps = clockruns.instants(runner, report=keep, setup=clockruns.SETUPS[rate.name])
    aperture = reported(lines, "decision_after_clock_rise_ps") * 1e-12
    step, offset, kick = slicerruns.model_figures(runner, aperture, rate)
    keep(f"trim_step_mv = {step:.4g}")
    keep(f"slicer_offset_mv = {offset:.4g}")
    keep(f"kickback_mv = {kick:.4g}")
    slicers = len(SLICER_NAMES_32) if quarter else 4
    items.update({
        "corner": runner.corner,
        "ui_ps": rate.ui * 1e12,
        "grid_ps": GRIDS[rate.name] * 1e12,
        "trim_step_mv": step,
        # every slicer is the same cell, so without mismatch they share one offset
        "slicer_offset_mv": [offset] * slicers,
        "kickback_mv": kick,
        "instant_rise_ps": rise_ps,
        "instant_fall_ps": fall_ps,
        "decision_rise_ps": aperture * 1e12,
        "decision_fall_ps": reported(lines, "decision_after_clock_fall_ps"),
        "noise_slicer_mv": NOISE_SLICER_MV,
        "jitter_rms_ps": JITTER_RMS_PS,
    })
    notes = {}
    if quarter:
        items.update({
            "slicer_names": SLICER_NAMES_32,
            "slicer_place_ui": SLICER_PLACE_UI_32,
            "slicer_lag": SLICER_LAG_32,
            "pi_codes": PI_CODES_32,
            "vddc_ripple_mvpp": VDDC_RIPPLE_MVPP,
        })
        skews = slicer_skews(runner, keep)
        if skews is None:
            skews = [0.0] * len(SLICER_NAMES_32)
            notes["slicer_skew_ps"] = "zeros: the spacing runs of the other three interpolators are not built yet"
        items["slicer_skew_ps"] = skews
        keep("slicer_skew_max_ps = " + f"{max(abs(value) for value in skews):.3g}")
    sensitivity = clock_supply_sensitivity(runner)
    if sensitivity is not None:
        items["clock_ps_per_mv"] = sensitivity
        keep(f"clock_ps_per_mv = {sensitivity:.4g}")
    keep(f"block_cpu_s = {cpu_seconds() - started:.1f}")
    return items, notes
