"""Slicer block runs: threshold against trim code, decision time and kickback."""

import numpy as np

from quelor import lanemeas, stimulus
from quelor.lanemeas import MeasurementError
from quelor.spicerun import FRONTEND_LOADS

TRIM_MID = 32
TRIM_CODES = 64
PERIOD = 1e-9
RAMP_START = 1e-9
AVERAGE = 10e-6
DAC_BALANCE = 64
# The time step is capped at 5 ps. At 25 ps the thresholds of the end codes move by 0.5 mV (tt)
# to 3 mV (ff), while 2 ps changes nothing.
ANALYSIS = "tran 1p {stop:.4e} 0 5p"

# One decision a clock period, so a ramp of 2 mV a period finds a threshold to +-1 mV, and
# the mean step from codes 0 and 63 to +-0.03 mV. Each window covers every step from 0.4 to
# 1.6 mV a code, past the 1.2 of the bench's row, because the quarter-rate slicer's step at ff
# lies above 1.2. The bench follows with a finer ramp.
RAMP_RATE = 2e-3
FINE_RATE = 0.4e-3
FINE_SPAN = 4.4e-3
FINE_TRIES = 3
STEP_RANGE = (0.4e-3, 1.6e-3)
MID_WINDOW = 4e-3

# kick at the neighbour's decision, from a steady input
KICK_INPUT = 5e-3
KICK_PERIODS = 6
# the first two decisions still carry the clock buffer's start
KICK_SETTLE = 2.5e-9

# The source resistor is one side of the postamplifier's last-stage load, which pa_drive widens.
SOURCE_WIDTHS = {"2": "3u", "3.2": "{3u*pa_drive}"}
HALF_RATE = stimulus.RATES["2"]


# measurements
def decisions(t, clock, q, level, delay=0.9 * PERIOD):
    """Rising clock crossings and the slicer's decision after each, read `delay` later."""
    edges = lanemeas.crossings(t, clock, level, rising=True)
    edges = edges[edges + delay <= t[-1]]
    if len(edges) == 0:
        raise MeasurementError("no clock edge with a decision after it")
    return edges, (lanemeas.sample(t, q, edges + delay) > level).astype(int)


def flip_level(inputs, bits):
    """Input at which a ramped slicer changes its decision.

    The level is taken halfway between the last input that gave the old decision
    and the first that gave the new one. Near the threshold the decision can
    chatter for a sample or two, and then the level is the middle of the whole
    unsettled stretch. The ramp must be monotonic, and the decision must change
    between the two ends only once in the sense of a comparator.
    """
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    if inputs.ndim != 1 or len(inputs) != len(bits) or len(inputs) < 2:
        raise MeasurementError("inputs and decisions must be two series of one length")
    if not np.all(np.isfinite(inputs)) or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("decisions must be 0 or 1 and inputs finite")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the input ramp is not monotonic")
    if bits[0] == bits[-1]:
        raise MeasurementError(f"the decision stays {bits[0]} over the whole ramp")
    rising = steps[0] > 0
    if (bits[-1] == 1) != rising:
        raise MeasurementError("the decision falls as the input rises")
    changes = np.nonzero(np.diff(bits))[0]
    first, last = changes[0], changes[-1] + 1
    if last - first > 4:
        raise MeasurementError(f"the decision chatters over {last - first} samples")
    return 0.5 * (inputs[first] + inputs[last])


def clock_to_output(t, clock, q, level, start):
    """Delays from each rising clock crossing after start to the next crossing of q, either way."""
    edges = lanemeas.crossings(t, clock, level, rising=True)
    edges = edges[edges > start]
    changes = np.sort(np.concatenate([lanemeas.crossings(t, q, level, True),
                                      lanemeas.crossings(t, q, level, False)]))
    delays = []
    for edge in edges[:-1]:
        later = changes[(changes > edge) & (changes < edge + PERIOD)]
        if len(later) != 1:
            raise MeasurementError(f"q changes {len(later)} times in the period after the edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    if not delays:
        raise MeasurementError("no complete period after the settling time")
    return np.array(delays)


def kick(t, vdiff, reference, start):
    """Largest departure of the slicer's differential input from the source's, after start."""
    window = t > start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples after the settling time")
    return float(np.max(np.abs(vdiff[window] - reference[window])))


def kick_at_neighbour(t, clock, kick_wave, level, delay, start):
    """The kick that a neighbour deciding `delay` after each clock crossing past start sees.

    The median is taken over the rising crossings (the slicer's evaluation) and over the falling
    ones (its reset) apart, and the one larger in size is returned with its sign.
    """
    t = np.asarray(t, dtype=float)
    values = []
    for rising in (True, False):
        edges = lanemeas.crossings(t, np.asarray(clock, dtype=float), level, rising)
        edges = edges[(edges > start) & (edges + delay <= t[-1])]
        if len(edges) == 0:
            raise MeasurementError(f"no {'rising' if rising else 'falling'} clock crossing with a neighbour after it")
        values.append(float(np.median(np.interp(edges + delay, t, np.asarray(kick_wave, dtype=float)))))
    return max(values, key=abs)


def trim_figures(levels):
    """Mean step and the thresholds at codes 0 and 63 relative to code 32, from {code: level}."""
    for code in (0, TRIM_MID, TRIM_CODES - 1):
        if code not in levels:
            raise MeasurementError(f"no threshold at trim code {code}")
    low = levels[0] - levels[TRIM_MID]
    high = levels[TRIM_CODES - 1] - levels[TRIM_MID]
    step = (levels[TRIM_CODES - 1] - levels[0]) / (TRIM_CODES - 1)
    if step <= 0:
        raise MeasurementError(f"threshold falls with the trim code ({step * 1e3:.3f} mV a code)")
    return step, low, high


# decks
def trim_pins(runner, code):
    lines = []
    for bit in range(6):
        lines.append(f"vt{bit} t{bit} 0 {runner.vdd if code >> bit & 1 else 0}")
    return "\n".join(lines) + "\n"


def slicer_block(runner, rate=HALF_RATE):
    """The slicer and its retime flop, clocked through the clock buffer from a 50 Ohm source.

    The inputs come through one rppd a side of the postamplifier's load (520 Ohm at 2 Gb/s)
    with the lane's load, 62 fF a side at 2 Gb/s.
    """
    width = SOURCE_WIDTHS[rate.name]
    load = FRONTEND_LOADS[rate.name][0]
    return "\n".join([
        "* the head's reference current needs its mirror",
        "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias",
        "vck ck_src 0 pulse(0 {vdd} 0.2n 80p 80p 420p 1n)",
        "rck ck_src ck_in 50",
        "xclk ck_in ck ckb vddc vssc clkbuf",
        "* the rest of the lane load on ck (the other demux flops, div2, wire) and on ckb (slicer D1, flops, wire)",
        "cck ck vssc 102f",
        "cckb ckb vssc 114f",
        f"xrp sp_src sp vssa rppd w={width} l=5.69u b=0",
        f"xrn sn_src sn vssa rppd w={width} l=5.69u b=0",
        f"csp sp vssa {load}",
        f"csn sn vssa {load}",
        "xdut sp sn ck t0 t1 t2 t3 t4 t5 q qb vddc vssc slicer",
        "* q drives the retime flop of demux_r and its 10 fF of wire, and nothing else of the cell",
        "xretime q ck ckb retimed retimed_b vddc vssc dff",
        "cq q vssc 10f",
    ]) + "\n"


def common_mode(runner, rate=HALF_RATE):
    """The postamplifier's output common mode at this corner, with the average photocurrent."""
    table = runner.folder / "slicer_common_mode.txt"
    body = runner.head("postamplifier common mode")
    body += runner.frontend(f"ipd pdbias pdn dc {AVERAGE}\n")
    body += runner.codes(0, 16, DAC_BALANCE, [TRIM_MID, TRIM_MID])
    body += runner.frontend_block(None, *FRONTEND_LOADS[rate.name])
    body += runner.control("op", ["v(sp)", "v(sn)"], table)
    runner.run("slicer_common_mode", body)
    values = lanemeas.read_table(table, ["v(sp)", "v(sn)"])
    middle = 0.5 * (values["v(sp)"][0] + values["v(sn)"][0])
    if not 0.3 * runner.vdd < middle < runner.vdd:
        raise MeasurementError(f"postamplifier common mode {middle:.3f} V is off its range")
    return middle


def differential_sources(times, values, middle):
    """PWL sources of sp_src and sn_src around the common mode."""
    points_p = " ".join(f"{time:.5e} {middle + value / 2:.7f}" for time, value in zip(times, values))
    points_n = " ".join(f"{time:.5e} {middle - value / 2:.7f}" for time, value in zip(times, values))
    return f"vsp sp_src 0 pwl({points_p})\nvsn sn_src 0 pwl({points_n})\n"


def transient(runner, name, sources, trim, stop, rate=HALF_RATE):
    table = runner.folder / f"{name}.txt"
    vectors = ["v(ck)", "v(q)", "v(sp)", "v(sn)", "v(sp_src)", "v(sn_src)"]
    body = runner.head(name) + trim_pins(runner, trim) + slicer_block(runner, rate) + sources
    body += runner.control(ANALYSIS.format(stop=stop), vectors, table)
    runner.run(name, body)
    return lanemeas.read_table(table, ["time"] + vectors)


def ramp_threshold(runner, trim, middle, low, high, rate=RAMP_RATE, suffix="", bit_rate=HALF_RATE):
    """Threshold at the slicer input for one trim code, from a ramp from low to high."""
    duration = (high - low) / rate * PERIOD
    stop = RAMP_START + duration + PERIOD
    sources = differential_sources([0, RAMP_START, RAMP_START + duration], [low, low, high], middle)
    waves = transient(runner, f"slicer_trim{trim}{suffix}", sources, trim, stop, bit_rate)
    level = runner.vdd / 2
    edges, bits = decisions(waves["time"], waves["v(ck)"], waves["v(q)"], level)
    inputs = lanemeas.sample(waves["time"], waves["v(sp_src)"] - waves["v(sn_src)"], edges)
    inside = (edges >= RAMP_START) & (edges <= RAMP_START + duration)
    where = f"trim code {trim}, ramp {low * 1e3:.1f} to {high * 1e3:.1f} mV"
    if len(set(bits[inside])) == 1:
        raise OutsideRamp(f"{where}: the decision stays {bits[inside][0]}", above=bits[inside][0] == 0)
    try:
        return flip_level(inputs[inside], bits[inside])
    except MeasurementError as error:
        raise MeasurementError(f"{where}: {error}") from error


class OutsideRamp(MeasurementError):
    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


def fine_threshold(runner, trim, middle, coarse, bit_rate=HALF_RATE):
    """The fine ramp around a coarse threshold, moved along by most of a window while it misses."""
    centre = coarse
    for attempt in range(FINE_TRIES):
        try:
            return ramp_threshold(runner, trim, middle, centre - FINE_SPAN / 2, centre + FINE_SPAN / 2,
                                  FINE_RATE, f"_fine{attempt}", bit_rate)
        except OutsideRamp as error:
            centre += (FINE_SPAN - 2 * FINE_RATE) * (1 if error.above else -1)
    raise MeasurementError(f"trim code {trim}: no flip within {FINE_TRIES} fine ramps of {coarse * 1e3:.1f} mV")


def window(trim):
    """Ramp ends that hold the threshold of a trim code for every step in STEP_RANGE."""
    ends = [step * (trim - TRIM_MID) for step in STEP_RANGE]
    return min(ends) - MID_WINDOW, max(ends) + MID_WINDOW


def trim_thresholds(runner, codes=(0, TRIM_MID, TRIM_CODES - 1), fine=False, middle=None, rate=HALF_RATE):
    """Thresholds at the slicer input (V) for the given codes, fine for those in fine (True for all)."""
    if middle is None:
        middle = common_mode(runner, rate)
    levels = {}
    for code in codes:
        level = ramp_threshold(runner, code, middle, *window(code), bit_rate=rate)
        if fine is True or (fine and code in fine):
            level = fine_threshold(runner, code, middle, level, rate)
        levels[code] = level
    return levels


def trim_step_mv(runner):
    """Mean threshold step per trim code at the slicer input, in mV, from codes 0 and 63."""
    levels = trim_thresholds(runner, (0, TRIM_CODES - 1))
    step = (levels[TRIM_CODES - 1] - levels[0]) / (TRIM_CODES - 1)
    if step <= 0:
        raise MeasurementError(f"threshold falls with the trim code ({step * 1e3:.3f} mV a code)")
    return step * 1e3


def model_figures(runner, aperture, rate=HALF_RATE):
    """Trim step (mV a code), offset at mid-code (mV) and the neighbour's kick (mV), at the slicer input.

    The step comes from coarse ramps at codes 0 and 63, the offset from a fine ramp at code 32.
    aperture is the decision's place after the slicer's own clock crossing, and the neighbour
    decides half a UI after it. The kick's sign is positive where it pushes the neighbour's input
    towards the kicking slicer's own decision.
    """
    middle = common_mode(runner, rate)
    levels = trim_thresholds(runner, (0, TRIM_MID, TRIM_CODES - 1), fine=(TRIM_MID,), middle=middle, rate=rate)
    step = (levels[TRIM_CODES - 1] - levels[0]) / (TRIM_CODES - 1)
    if step <= 0:
        raise MeasurementError(f"threshold falls with the trim code ({step * 1e3:.3f} mV a code)")

    sources = differential_sources([0.0], [KICK_INPUT], middle)
    waves = transient(runner, "slicer_kick", sources, TRIM_MID, KICK_PERIODS * PERIOD, rate)
    t = waves["time"]
    level = runner.vdd / 2
    _, bits = decisions(t, waves["v(ck)"], waves["v(q)"], level)
    if not np.all(bits == 1):
        raise MeasurementError("the slicer does not decide 1 on a steady 5 mV")
    kick_wave = (waves["v(sp)"] - waves["v(sn)"]) - (waves["v(sp_src)"] - waves["v(sn_src)"])
    kick = kick_at_neighbour(t, waves["v(ck)"], kick_wave, level, aperture + rate.ui / 2, KICK_SETTLE)
    return step * 1e3, levels[TRIM_MID] * 1e3, kick * 1e3
