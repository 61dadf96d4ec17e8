"""Decision instants of the data slicers for every interpolator code, from block runs at one corner."""

import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from quelor import lanemeas, picode, stimulus
from quelor.spicerun import BenchError

PERIOD = 1e-9
# first bit of the lane's stimulus
START = 2e-9
CODES = picode.CODES
# A 20 ps step limit keeps the crossings within 1 ps of a 10 ps run at two thirds of the CPU time.
TIME_STEP = 20e-12

# code sweep
FIRST_HOLD = 2.5e-9
HOLD = 2e-9
# A sign branch that has carried no current takes 2 to 3 ns to settle once a unit returns to it.
RESUME_HOLD = 3.5e-9
GUARD = 100e-12
PIN_EDGE = 50e-12
HALF = CODES // 2
# Codes c and c + 32 differ in both signs, which inverts the interpolator output, and the inverted
# bench clocks are the same clocks half a period later. So code c + 32 is code c delayed by half a
# period, and only codes 0 to 31 are swept. Each quadrant starts from its own operating point,
# because the first code of a quadrant leaves one pair without current and its tail node then
# drifts for tens of nanoseconds.
SEGMENTS = (range(0, 16), range(16, 32))
SYMMETRY_CODE = 48
SYMMETRY_TOLERANCE = 1e-12

# decision search
STEP_V = 20e-3
STEP_EDGE = 20e-12
SOURCE_OHM = 500
PROBES = 4
ROUNDS = 3
# where the flip is sought, after the slicer's own clock crossing
APERTURE = (-40e-12, 160e-12)
EARLIEST = 1e-9
READ_AFTER = 950e-12
# D0 decides on the rising edge of the data clock, D1 on the falling one
SLICERS = ("d0", "d1")


class Crossings:
    """Rising and falling crossings of one waveform, picked by time window."""

    def __init__(self, t, v, level):
        self.rising = lanemeas.crossings(t, v, level, rising=True)
        self.falling = lanemeas.crossings(t, v, level, rising=False)

    def last(self, rising, begin, end, what):
        edges = self.rising if rising else self.falling
        edges = edges[(edges >= begin) & (edges < end)]
        if len(edges) == 0:
            raise BenchError(f"no {what} crossing between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
        return float(edges[-1])

    def after(self, rising, time, what):
        edges = self.rising if rising else self.falling
        edges = edges[edges > time]
        if len(edges) == 0:
            raise BenchError(f"no {what} crossing after {time * 1e9:.3f} ns")
        return float(edges[0])

    def nearest(self, rising, time, what, tolerance=PERIOD / 4):
        edges = self.rising if rising else self.falling
        if len(edges) == 0:
            raise BenchError(f"no {what} crossing at all")
        edge = float(edges[np.argmin(np.abs(edges - time))])
        if abs(edge - time) > tolerance:
            raise BenchError(f"no {what} crossing near {time * 1e9:.3f} ns")
        return edge


def clock_path(loads):
    """Bias, data interpolator, cml2cmos and clock buffer as wired in the lane, on pins pd*."""
    pins = " ".join(f"pd{pin}" for pin in picode.PIN_ORDER)
    return "\n".join([
        "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias",
        f"xpid ip in qp qn {pins} pidp pidn ib_pid vddc vssc pi",
        "xc2cd pidp pidn ckd_in ib_ckd vddc vssc c2c",
        "xbufd ckd_in ckd ckdb vddc vssc clkbuf",
        loads,
    ]) + "\n"


# Lane loads on the data clock: the demuxes and div2 load ck like 74 fF and ckb like 70 fF with
# their own wire (doc/notes/retime-flop.md), the lane's clock wire is 30 fF a side, and each
# slicer about 16 fF. The decision runs hold D0, D1 and their first flops, which load each clock
# like about 2 fF.
CKD_REST = "100f"
CKDB_REST = "96f"
LANE_LOADS = "\n".join([
    "* D0, D1, four demuxes, div2 and the clock wires of the lane",
    "cckd ckd vssc 120f",
    "cckdb ckdb vssc 116f",
])


# quarter-rate clock path
UNITS_32 = 32
# Beside D0 and D2, ckd drives five demux_r, three demux_f, div2 and its wire, and ckdb the same
# demuxes and wire.
CKD_REST_32 = "200f"
CKDB_REST_32 = "188f"


def bias_32():
    return "\n".join([
        "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pi ib_pie vdda ib_ref2 vdda vssa bias",
        "xbias2 ib_ref2 vdda vdda vdda vdda vdda ib_ckd ib_ckq ib_cke ib_ckeq vdda vssa bias",
    ])


def clock_path_32(slicers):
    """Both data interpolators on pins p*, the data clock's cml2cmos and buffer, and its loads as in lane32.

    The quadrature interpolator shares the data interpolator's bias and bench phases and is left
    unloaded.
    """
    pins = " ".join(f"p{pin}" for pin in picode.pin_order(UNITS_32))
    return "\n".join([
        bias_32(),
        f"xpid c0p c0n c90p c90n {pins} pidp pidn ib_pi vddc vssc pi32",
        f"xpiq c90p c90n c0n c0p {pins} piqp piqn ib_pi vddc vssc pi32",
        "xc2cd pidp pidn ckd_in ib_ckd vddc vssc c2c",
        "xbufd ckd_in ckd ckdb vddc vssc clkbuf",
        slicers,
        f"cckd_rest ckd vssc {CKD_REST_32}",
        f"cckdb_rest ckdb vssc {CKDB_REST_32}",
    ]) + "\n"


# The code sweep takes its crossings at the clock buffer's input, which the buffer's loads barely
# move, so D0 and D2 stand there as their clock pins' 25 fF each. Their latches would otherwise
# force short time steps at every decision.
SLICER_PINS_32 = "\n".join([
    "* D0's and D2's clock pins",
    "cd0 ckd vssc 25f",
    "cd2 ckdb vssc 25f",
])


def stepped_slicers_32(sources):
    """D0 and D2 on their own stepped inputs."""
    return "\n".join(sources + [
        "xd0 d0p d0n ckd vssc vssc vssc vssc vssc vddc qd0 qd0b vddc vssc slicer",
        "xd2 d2p d2n ckdb vssc vssc vssc vssc vssc vddc qd2 qd2b vddc vssc slicer",
        "cqd0 qd0 vssc 10f",
        "cqd2 qd2 vssc 10f",
    ])


@dataclass(frozen=True)
class Setup:
    """What the block runs of one rate hold: its clock, codes, sweep and decision slicers."""

    rate: stimulus.Rate
    units: int
    prefix: str
    # the code segments swept, each from its own operating point
    segments: tuple
    # codes c and c + codes/2 run half a period apart, so only the first half is swept
    symmetric: bool
    slicers: tuple
    first_hold: float
    hold: float
    earliest: float
    read_after: float
    # slicer inputs besides the one under test, and their wire, a side
    input_load: str
    # where the flip is sought, after the buffer's delay
    aperture: tuple = APERTURE

    @property
    def period(self):
        return self.rate.clock_period

    @property
    def codes(self):
        return 4 * self.units

    def clocks(self, runner):
        return runner.clocks() if self.rate.name == "2" else runner.phase_clocks()

    def sweep_block(self):
        return clock_path(LANE_LOADS) if self.rate.name == "2" else clock_path_32(SLICER_PINS_32)

    def decision_block(self, sources):
        if self.rate.name == "2":
            return "\n".join(sources) + "\n" + clock_path(decision_loads())
        return clock_path_32(stepped_slicers_32(sources))


HALF_RATE = Setup(stimulus.RATES["2"], picode.UNITS, "pd", SEGMENTS, True, SLICERS, FIRST_HOLD, HOLD,
                  EARLIEST, READ_AFTER, "54f")
# Every code of pi32 is swept, a quadrant a segment, so the half-period symmetry is not assumed.
# The slicer inputs carry 60 fF of wire and seven other slicers, which delay a step's crossing at
# the input by about 40 ps through the source, so the search window opens 40 ps earlier.
QUARTER_RATE = Setup(stimulus.RATES["3.2"], UNITS_32, "p", tuple(range(32 * k, 32 * k + 32) for k in range(4)),
                     False, ("d0", "d2"), 3e-9, 2.5e-9, 1.5e-9, 0.9e-9, "116f", (-80e-12, 160e-12))
SETUPS = {"2": HALF_RATE, "3.2": QUARTER_RATE}


def select_sources(runner, schedule, setup=HALF_RATE):
    """PWL select and sign lines holding each (code, until) of schedule in turn."""
    lines = []
    for pin in picode.pin_order(setup.units):
        levels = [picode.pins(code, setup.units)[pin] for code, _ in schedule]
        points = [(0.0, levels[0])]
        for index in range(1, len(schedule)):
            if levels[index] != levels[index - 1]:
                change = schedule[index - 1][1]
                points += [(change, levels[index - 1]), (change + PIN_EDGE, levels[index])]
        text = " ".join(f"{time:.5e} {level * runner.vdd:.4f}" for time, level in points)
        lines.append(f"v{setup.prefix}{pin} {setup.prefix}{pin} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def static_codes(runner, code, setup=HALF_RATE):
    return select_sources(runner, [(code, 0.0)], setup)


def transient(runner, name, stop, block, vectors, setup=HALF_RATE):
    table = runner.folder / f"{name}.txt"
    body = runner.head(name) + setup.clocks(runner) + block
    body += runner.control(f"tran {TIME_STEP:.1e} {stop:.4e}", vectors, table)
    runner.run(name, body)
    try:
        return lanemeas.read_table(table, ["time"] + vectors)
    except lanemeas.MeasurementError as error:
        raise BenchError(str(error)) from error


def segment_schedule(codes, setup=HALF_RATE):
    """(code, time its hold ends) for each code of one segment."""
    schedule = []
    end = setup.first_hold
    for index, code in enumerate(codes):
        if index > 0:
            end += RESUME_HOLD if index == 1 else setup.hold
        schedule.append((code, end))
    return schedule


def hold_window(end, period=PERIOD):
    """The end of a hold, short of the next change by GUARD, which holds an edge of each sense.

    It spans one and a half periods, and the last edge in it is taken. A window of exactly one
    period lost both of its crossings when they fell on its ends, as code 51 did at 3.2 Gb/s.
    """
    return end - GUARD - 1.5 * period, end - GUARD


def sweep_segment(runner, setup, number, codes):
    """cml2cmos crossings of one segment's codes, the buffer's delays after them, and the first code's
    interpolator crossing."""
    schedule = segment_schedule(codes, setup)
    period = setup.period
    vectors = ["v(ckd_in)", "v(ckd)", "v(ckdb)", "v(pidp)", "v(pidn)"]
    block = select_sources(runner, schedule, setup) + setup.sweep_block()
    waves = transient(runner, f"clock_sweep_{number}", schedule[-1][1] + period / 2, block, vectors, setup)
    t = waves["time"]
    edges = Crossings(t, waves["v(ckd_in)"], runner.vdd / 2)
    clock = Crossings(t, waves["v(ckd)"], runner.vdd / 2)
    clock_b = Crossings(t, waves["v(ckdb)"], runner.vdd / 2)
    rise, fall, buffer_rise, buffer_fall = {}, {}, [], []
    for code, end in schedule:
        window = hold_window(end, period)
        rise[code] = edges.last(True, *window, f"code {code} rising")
        fall[code] = edges.last(False, *window, f"code {code} falling")
        buffer_rise.append(clock.after(True, rise[code], f"code {code} ck") - rise[code])
        buffer_fall.append(clock_b.after(True, fall[code], f"code {code} ckb") - fall[code])
    first, end = schedule[0]
    mixer = Crossings(t, waves["v(pidp)"] - waves["v(pidn)"], 0.0)
    interpolator = mixer.last(True, *hold_window(end, period), f"code {first} interpolator")
    return rise, fall, buffer_rise, buffer_fall, (first, interpolator)


def sweep(runner, setup=HALF_RATE):
    """cml2cmos output crossings of every code, rising and falling, in seconds.

    The crossings are taken at the clock buffer's input, which the buffer's loads barely move,
    so the decision runs can add the buffer's delay with the slicers loading it. Also returns
    the buffer's delay from each crossing to the next rising edge of ck and of ckb, the median
    over the swept codes, which places the decision runs' first probes. Two segments run at once.
    """
    rise, fall, interpolator = {}, {}, {}
    buffer_rise, buffer_fall = [], []
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(sweep_segment, runner, setup, number, codes)
                for number, codes in enumerate(setup.segments)]
        for run in runs:
            segment_rise, segment_fall, delays_rise, delays_fall, (first, crossing) = run.result()
            rise.update(segment_rise)
            fall.update(segment_fall)
            buffer_rise += delays_rise
            buffer_fall += delays_fall
            interpolator[first] = crossing
    buffer = (float(np.median(buffer_rise)), float(np.median(buffer_fall)))
    if not setup.symmetric:
        return every_code(rise, setup.codes), every_code(fall, setup.codes), buffer
    check_symmetry(runner, interpolator)
    return by_symmetry(rise), by_symmetry(fall), buffer


def every_code(times, count):
    """{code: time} of every code as an array."""
    missing = [code for code in range(count) if code not in times]
    if missing:
        raise BenchError(f"no crossing of codes {missing}")
    return np.array([times[code] for code in range(count)])


def by_symmetry(half):
    """All 64 codes from {code: time} of codes 0 to 31, code c + 32 half a period after c."""
    missing = [code for code in range(HALF) if code not in half]
    if missing:
        raise BenchError(f"no crossing of codes {missing}")
    return np.array([half[code % HALF] + (code >= HALF) * PERIOD / 2 for code in range(CODES)])


def check_symmetry(runner, interpolator):
    """Code SYMMETRY_CODE from its operating point must run half a period behind its partner."""
    partner = SYMMETRY_CODE - HALF
    if partner not in interpolator:
        raise BenchError(f"no segment starts at code {partner}")
    block = static_codes(runner, SYMMETRY_CODE) + clock_path(LANE_LOADS)
    waves = transient(runner, "clock_symmetry", FIRST_HOLD, block, ["v(pidp)", "v(pidn)"])
    mixer = Crossings(waves["time"], waves["v(pidp)"] - waves["v(pidn)"], 0.0)
    # the output is the partner's inverted, so its falling crossings fall on the partner's rising ones
    crossing = mixer.last(False, *hold_window(FIRST_HOLD), f"code {SYMMETRY_CODE} interpolator")
    error = (crossing - interpolator[partner] + PERIOD / 2) % PERIOD - PERIOD / 2
    if abs(error) > SYMMETRY_TOLERANCE:
        raise BenchError(f"code {SYMMETRY_CODE} is {error * 1e12:.1f} ps off half a period from code {partner}, "
                         "so the interpolator is not symmetric and codes 32 to 63 cannot follow from 0 to 31")


# decision runs
def decision_loads():
    """D0 and D1 with the first flop each drives, the rest of the lane's clock loads as capacitors."""
    return "\n".join([
        "xd0 d0p d0n ckd vssc vssc vssc vssc vssc vddc qd0 qd0b vddc vssc slicer",
        "xd1 d1p d1n ckdb vssc vssc vssc vssc vssc vddc qd1 qd1b vddc vssc slicer",
        "xretime0 qd0 ckd ckdb r0 r0b vddc vssc dff",
        "xretime1 qd1 ckdb ckd r1 r1b vddc vssc dff",
        "cqd0 qd0 vssc 10f",
        "cqd1 qd1 vssc 10f",
        "cckd_rest ckd vssc " + CKD_REST,
        "cckdb_rest ckdb vssc " + CKDB_REST,
    ])


def step_source(name, node, common, steps, load="54f"):
    """One side of a differential data source: +-STEP_V/2 about common, flipping at each step time.

    The first level is the opposite of the first step's new level, so every step flips the input.
    Both sides go through SOURCE_OHM and carry load, at 2 Gb/s 54 fF: the lane's 30 fF of wire and
    three other slicer inputs.
    """
    sign = 1.0 if node.endswith("p") else -1.0
    level = -1.0
    points = [(0.0, common + sign * level * STEP_V / 2)]
    for time in steps:
        points.append((time - STEP_EDGE / 2, common + sign * level * STEP_V / 2))
        level = -level
        points.append((time + STEP_EDGE / 2, common + sign * level * STEP_V / 2))
    text = " ".join(f"{time:.6e} {value:.5f}" for time, value in points)
    return "\n".join([
        f"v{name} {name}_src 0 pwl({text})",
        f"r{name} {name}_src {node} {SOURCE_OHM}",
        f"c{name} {node} vssa {load}",
    ])


def probe_edges(first_crossing, count, earliest=EARLIEST, period=PERIOD):
    """count crossings a period apart, the first at or after earliest, from one crossing's phase."""
    phase = first_crossing % period
    first = phase + period * np.ceil((earliest - phase) / period)
    return first + period * np.arange(count)


def new_levels(count):
    """Sign of the input after each step: +1, -1, +1, ..."""
    return [1 if index % 2 == 0 else -1 for index in range(count)]


def outcomes(decisions, count):
    """True for each probe whose decision shows the new level, that is, the step came in time."""
    if len(decisions) != count:
        raise BenchError(f"{len(decisions)} decisions for {count} probes")
    return [decision == (level > 0) for decision, level in zip(decisions, new_levels(count))]


def narrow(offsets, early, low, high, first):
    """Bracket of the flip after one round: the last early and the first late offset.

    Early probes must all come before late ones in the first round, which probes the ends of its
    bracket too and so must see both an early and a late probe. In the later rounds the probes lie
    a few picoseconds apart, and at ss_cold a slicer's decision there can depend on the decision
    before it. A late probe between early ones is then taken by the count of early probes, as if
    the early ones had all come first.
    """
    early = list(early)
    if first and any(later and not earlier for earlier, later in zip(early, early[1:])):
        raise BenchError("the decision flips more than once across the probes: " +
                         " ".join("E" if flag else "L" for flag in early))
    count = sum(early)
    if first and count == 0:
        raise BenchError(f"every probe is late, so the flip lies before {offsets[0] * 1e12:.0f} ps")
    if first and count == len(early):
        raise BenchError(f"every probe is early, so the flip lies after {offsets[-1] * 1e12:.0f} ps")
    new_low = offsets[count - 1] if count > 0 else low
    new_high = offsets[count] if count < len(early) else high
    return new_low, new_high


def probe_offsets(low, high, count, first):
    """Evenly over the bracket, its ends included in the first round and left out after."""
    if first:
        return list(np.linspace(low, high, count))
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def search(run_round, windows, rounds=ROUNDS, probes=PROBES):
    """Step offsets where the decisions of both slicers flip, by a fixed number of runs.

    run_round(offsets_d0, offsets_d1) returns, for each slicer, the early flags of its probes and
    the lag of each step's crossing at the slicer input behind its offset. windows holds the
    starting bracket of each slicer. The answer for each slicer is the middle of its last bracket
    plus the median lag.
    """
    brackets = [tuple(window) for window in windows]
    lags = [[], []]
    for round_index in range(rounds):
        first = round_index == 0
        offsets = [probe_offsets(low, high, probes, first) for low, high in brackets]
        results = run_round(*offsets)
        for slicer, (early, lag) in enumerate(results):
            brackets[slicer] = narrow(offsets[slicer], early, *brackets[slicer], first)
            lags[slicer] = list(lag)
    return [(low + high) / 2 + float(np.median(lag)) for (low, high), lag in zip(brackets, lags)]


def decision_code(rise, fall, setup=HALF_RATE):
    """The code whose probes end soonest after the earliest time, of the first half at 2 Gb/s."""
    def last_probe(code):
        return max(probe_edges(rise[code], PROBES, setup.earliest, setup.period)[-1],
                   probe_edges(fall[code], PROBES, setup.earliest, setup.period)[-1])
    candidates = range(setup.codes // 2) if setup.symmetric else range(setup.codes)
    return min(candidates, key=last_probe)


class DecisionDeck:
    """The clock path at one code with the two data slicers on stepped inputs, one run a search round."""

    def __init__(self, runner, rise, fall, setup=HALF_RATE):
        self.runner = runner
        self.setup = setup
        self.code = decision_code(rise, fall, setup)
        self.edges = tuple(probe_edges(times[self.code], PROBES, setup.earliest, setup.period)
                           for times in (rise, fall))
        self.rounds = 0
        self.interpolator_lead = ([], [])
        self.buffer_delay = ([], [])
        self.nodesets = None

    def block(self, steps):
        runner = self.runner
        # postamplifier output common mode
        common = runner.vdd - 0.29
        sources = []
        for slicer, times in zip(self.setup.slicers, steps):
            for side in "pn":
                sources.append(step_source(f"{slicer}{side}", f"{slicer}{side}", common, times,
                                           self.setup.input_load))
        block = static_codes(runner, self.code, self.setup) + self.setup.decision_block(sources)
        # With their clock at mid-level the flops' latches sent the operating point through source
        # stepping, which took longer than the transient, so cml2cmos starts low.
        return block + ".nodeset v(ckd_in)=0\n"

    def operating_point(self):
        """Node voltages at the start of every round, as .nodeset lines.

        Every round starts from the same levels, so one operating point serves all of them.
        Gmin stepping still fails at ss_cold and source stepping costs as much as a transient.
        """
        runner = self.runner
        listing = runner.folder / "decision_op.txt"
        block = self.block(self.edges)
        body = runner.head("decision operating point") + self.setup.clocks(runner) + block
        body += runner.control(f"op\nprint all > {listing}", ["v(ckd_in)"], runner.folder / "decision_op_check.txt")
        runner.run("decision_op", body)
        values = []
        for line in listing.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
                values.append(f".nodeset v({words[0]})={float(words[2]):.9g}")
        if len(values) < 50:
            raise BenchError(f"{listing.name} holds {len(values)} node voltages")
        return "\n".join(values) + "\n"

    def __call__(self, offsets_rise, offsets_fall):
        runner = self.runner
        slicers = self.setup.slicers
        steps = [edges + np.asarray(offsets) for edges, offsets in zip(self.edges, (offsets_rise, offsets_fall))]
        if self.nodesets is None:
            self.nodesets = self.operating_point()
        block = self.block(steps).replace(".nodeset v(ckd_in)=0\n", self.nodesets)
        stop = max(edges[-1] for edges in self.edges) + self.setup.read_after + 100e-12
        vectors = ["v(ckd_in)", "v(ckd)", "v(ckdb)", "v(pidp)", "v(pidn)"]
        vectors += [f"v({slicer}{side})" for slicer in slicers for side in "pn"]
        vectors += [f"v(q{slicer})" for slicer in slicers]
        self.rounds += 1
        waves = transient(runner, f"decision_{self.rounds}", stop, block, vectors, self.setup)
        return [self.read(waves, slicer, times, offsets)
                for slicer, times, offsets in zip(slicers, steps, (offsets_rise, offsets_fall))]

    def read(self, waves, slicer, steps, offsets):
        """Early flags and input lags of one slicer's probes.

        Also notes how far the interpolator's crossing leads cml2cmos and how far the slicer's
        own clock lags it.
        """
        rising = slicer == self.setup.slicers[0]
        read_after = self.setup.read_after
        sense = 0 if rising else 1
        t = waves["time"]
        vdd = self.runner.vdd
        clock = Crossings(t, waves["v(ckd_in)"], vdd / 2)
        slicer_clock = Crossings(t, waves["v(ckd)" if rising else "v(ckdb)"], vdd / 2)
        interpolator = Crossings(t, waves["v(pidp)"] - waves["v(pidn)"], 0.0)
        data = Crossings(t, waves[f"v({slicer}p)"] - waves[f"v({slicer}n)"], 0.0)
        q = waves[f"v(q{slicer})"]
        decisions, lags = [], []
        for step, offset, level, predicted in zip(steps, offsets, new_levels(len(steps)), self.edges[sense]):
            edge = clock.nearest(rising, predicted, f"{slicer} cml2cmos", self.setup.period / 4)
            lead = edge - interpolator.nearest(rising, edge - 150e-12, f"{slicer} interpolator")
            self.interpolator_lead[sense].append(lead)
            self.buffer_delay[sense].append(slicer_clock.after(True, edge, f"{slicer} clock") - edge)
            crossing = data.nearest(level > 0, step + 30e-12, f"{slicer} input", tolerance=60e-12)
            value = float(np.interp(edge + read_after, t, q))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise BenchError(f"{slicer} has not decided {read_after * 1e12:.0f} ps after the cml2cmos crossing")
            decisions.append(value > vdd / 2)
            lags.append(crossing - edge - offset)
        return outcomes(decisions, len(steps)), lags


def wrap_ps(times, period=PERIOD):
    """Absolute times as ps after a bit boundary of the stimulus, modulo one data-clock period."""
    return [float((time - START) % period * 1e12) for time in times]


def unwrap_ps(phase_ps, period_ps=1000.0):
    """Phases unwrapped along the codes, each step folded into half a period either way."""
    unwrapped = [phase_ps[0]]
    for previous, current in zip(phase_ps, phase_ps[1:]):
        step = (current - previous + period_ps / 2) % period_ps - period_ps / 2
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def spread(phase_ps, period_ps=1000.0):
    """Smallest and largest step, and the largest distance from the end-point line, in ps.

    The line runs from code 0 to its repeat one period later, as for the interpolator's INL.
    """
    unwrapped = unwrap_ps(list(phase_ps) + [phase_ps[0]], period_ps)
    steps = np.diff(unwrapped)
    slope = (unwrapped[-1] - unwrapped[0]) / (len(unwrapped) - 1)
    line = unwrapped[0] + slope * np.arange(len(unwrapped))
    return float(steps.min()), float(steps.max()), float(np.abs(np.asarray(unwrapped) - line).max())


def figures(rise_ps, fall_ps, delays, apertures, period_ps=1000.0):
    """Review figures of the decision instants.

    delays holds the delay from the interpolator output to the decision and apertures the
    decision's place after the slicer's own clock crossing, rising and falling edge, in seconds.
    """
    values = {"decision_delay_rise_ps": delays[0] * 1e12, "decision_delay_fall_ps": delays[1] * 1e12,
              "decision_after_clock_rise_ps": apertures[0] * 1e12,
              "decision_after_clock_fall_ps": apertures[1] * 1e12}
    for name, phase in (("rise", rise_ps), ("fall", fall_ps)):
        smallest, largest, worst = spread(phase, period_ps)
        values[f"instant_{name}_step_min_ps"] = smallest
        values[f"instant_{name}_step_max_ps"] = largest
        values[f"instant_{name}_inl_ps"] = worst
    gaps = [(fall - rise) % period_ps for rise, fall in zip(rise_ps, fall_ps)]
    values["instant_gap_min_ps"] = min(gaps)
    values["instant_gap_max_ps"] = max(gaps)
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def instants(runner, report=print, setup=HALF_RATE):
    """Decision instants of D0 (rising data-clock edge) and D1, or D2 at 3.2 Gb/s (falling), for every code, in ps.

    Each is the cml2cmos crossing of the code from the code sweep, plus the delay from that
    crossing to where the slicer's decision flips, measured once for each edge. The review
    figures go to report as `name = number` lines; pass None to leave them out.
    """
    started = cpu_seconds()
    rise, fall, buffer = sweep(runner, setup)
    deck = DecisionDeck(runner, rise, fall, setup)
    windows = [(delay + setup.aperture[0], delay + setup.aperture[1]) for delay in buffer]
    delay_rise, delay_fall = search(deck, windows)
    rise_ps = wrap_ps(rise + delay_rise, setup.period)
    fall_ps = wrap_ps(fall + delay_fall, setup.period)
    if report:
        leads = [float(np.median(lead)) for lead in deck.interpolator_lead]
        delays = [delay + lead for delay, lead in zip((delay_rise, delay_fall), leads)]
        apertures = [delay - float(np.median(buffer_delay))
                     for delay, buffer_delay in zip((delay_rise, delay_fall), deck.buffer_delay)]
        for name, value in figures(rise_ps, fall_ps, delays, apertures, setup.period * 1e12).items():
            report(f"{name} = {value:.2f}")
        report(f"clock_runs_cpu_s = {cpu_seconds() - started:.1f}")
    return rise_ps, fall_ps
