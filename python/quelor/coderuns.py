"""Codes of the quarter-rate lane from block runs at one corner, until its logic and model run.

The DAC takes the code that balances the slicer input at the average photocurrent, and the
interpolator the code whose decision instant lies nearest the centre of the front end's pulse.
"""

import numpy as np

from quelor import clockruns, frontend, lanemeas, picode, spicerun, stimulus
from quelor.spicerun import BenchError

RATE = stimulus.RATES["3.2"]
UI = RATE.ui
PERIOD = RATE.clock_period
CODES = spicerun.CODES_32
QUADRANT = spicerun.UNITS_32
AVERAGE = 10e-6
TRIM_MID = 32
GRID = 5e-12
TIME_STEP = 20e-12

# The slicer inputs carry 60 fF of wire and eight slicers of about 8 fF a side.
SLICER_LOAD = "124f"
# The data clock's load beyond its slicer, as in lane32: demuxes, div2 and wire.
CKD_REST = "200f"
CKDB_REST = "188f"

# DAC search: every sixteenth code, then every code of the bracket, each step switching one bit
COARSE = 16

# pulse response
STEP_CURRENT = 1e-6
STEP_START = 2e-9
PULSE_SPAN = 12 * UI

# clock sweep over one quadrant, clear of its ends, where one pair carries no current
SWEPT = list(range(2, QUADRANT, 4))
FIRST_HOLD = 3e-9
HOLD = 2.5e-9
GUARD = 100e-12

# decision search at one code, D0 on ckd and D2 on ckdb
SEARCH_CODE = 18
PROBES = 4
ROUNDS = 3
APERTURE = (-40e-12, 160e-12)
EARLIEST = 1.5e-9
READ_AFTER = 0.9e-9


def postamp_instance():
    """The postamplifier as lane32 instantiates it."""
    return "postamp drive={pa_drive}"


def guesses(runner):
    """The front end's starting guesses, which name nodes inside the real cells only."""
    return "" if runner.standin_cells & {"tia", "bias", "pa_stage", "pa_dac"} else frontend.GUESSES


def gray_codes(base, count):
    """base plus count codes in Gray order, so each step switches one bit."""
    return [base + (index ^ (index >> 1)) for index in range(count)]


# DAC balance

def dac_run(runner, name, codes):
    """Slicer input at the average photocurrent for each of codes, in volts."""
    table = runner.folder / f"{name}.txt"
    levels, hold, window = frontend.code_steps(codes, 1)
    body = runner.head(f"slicer input balance, {name}") + guesses(runner)
    body += runner.frontend(f"ipd pdbias pdn dc {AVERAGE}\n")
    body += frontend.level_sources(runner.vdd, levels) + frontend.hold_sources(hold)
    body += runner.frontend_block(frontend.DAC_PINS, SLICER_LOAD, postamp_instance())
    body += runner.control("\n".join([f"dc vindex 0 {len(levels) - 1} 1", "let vout = v(sp) - v(sn)"]),
                           ["vout"], table)
    runner.run(name, body)
    values = lanemeas.read_table(table, ["v-sweep", "vout"])["vout"]
    if len(values) != len(window):
        raise BenchError(f"{name}: {len(values)} sweep points where {len(window)} were run")
    return values[window]


def dac_balance(runner):
    """The DAC code that balances the slicer input at the average photocurrent."""
    coarse = [COARSE * code for code in gray_codes(0, frontend.CODES // COARSE)] + [frontend.CODES - 1]
    values = dac_run(runner, "code_dac_coarse", coarse)
    order = np.argsort(coarse)
    low = int(lanemeas.sign_change(np.asarray(coarse)[order], values[order])[0])
    fine = gray_codes(low, min(COARSE, frontend.CODES - 1 - low)) + [min(low + COARSE, frontend.CODES - 1)]
    values = dac_run(runner, "code_dac_fine", fine)
    order = np.argsort(fine)
    return lanemeas.nearest_zero(np.asarray(fine)[order], values[order])


# pulse response

def step_current():
    """A 1 uA light step on the average, its edge centred on STEP_START, through 150 m of fibre."""
    stop = STEP_START + PULSE_SPAN + UI
    t = np.arange(0.0, stop + GRID / 2, GRID)
    light = stimulus.nrz([1], t, STEP_START, 80e-12, ui=UI, initial=0.0)
    light = stimulus.gaussian_lowpass(light, GRID, stimulus.fibre_sigma(RATE.fibre_loss_db))
    return t, AVERAGE - STEP_CURRENT / 2 + STEP_CURRENT * light


def pulse_centre(runner, dac_code):
    """Centre of the front end's one-UI pulse at the slicer input, after the bit's start, and its peak in mV/uA."""
    t, current = step_current()
    t, current = stimulus.simplify(t, current, STEP_CURRENT * 1e-3)
    table = runner.folder / "code_step.txt"
    body = runner.head("front end, step response") + guesses(runner)
    body += runner.frontend(stimulus.pwl_text(t, current, "ipd", "pdbias", "pdn"))
    body += "".join(f"vdac{bit} d{bit} 0 {runner.vdd if dac_code >> bit & 1 else 0}\n" for bit in range(8))
    body += runner.frontend_block(frontend.DAC_PINS, SLICER_LOAD, postamp_instance())
    body += runner.control(f"tran {GRID:.1e} {t[-1]:.4e}", ["v(sp)", "v(sn)"], table)
    runner.run("code_step", body)
    waves = lanemeas.read_table(table, ["time", "v(sp)", "v(sn)"])
    pulse, _ = frontend.pulse_from_step(waves["time"], waves["v(sp)"] - waves["v(sn)"], STEP_START,
                                        STEP_CURRENT * 1e6, GRID, UI, PULSE_SPAN)
    offsets = np.arange(len(pulse)) * GRID
    return lanemeas.pulse_centre(offsets, pulse), float(np.max(pulse)) * 1e3


# clock path

def bias_lines():
    return "\n".join([
        "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pi ib_pie vdda ib_ref2 vdda vssa bias",
        "xbias2 ib_ref2 vdda vdda vdda vdda vdda ib_ckd ib_ckq ib_cke ib_ckeq vdda vssa bias",
    ])


def clock_path(slicers):
    """Both data interpolators on pins p*, the data clock's cml2cmos and buffer, and its loads as in lane32.

    The quadrature interpolator shares the data interpolator's bias and is left unloaded.
    """
    pins = " ".join(f"p{pin}" for pin in picode.pin_order(QUADRANT))
    return "\n".join([
        bias_lines(),
        f"xpid c0p c0n c90p c90n {pins} pidp pidn ib_pi vddc vssc pi32",
        f"xpiq c90p c90n c0n c0p {pins} piqp piqn ib_pi vddc vssc pi32",
        "xc2cd pidp pidn ckd_in ib_ckd vddc vssc c2c",
        "xbufd ckd_in ckd ckdb vddc vssc clkbuf",
        slicers,
        f"cckd_rest ckd vssc {CKD_REST}",
        f"cckdb_rest ckdb vssc {CKDB_REST}",
    ]) + "\n"


def quiet_slicers():
    """D0 and D2 on a balanced input, their outputs on the demux's 10 fF."""
    return "\n".join([
        "vsp sp 0 {vdd - 0.29}",
        "vsn sn 0 {vdd - 0.29}",
        "xd0 sp sn ckd vssc vssc vssc vssc vssc vddc qd0 qd0b vddc vssc slicer",
        "xd2 sp sn ckdb vssc vssc vssc vssc vssc vddc qd2 qd2b vddc vssc slicer",
        "cqd0 qd0 vssc 10f",
        "cqd2 qd2 vssc 10f",
    ])


def select_sources(runner, schedule):
    """PWL select and sign lines holding each (code, until) of schedule in turn."""
    lines = []
    for pin in picode.pin_order(QUADRANT):
        levels = [picode.pins(code, QUADRANT)[pin] for code, _ in schedule]
        points = [(0.0, levels[0])]
        for index in range(1, len(schedule)):
            if levels[index] != levels[index - 1]:
                change = schedule[index - 1][1]
                points += [(change, levels[index - 1]), (change + 50e-12, levels[index])]
        text = " ".join(f"{time:.5e} {level * runner.vdd:.4f}" for time, level in points)
        lines.append(f"vp{pin} p{pin} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def transient(runner, name, stop, block, vectors):
    table = runner.folder / f"{name}.txt"
    body = runner.head(name) + runner.phase_clocks() + block
    body += runner.control(f"tran {TIME_STEP:.1e} {stop:.4e}", vectors, table)
    runner.run(name, body)
    return lanemeas.read_table(table, ["time"] + vectors)


def clock_sweep(runner):
    """Rising crossings of ckd and ckdb for each code of SWEPT, in seconds, from one run."""
    schedule, end = [], FIRST_HOLD
    for index, code in enumerate(SWEPT):
        if index:
            end += HOLD
        schedule.append((code, end))
    block = select_sources(runner, schedule) + clock_path(quiet_slicers())
    waves = transient(runner, "code_clock_sweep", end, block, ["v(ckd)", "v(ckdb)"])
    t = waves["time"]
    rising = clockruns.Crossings(t, waves["v(ckd)"], runner.vdd / 2)
    complement = clockruns.Crossings(t, waves["v(ckdb)"], runner.vdd / 2)
    ckd, ckdb = {}, {}
    for code, until in schedule:
        window = (until - GUARD - PERIOD, until - GUARD)
        ckd[code] = rising.last(True, *window, f"code {code} ckd")
        ckdb[code] = complement.last(True, *window, f"code {code} ckdb")
    return ckd, ckdb


# decision search

def probe_edges(first_crossing, count):
    """count clock crossings a period apart, the first at or after EARLIEST."""
    phase = first_crossing % PERIOD
    first = phase + PERIOD * np.ceil((EARLIEST - phase) / PERIOD)
    return first + PERIOD * np.arange(count)


class DecisionDeck:
    """The data clock at one code with D0 and D2 on stepped inputs, one run a search round."""

    def __init__(self, runner, ckd, ckdb):
        self.runner = runner
        self.edges = (probe_edges(ckd, PROBES), probe_edges(ckdb, PROBES))
        self.rounds = 0

    def block(self, steps):
        common = self.runner.vdd - 0.29
        sources = [clockruns.step_source(f"{slicer}{side}", f"{slicer}{side}", common, times)
                   for slicer, times in zip(("d0", "d2"), steps) for side in "pn"]
        slicers = "\n".join(sources + [
            "xd0 d0p d0n ckd vssc vssc vssc vssc vssc vddc qd0 qd0b vddc vssc slicer",
            "xd2 d2p d2n ckdb vssc vssc vssc vssc vssc vddc qd2 qd2b vddc vssc slicer",
            "cqd0 qd0 vssc 10f",
            "cqd2 qd2 vssc 10f",
        ])
        return select_sources(self.runner, [(SEARCH_CODE, 0.0)]) + clock_path(slicers)

    def __call__(self, offsets_d0, offsets_d2):
        steps = [edges + np.asarray(offsets) for edges, offsets in zip(self.edges, (offsets_d0, offsets_d2))]
        stop = max(edges[-1] for edges in self.edges) + READ_AFTER + 100e-12
        vectors = ["v(ckd)", "v(ckdb)", "v(d0p)", "v(d0n)", "v(d2p)", "v(d2n)", "v(qd0)", "v(qd2)"]
        self.rounds += 1
        waves = transient(self.runner, f"code_decision_{self.rounds}", stop, self.block(steps), vectors)
        return [self.read(waves, slicer, clock, times, offsets, predicted)
                for slicer, clock, times, offsets, predicted in zip(
                    ("d0", "d2"), ("ckd", "ckdb"), steps, (offsets_d0, offsets_d2), self.edges)]

    def read(self, waves, slicer, clock, steps, offsets, predicted):
        """Early flags of one slicer's probes, and each step's lag at its input behind its offset."""
        t = waves["time"]
        vdd = self.runner.vdd
        edges = clockruns.Crossings(t, waves[f"v({clock})"], vdd / 2)
        data = clockruns.Crossings(t, waves[f"v({slicer}p)"] - waves[f"v({slicer}n)"], 0.0)
        q = waves[f"v(q{slicer})"]
        decisions, lags = [], []
        for step, offset, level, expected in zip(steps, offsets, clockruns.new_levels(len(steps)), predicted):
            edge = edges.nearest(True, expected, f"{slicer} clock", tolerance=PERIOD / 4)
            crossing = data.nearest(level > 0, step + 30e-12, f"{slicer} input", tolerance=60e-12)
            value = float(np.interp(edge + READ_AFTER, t, q))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise BenchError(f"{slicer} has not decided {READ_AFTER * 1e12:.0f} ps after its clock edge")
            decisions.append(value > vdd / 2)
            lags.append(crossing - edge - offset)
        return clockruns.outcomes(decisions, len(steps)), lags


def decision_delays(runner, ckd, ckdb):
    """Delay from the rising crossing of a slicer's own clock to its decision, for D0 and D2, in seconds."""
    deck = DecisionDeck(runner, ckd[SEARCH_CODE], ckdb[SEARCH_CODE])
    return clockruns.search(deck, [APERTURE, APERTURE], rounds=ROUNDS, probes=PROBES)


# codes

def search(runner, report=print):
    """DAC and interpolator codes at the runner's corner, with trims at mid-code.

    Also returns the decision delays after the rising crossings of ckd and ckdb, which place
    the lane's own instants. report gets the figures of the runs as `name = value` lines.
    """
    started = clockruns.cpu_seconds()
    dac = dac_balance(runner)
    centre, peak = pulse_centre(runner, dac)
    ckd, ckdb = clock_sweep(runner)
    delay_rise, delay_fall = decision_delays(runner, ckd, ckdb)
    # D0's instants, bit boundaries of the stimulus at spicerun's start of 2 ns
    instants = [ckd[code] + delay_rise for code in SWEPT]
    code = lanemeas.code_at_instant(SWEPT, instants, 2e-9 + centre, UI, QUADRANT, CODES)
    figures = {
        "pulse_centre_ps": centre * 1e12,
        "pulse_peak_mv_per_ua": peak,
        "decision_after_clock_rise_ps": delay_rise * 1e12,
        "decision_after_clock_fall_ps": delay_fall * 1e12,
        "code_runs_cpu_s": clockruns.cpu_seconds() - started,
    }
    for name, value in figures.items():
        report(f"{name} = {value:.2f}")
    codes = {"dac": dac, "pi": code}
    codes.update({f"trim{slicer}": TRIM_MID for slicer in range(4)})
    return codes, (delay_rise, delay_fall)
