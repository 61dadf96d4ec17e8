"""Sampling instants of the quarter-rate lane's eight slicers on lane32's own clock section."""

import numpy as np

from quelor import clockruns, lanemeas, picode, spicerun
from quelor.spicerun import BenchError

UNITS = spicerun.UNITS_32
PERIOD = 1.25e-9
UI = PERIOD / 4
CLOCK_CELLS = spicerun.ROOT / "cells" / "clocks32.spice"

# slicers in the order of the shared contract, with their clock nets and places in UI
SLICERS = ("D0", "D1", "D2", "D3", "E0", "E1", "E2", "E3")
CLOCK_NETS = {"D0": "ckd", "D1": "ckq", "D2": "ckdb", "D3": "ckqb",
              "E0": "cke", "E1": "ckeq", "E2": "ckeb", "E3": "ckeqb"}
PLACE_UI = {"D0": 0, "D1": 1, "D2": 2, "D3": 3, "E0": 0.5, "E1": 1.5, "E2": 2.5, "E3": 3.5}
# D0 is the data interpolator's rising instant and D2 its falling one, so every slicer on a
# true clock is taken against D0 and every slicer on a complement clock against D2.
REFERENCE = {slicer: "D2" if CLOCK_NETS[slicer].endswith("b") else "D0" for slicer in SLICERS}

TIME_STEP = 20e-12
# a run that only reads the clocks, its last period settled
CROSSING_STOP = 3.75e-9
# Codes 64 apart differ only in the two signs, so the second code's run can start from the first
# code's operating point and switch over at once.
DEFAULT_CODES = (18, 82)
SWITCH_AT = 50e-12

# decision search, every slicer at once on its own stepped input
PROBES = 4
ROUNDS = 3
# Offsets of the input step against the predicted clock crossing. The step reaches the slicer
# input some 20 ps later, so at ff the flip lies below an offset of 0, while at ss_cold the
# decisions come about 70 ps after their clocks. 140 ps leaves a bracket of 1.9 ps in three rounds.
APERTURE = (-40e-12, 100e-12)
EARLIEST = 1.25e-9
READ_AFTER = 0.9e-9
COMMON_DROP = 0.29

# lane32's clock decoupling beside the on-chip supply network's
LANE_DECAP = "xdecc32 vddc vssc decap units=9 strips=23\n"


def bias_lines(ground="vssc", supply="vdda"):
    """Both bias blocks as lane32 wires them, the front end's outputs left on the supply."""
    return "\n".join([
        f"xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pi ib_pie {supply} ib_ref2 {supply} {ground} bias",
        f"xbias2 ib_ref2 {supply} {supply} {supply} {supply} {supply} ib_ckd ib_ckq ib_cke ib_ckeq {supply} {ground} bias",
    ]) + "\n"


def clock_section(supplies=("vddc", "vddc", "vddc"), ground="vssc"):
    """lane32's clock section on pins ps0 to ps31, psi and psq, and the data clock's load.

    The data clock's demux and div2 clock pins are one gate pair a net, as the dummies of the
    other three buffers are. supplies feed the interpolators, the cml2cmos and the buffers.
    """
    pins = " ".join(f"p{pin}" for pin in picode.pin_order(UNITS))
    nets = " ".join(CLOCK_NETS[slicer] for slicer in ("D0", "D2", "D1", "D3", "E0", "E2", "E1", "E3"))
    return "\n".join([
        f"xclocks c0p c0n c45p c45n c90p c90n c135p c135n {pins} ib_pi ib_pie ib_ckd ib_ckq ib_cke ib_ckeq",
        f"+ {nets} {' '.join(supplies)} {ground} clocks32",
        f"xdataload ckd ckdb {supplies[2]} {ground} clockload",
    ]) + "\n"


def include_cells(runner):
    """The clock section's cells, unless the runner's levels bring them through lane32."""
    if any(str(level).endswith("lane32.spice") for level in getattr(runner, "levels", [])):
        return ""
    return f".include {CLOCK_CELLS}\n"


def static_pins(vdd, code):
    return "\n".join(f"vp{pin} p{pin} 0 {vdd if level else 0}" for pin, level in picode.pins(code, UNITS).items()) + "\n"


def switched_pins(vdd, start, code, at=SWITCH_AT):
    """Select lines on start until at, then on code, 20 ps edges."""
    lines = []
    for pin, level in picode.pins(code, UNITS).items():
        before = vdd * picode.pins(start, UNITS)[pin]
        lines.append(f"vp{pin} p{pin} 0 pwl(0 {before:g} {at:.4e} {before:g} {at + 20e-12:.4e} {vdd * level:g})")
    return "\n".join(lines) + "\n"


def slicer_lines(sources):
    """The eight slicers at mid-trim, each on its own input, each output on a demux's 10 fF."""
    lines = list(sources)
    for slicer in SLICERS:
        name = slicer.lower()
        lines += [f"x{name} in{name}p in{name}n {CLOCK_NETS[slicer]} vssc vssc vssc vssc vssc vddc q{name} qb{name} "
                  "vddc vssc slicer",
                  f"cq{name} q{name} vssc 10f"]
    return "\n".join(lines) + "\n"


def input_sources(runner, steps):
    """Each slicer's differential input, flipping at its step times (none: held low)."""
    common = runner.vdd - COMMON_DROP
    return [clockruns.step_source(f"in{slicer.lower()}{side}", f"in{slicer.lower()}{side}", common,
                                  steps.get(slicer, []))
            for slicer in SLICERS for side in "pn"]


def circuit(runner, name, code, steps, start=None):
    """The clock section and slicers at code, or switched from start to code just after the run begins."""
    body = runner.head(name) + include_cells(runner) + runner.phase_clocks() + bias_lines() + LANE_DECAP
    pins = static_pins(runner.vdd, code) if start is None else switched_pins(runner.vdd, start, code)
    return body + pins + clock_section() + slicer_lines(input_sources(runner, steps))


def operating_point(runner, code):
    """Node voltages of the circuit at code, as .nodeset lines for the transients.

    The operating point of the four paths and the slicers fails gmin stepping at ss and goes on to
    source stepping, which costs more than a transient. One solve serves every run, because a run
    that starts from it converges at once.
    """
    listing = runner.folder / "skew_op.txt"
    body = circuit(runner, "skew operating point", code, {})
    body += runner.control(f"op\nprint all > {listing}", ["v(ckd)"], runner.folder / "skew_op_check.txt")
    runner.run("skew_op", body)
    values = []
    for line in listing.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            values.append(f".nodeset v({words[0]})={float(words[2]):.9g}")
    if len(values) < 50:
        raise BenchError(f"{listing.name} holds {len(values)} node voltages")
    return "\n".join(values) + "\n"


def transient(runner, name, code, steps, stop, vectors, nodesets="", start=None):
    table = runner.folder / f"{name}.txt"
    body = circuit(runner, name, code, steps, start) + nodesets
    body += runner.control(f"tran {TIME_STEP:.1e} {stop:.4e}", vectors, table)
    runner.run(name, body)
    try:
        return lanemeas.read_table(table, ["time"] + vectors)
    except lanemeas.MeasurementError as error:
        raise BenchError(str(error)) from error


def clock_crossings(runner, code, nodesets="", start=None):
    """Last rising crossing of every slicer's clock, in seconds, from a run of held inputs.

    With start, the run begins on the operating point of code start and switches to code.
    """
    nets = [CLOCK_NETS[slicer] for slicer in SLICERS]
    waves = transient(runner, f"skew_clocks_{code}", code, {}, CROSSING_STOP, [f"v({net})" for net in nets],
                      nodesets, start)
    found = {}
    for slicer, net in zip(SLICERS, nets):
        rises = lanemeas.crossings(waves["time"], waves[f"v({net})"], runner.vdd / 2)
        if len(rises) < 2:
            raise BenchError(f"{net} does not run at code {code}")
        found[slicer] = float(rises[-1])
    return found


def probe_edges(crossing, count=PROBES, earliest=EARLIEST):
    """count clock crossings a period apart, the first at or after earliest."""
    phase = crossing % PERIOD
    return phase + PERIOD * np.ceil((earliest - phase) / PERIOD) + PERIOD * np.arange(count)


def search(run_round, windows, rounds=ROUNDS, probes=PROBES):
    """Where each slicer's decision flips against its own clock crossing, by a fixed number of runs.

    run_round takes {slicer: offsets} and returns {slicer: (early flags, lags)}, as
    clockruns.search does for two slicers.
    """
    brackets = dict(windows)
    lags = {}
    for index in range(rounds):
        first = index == 0
        offsets = {slicer: clockruns.probe_offsets(*brackets[slicer], probes, first) for slicer in brackets}
        for slicer, (early, lag) in run_round(offsets).items():
            brackets[slicer] = clockruns.narrow(offsets[slicer], early, *brackets[slicer], first)
            lags[slicer] = list(lag)
    return {slicer: (low + high) / 2 + float(np.median(lags[slicer])) for slicer, (low, high) in brackets.items()}


class DecisionDeck:
    """One code with every slicer on stepped inputs, one run a search round."""

    def __init__(self, runner, code, crossings, nodesets=""):
        self.runner = runner
        self.code = code
        self.nodesets = nodesets
        self.edges = {slicer: probe_edges(crossings[slicer]) for slicer in SLICERS}
        self.rounds = 0
        # each clock's crossing at the last probe of the last round
        self.last_edges = {}

    def __call__(self, offsets):
        steps = {slicer: self.edges[slicer] + np.asarray(offsets[slicer]) for slicer in SLICERS}
        stop = max(edges[-1] for edges in self.edges.values()) + READ_AFTER + 100e-12
        vectors = []
        for slicer in SLICERS:
            name = slicer.lower()
            vectors += [f"v({CLOCK_NETS[slicer]})", f"v(in{name}p)", f"v(in{name}n)", f"v(q{name})"]
        self.rounds += 1
        waves = transient(self.runner, f"skew_decision_{self.rounds}", self.code, steps, stop, vectors, self.nodesets)
        return {slicer: self.read(waves, slicer, steps[slicer], offsets[slicer]) for slicer in SLICERS}

    def read(self, waves, slicer, steps, offsets):
        """Early flags of one slicer's probes, and each step's lag at its input behind its offset."""
        t = waves["time"]
        vdd = self.runner.vdd
        name = slicer.lower()
        clock = clockruns.Crossings(t, waves[f"v({CLOCK_NETS[slicer]})"], vdd / 2)
        data = clockruns.Crossings(t, waves[f"v(in{name}p)"] - waves[f"v(in{name}n)"], 0.0)
        q = waves[f"v(q{name})"]
        decisions, lags = [], []
        for step, offset, level, predicted in zip(steps, offsets, clockruns.new_levels(len(steps)), self.edges[slicer]):
            edge = clock.nearest(True, predicted, f"{slicer} clock", tolerance=PERIOD / 4)
            crossing = data.nearest(level > 0, step + 30e-12, f"{slicer} input", tolerance=60e-12)
            value = float(np.interp(edge + READ_AFTER, t, q))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise BenchError(f"{slicer} has not decided {READ_AFTER * 1e12:.0f} ps after its clock edge")
            decisions.append(value > vdd / 2)
            lags.append(crossing - edge - offset)
        self.last_edges[slicer] = edge
        return clockruns.outcomes(decisions, len(steps)), lags


def wrap(value, period=PERIOD):
    return (value + period / 2) % period - period / 2


def skews_from(instants):
    """Each slicer's shift from its reference's instant plus its place, in seconds, contract order."""
    missing = [slicer for slicer in SLICERS if slicer not in instants]
    if missing:
        raise BenchError(f"no instant of {', '.join(missing)}")
    if not all(np.isfinite(instants[slicer]) for slicer in SLICERS):
        raise BenchError("an instant is not a number")
    shifts = []
    for slicer in SLICERS:
        reference = REFERENCE[slicer]
        place = (PLACE_UI[slicer] - PLACE_UI[reference]) * UI
        shifts.append(wrap(instants[slicer] - instants[reference] - place))
    return shifts


def decision_instants(runner, codes=DEFAULT_CODES, report=print):
    """{code: {slicer: decision instant in seconds}} on lane32's clock section.

    An instant is the rising crossing of the slicer's own clock plus the delay from that crossing
    to where its decision flips. The delays come from a search at the first code alone, because
    they follow the clock's slew, which the code does not move. The first code's crossings are
    those of the search's last round, and the second code has a run of its own.
    """
    started = clockruns.cpu_seconds()
    first, second = codes
    nodesets = operating_point(runner, first)
    crossings = {second: clock_crossings(runner, second, nodesets, start=first)}
    # The search places its probes by the second code's clocks moved by the codes' nominal
    # distance. An error of a few picoseconds there only shifts the probes, because every lag is
    # taken from the clock crossing that the run itself shows.
    moved = (first - second) * PERIOD / (4 * UNITS)
    deck = DecisionDeck(runner, first, {slicer: time + moved for slicer, time in crossings[second].items()}, nodesets)
    delays = search(deck, {slicer: APERTURE for slicer in SLICERS})
    crossings[first] = deck.last_edges
    if report:
        for slicer in SLICERS:
            report(f"decision_after_clock_{slicer.lower()}_ps = {delays[slicer] * 1e12:.2f}")
        report(f"skew_runs_cpu_s = {clockruns.cpu_seconds() - started:.1f}")
    return {code: {slicer: crossings[code][slicer] + delays[slicer] for slicer in SLICERS} for code in codes}


def skews(runner, codes=DEFAULT_CODES, report=print):
    """Each slicer's skew in ps, D0 D1 D2 D3 E0 E1 E2 E3, the mean over two codes."""
    found = decision_instants(runner, codes, report)
    per_code = [skews_from(found[code]) for code in codes]
    if report:
        for code, shifts in zip(codes, per_code):
            for slicer, shift in zip(SLICERS, shifts):
                if slicer != REFERENCE[slicer]:
                    report(f"skew_{slicer.lower()}_code{code}_ps = {shift * 1e12:.2f}")
    return [float(np.mean(column)) * 1e12 for column in zip(*per_code)]
