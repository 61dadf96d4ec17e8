#!/usr/bin/env python3
"""Quelor lane bench: PRBS7 from the fibre to rx_bits on transistors, at one corner and rate.

The codes come from the logic on the model with the corner's committed parameter set, or at
3.2 Gb/s from block runs alone with --block-codes.
"""

import argparse
import importlib.util
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from quelor import coderuns, lanemeas, modelrun, paramsets, picode, slicerruns, spicerun, stimulus, supplyruns  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402

UI = stimulus.UI

AVERAGE = 10e-6
SWING = 10e-6
# the quarter-rate lane's rows are at 16 uApp
SWINGS = {"2": SWING, "3.2": 16e-6}
START = 2e-9
# longer than the lane's latency from photocurrent to rx_bits, about 5 ns
SETTLE = 8e-9
COMPARED = 254
CODE_FIGURES = ["dac_code", "pi_data_code", "margin_mv"]


# trims step from mid-code to their codes here, long before the photocurrent starts
TRIM_STEP = 1e-9
TRIM_EDGE = 100e-12
TRIM_LINE = re.compile(r"^(vtd(\d+)_(\d+) td\2_\3 0) (\S+)$", re.MULTILINE)


def trims_from_mid(block, vdd, step=TRIM_STEP, edge=TRIM_EDGE):
    """Trim sources that hold mid-code at t = 0 and step to their codes at `step`.

    The quarter-rate lane's operating point fails with unequal trims on its eight slicers, and
    converges with every trim at mid-code, so the operating point is solved there.
    """
    mid = {bit: (vdd if bit == 5 else 0.0) for bit in range(6)}

    def source(match):
        name, bit, level = match.group(1), int(match.group(3)), float(match.group(4))
        if abs(level - mid[bit]) < 1e-9:
            return match.group(0)
        return f"{name} pwl(0 {mid[bit]:g} {step:.4g} {mid[bit]:g} {step + edge:.4g} {level:g})"

    if not TRIM_LINE.search(block):
        raise BenchError("no trim sources in the lane's code block")
    return TRIM_LINE.sub(source, block)


class Layout:
    """Word clock, rx_bits and data clocks of one rate.

    Slicers are given in sampling order as (older, newer, lag) of their rx_bits positions and
    their lag in data-clock periods. Each data slicer samples on the rising crossing of its
    own clock, and its decision follows the crossing by the delay of its clock's sense
    (ckd's for the true clocks, ckdb's for the complements).
    """

    def __init__(self, word_clock, width, data, edge, clocks):
        self.word_clock = word_clock
        self.width = width
        self.data = data
        self.edge = edge
        self.clocks = clocks


LAYOUTS = {
    "2": Layout("clk500", 8, [(0, 1, 0), (2, 3, lanemeas.D1_LAG)], [(4, 5, 0), (6, 7, lanemeas.D1_LAG)],
                [("ckd", 0), ("ckdb", 1)]),
    # rx_bits by slicer, D0 D1 D2 D3 E0 E1 E2 E3; E2, D3 and E3 go through the falling edge first
    "3.2": Layout("clk400", 16, [(0, 1, 0), (2, 3, 0), (4, 5, 0), (6, 7, 1)],
                  [(8, 9, 0), (10, 11, 0), (12, 13, 1), (14, 15, 1)],
                  [("ckd", 0), ("ckq", 0), ("ckdb", 1), ("ckqb", 1)]),
}


# ripple lane at ss, sinusoidal on both board supplies
RIPPLE_AMPLITUDE = 10e-3
RIPPLE_PER_DECADE = 20


class Lane(supplyruns.LaneRunner):
    onchip = False
    # board sources of the next deck; None keeps them at dc
    board = None
    nodeset = ""

    def head(self, title, board=None):
        return super().head(title, board or self.board) + self.nodeset

    def operating_deck(self, block):
        """The transient's deck at its first instant: photocurrent at its average, clocks at mid-level."""
        body = self.head("operating point") + self.frontend(f"ipd pdbias pdn dc {AVERAGE}\n") + self.clocks() + block
        return body + (quarter_guesses(self) if self.rate.name != "2" else "")

    def clocks(self):
        return self.smooth_clocks() if self.rate.name == "2" else self.phase_clocks()

    def transient(self, name, bits, stop, block, vectors):
        return super().transient(name, bits, stop, block, vectors, AVERAGE, SWINGS[self.rate.name], START)

    @property
    def layout(self):
        return LAYOUTS[self.rate.name]


def quarter_guesses(lane):
    """The front end's starting guesses on the lane's own nodes, and every cml2cmos output low.

    Without them the quarter-rate lane's operating point at tt failed in every stepping method
    (doc/notes/lane32-operating-point.md).
    """
    guesses = re.sub(r"v\((?!iref\)|pad\))", "v(xlane.", coderuns.guesses(lane))
    clocks = " ".join(f"v(xlane.xclocks.{name}_in)=0" for name in ("ckd", "ckq", "cke", "ckeq"))
    return guesses + f".nodeset {clocks}\n"


def parse_codes(text, trims=2):
    """DAC, interpolator and trim codes from dac=D,pi=C,trim0=T0,trim1=T1 (and trim2, trim3 with four trims)."""
    names = ["dac", "pi"] + [f"trim{slicer}" for slicer in range(trims)]
    try:
        codes = dict(item.split("=") for item in text.split(","))
        values = {name: int(codes.pop(name)) for name in names}
    except (KeyError, ValueError) as error:
        form = ",".join(f"{name}={name[0].upper()}{name[4:]}" for name in names)
        raise BenchError(f"--codes needs {form}, not {text!r}") from error
    if codes:
        raise BenchError(f"--codes has unknown items {', '.join(codes)}")
    return values


def model_codes(params, rate, trims=2):
    """The logic on the model at the corner's parameter set finds the codes and predicts the eye."""
    # the lane's own swing, 16 uApp at 3.2 Gb/s where the model's default is 10
    stimulus_options = ["--amplitude-ua", f"{SWINGS[rate.name] * 1e6:g}"]
    found = modelrun.run("codes", ["--params", params, *stimulus_options],
                         CODE_FIGURES + [f"trim_d{slicer}" for slicer in range(trims)])
    codes = {"dac": int(found["dac_code"]), "pi": int(found["pi_data_code"])}
    codes.update({f"trim{slicer}": int(found[f"trim_d{slicer}"]) for slicer in range(trims)})
    hold = ",".join(f"{name}={value}" for name, value in codes.items())
    eye = modelrun.run("eye", ["--params", params, *stimulus_options, "--hold", hold, "--noise", "off", "--jitter", "off"],
                       ["eye_mv"])
    items = modelrun.read_parameters(params, ["instant_rise_ps", "instant_fall_ps", "decision_rise_ps",
                                              "decision_fall_ps"])
    if not 0 <= codes["pi"] < len(items["instant_rise_ps"]) == len(items["instant_fall_ps"]):
        raise BenchError(f"interpolator code {codes['pi']} lies outside the parameter set's instants")
    return codes, {
        "margin_mv": found["margin_mv"],
        "eye_mv": eye["eye_mv"],
        "instant_rise": items["instant_rise_ps"][codes["pi"]] * 1e-12,
        "instant_fall": items["instant_fall_ps"][codes["pi"]] * 1e-12,
        "delay_rise": items["decision_rise_ps"][0] * 1e-12,
        "delay_fall": items["decision_fall_ps"][0] * 1e-12,
    }


def replay(lane, words, sent):
    """rx_bits words and the sent bits through the Verilated deserialiser of the lane's rate."""
    rx_path = lane.folder / "replay_rx.txt"
    sent_path = lane.folder / "replay_sent.txt"
    rx_path.write_text("".join(f"{int(word)}\n" for word in words))
    sent_path.write_text("".join(f"{int(bit)}\n" for bit in sent))
    names = ["replay_bits", "replay_errors", "replay_edge_checked", "replay_edge_errors"]
    arguments = ["--rx", rx_path, "--sent", sent_path]
    if lane.rate.name != "2":
        arguments += ["--rate", lane.rate.name]
    figures = modelrun.run("replay", arguments, names)
    return {name: figures[name] for name in names}


def vectors(layout):
    names = [f"v(rx{bit})" for bit in range(layout.width)] + [f"v({layout.word_clock})", "v(xlane.sp)", "v(xlane.sn)"]
    names += [f"v(xlane.{clock})" for clock, _ in layout.clocks]
    names += [f"v(xlane.qd{slicer})" for slicer in range(len(layout.data))]
    if layout.word_clock == "clk500":
        names += ["v(xlane.cke)", "v(xlane.pidp)", "v(xlane.pidn)"]
    else:
        names += [f"v(xlane.{clock})" for clock in SPACING_CLOCKS if clock not in dict(layout.clocks)]
    return names + ["v(xlane.tia_out)", "v(xlane.tia_ref)", "v(vdda)", "v(vssa)", "v(vddc)", "v(vssc)",
                    "i(vboarda)", "i(vboardc)"]


def lane_run(lane, name, bits, stop, block):
    """The lane transient, its CPU seconds, and the rx_bits words after settling compared with bits."""
    layout = lane.layout
    waves = lane.transient(name, bits, stop, block, vectors(layout))
    _, words = lanemeas.words_at(waves["time"], [waves[f"v(rx{bit})"] for bit in range(layout.width)],
                                 waves[f"v({layout.word_clock})"], lane.vdd / 2, START + SETTLE)
    received = lanemeas.serial(words, layout.data)
    if len(received) < COMPARED:
        raise BenchError(f"only {len(received)} bits after settling in {name}")
    _, errors = lanemeas.align(received, bits)
    return waves, lane.cpu_seconds[name], words, received, errors


def ripple_mvpp(waves, start, stop):
    """Peak-to-peak of each on-chip supply against its own ground, mV."""
    return {name: 1e3 * lanemeas.peak_to_peak(waves["time"], waves[f"v({name})"] - waves[f"v({ground})"],
                                              start, stop)
            for name, ground in supplyruns.GROUNDS.items()}


def ripple_frequency(lane, codes, params, standins=()):
    """The ripple lane's frequency and the model's eye there.

    The AC runs at the lane's codes give each board supply's gain to vddc and its transfer to the
    slicer input, referred to the input. The model then runs its eye under the board ripple at a
    few candidates, the front end's most sensitive frequency and vddc's peak among them, and the
    frequency with the smallest eye is taken. Without a parameter file the front end's most
    sensitive frequency is taken and no eye comes back.
    """
    held = dict(codes)
    runner = lane
    if lane.rate.name != "2":
        # The quarter-rate lane's held-clock operating point fails at unequal trims, as its
        # transient's does, and at the logic's interpolator code at ss it fell through every
        # stepping method. So the AC runs hold the trims at mid-code, which act inside the slicers
        # and move nothing on the supplies or on sp and sn, and start from the supply bench's short
        # run that brings the held clocks up.
        held.update({name: slicerruns.TRIM_MID for name in held if name.startswith("trim")})
        runner = supply_bench().QuarterRunner(lane.env, standins, rate=lane.rate)
    _, transfers = supplyruns.ac_runs(runner, RIPPLE_PER_DECADE, impedance=False, codes=held)
    frequency, sensitivity = supplyruns.sensitivities(transfers, complex_values=True)
    _, gains = supplyruns.vddc_gains(transfers)
    peaks = {name: supplyruns.peak(frequency, abs(values)) for name, values in sensitivity.items()}
    for name, (value, hertz) in peaks.items():
        print(f"ripple_psr_{name}_ua_per_mv = {value:.4f}")
        print(f"ripple_psr_{name}_freq_mhz = {hertz / 1e6:.2f}")
    for name, values in gains.items():
        value, hertz = supplyruns.peak(frequency, abs(values))
        print(f"ripple_gain_{name} = {value:.3f}")
        print(f"ripple_gain_{name}_mhz = {hertz / 1e6:.2f}")
    sensitive = supplyruns.worst(peaks)[2]
    if params is None:
        return sensitive, None

    resonance = supplyruns.peak(frequency, abs(gains["both"]))[1]
    hold = ",".join(f"{name}={value}" for name, value in codes.items())
    swing = ["--amplitude-ua", f"{SWINGS[lane.rate.name] * 1e6:g}"]
    candidates = supplyruns.ripple_candidates(frequency, [sensitive, resonance])

    def eye(hertz, transfer):
        number = candidates.index(hertz) + 1
        index = supplyruns.nearest_index(frequency, hertz)
        print(f"candidate{number}_mhz = {hertz / 1e6:.2f}")
        for name in supplyruns.SUPPLIES:
            print(f"candidate{number}_gain_{name} = {abs(gains[name][index]):.4f}")
            print(f"candidate{number}_gain_{name}_deg = {supplyruns.phase_deg(gains[name][index]):.1f}")
            print(f"candidate{number}_psr_{name}_ua_per_mv = {abs(sensitivity[name][index]):.4f}")
            print(f"candidate{number}_psr_{name}_deg = {supplyruns.phase_deg(sensitivity[name][index]):.1f}")
        options = supplyruns.ripple_options(2e3 * RIPPLE_AMPLITUDE, hertz, transfer)
        value = modelrun.run("eye", ["--params", params, *swing, "--hold", hold, "--noise", "off", "--jitter", "off",
                                     *options], ["eye_mv"])["eye_mv"]
        print(f"candidate{number}_eye_model_mv = {value:.2f}")
        return value

    return supplyruns.choose_ripple(frequency, gains, sensitivity, candidates, eye)


def supply_bench():
    spec = importlib.util.spec_from_file_location("supply_bench", ROOT / "benches" / "supply.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def settled(times, stop):
    times = np.asarray(times)
    return times[(times > START + SETTLE) & (times < stop - 2 * UI)]


def clock_crossings(waves, layout, level, stop):
    """Rising crossings of each data slicer's own clock in the settled window, by clock name."""
    return {clock: settled(lanemeas.crossings(waves["time"], waves[f"v(xlane.{clock})"], level, rising=True), stop)
            for clock, _ in layout.clocks}


def clock_jitter(waves, layout, level, stop, period):
    """Peak-to-peak deviation of ckd's and ckdb's crossings from their own grids, in seconds."""
    crossings = clock_crossings(waves, layout, level, stop)
    return lanemeas.clock_jitter([crossings["ckd"], crossings["ckdb"]], period)


# the quarter-rate lane's eight slicer clocks in sampling order, D0 E0 D1 E1 D2 E2 D3 E3
SPACING_CLOCKS = ("ckd", "cke", "ckq", "ckeq", "ckdb", "ckeb", "ckqb", "ckeqb")


def clock_spacing(waves, level, stop, period):
    """Largest error of the eight clocks' settled rising crossings from their places, in seconds."""
    return lanemeas.clock_spacing([settled(lanemeas.crossings(waves["time"], waves[f"v(xlane.{clock})"], level), stop)
                                   for clock in SPACING_CLOCKS], period)


def eye_at(waves, layout, delays, prediction, bits, stop, level, ui):
    """Inner eye at the slicer input at the data slicers' decision instants, and their residuals.

    Each instant is a rising crossing of the slicer's own clock plus the decision delay of
    that clock's sense (none for stand-ins). With a prediction the residuals against the
    model's instants come back too.
    """
    t = waves["time"]
    vdiff = waves["v(xlane.sp)"] - waves["v(xlane.sn)"]
    crossings = clock_crossings(waves, layout, level, stop)
    instants = {clock: crossings[clock] + delays[sense] for clock, sense in layout.clocks}
    residuals = None
    if prediction:
        residuals = np.concatenate([lanemeas.residuals(instants["ckd"], START, prediction["instant_rise"], ui),
                                    lanemeas.residuals(instants["ckdb"], START, prediction["instant_fall"], ui)])
    return lanemeas.eye_height(np.concatenate(list(instants.values())), t, vdiff, bits), residuals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", default="2", choices=list(stimulus.RATES), help="bit rate in Gb/s")
    parser.add_argument("--standins", default="", help="cells replaced by tests/standins, comma separated")
    parser.add_argument("--edge-equals-data", action="store_true",
                        help="give the edge interpolator the data code and check every E bit equals its D bit "
                             "(2 Gb/s)")
    parser.add_argument("--codes", help="dac=D,pi=C,trim0=T0,trim1=T1 (and trim2, trim3 at 3.2 Gb/s): use these "
                                        "codes and skip the block runs and the model's codes and eye (for "
                                        "stand-in runs)")
    parser.add_argument("--block-codes", action="store_true",
                        help="at 3.2 Gb/s take the codes from block runs alone (DAC at balance, interpolator "
                             "at the pulse's centre, trims at mid-code) instead of the logic on the model")
    parser.add_argument("--params", type=pathlib.Path,
                        help="model parameter file of the corner (default: the committed set of the rate, which must "
                             "match the present sources)")
    parser.add_argument("--time-step", type=float, default=spicerun.TIME_STEP, metavar="SECONDS",
                        help="step cap of the lane transients (default %(default)g)")
    args = parser.parse_args()

    rate = stimulus.rate(args.rate)
    quarter = rate.name != "2"
    if quarter and args.edge_equals_data:
        raise BenchError("--edge-equals-data needs the two interpolator codes of the 2 Gb/s lane")
    if args.block_codes and not quarter:
        raise BenchError("--block-codes is for the 3.2 Gb/s lane")
    env = environment()
    standins = [name for name in args.standins.split(",") if name]
    if args.time_step <= 0:
        raise BenchError(f"--time-step must be positive, not {args.time_step:g}")
    lane = Lane(env, standins, rate)
    lane.time_step = args.time_step
    layout = lane.layout
    ui = rate.ui
    period = rate.clock_period

    delays = (0.0, 0.0)
    prediction = None
    params = args.params
    if args.codes:
        codes = parse_codes(args.codes, len(layout.data))
    elif args.block_codes:
        codes, delays = coderuns.search(spicerun.Runner(env, standins, rate))
    else:
        params = params or paramsets.committed(rate, lane.corner)
        codes, prediction = model_codes(params, rate, len(layout.data))
        delays = (prediction["delay_rise"], prediction["delay_fall"])
    data_code = codes["pi"]
    edge_code = data_code if args.edge_equals_data or quarter else (data_code + 16) % picode.CODES
    print(f"dac_code = {codes['dac']}")
    print(f"pi_data_code = {data_code}")
    print(f"pi_edge_code = {edge_code}")
    for slicer in range(len(layout.data)):
        print(f"trim_d{slicer} = {codes[f'trim{slicer}']}")

    # data bits of a word, less those lost to the lags, and two words to spare
    words = (COMPARED + 1) // (2 * rate.bits_per_period) + 3
    count = int(round((SETTLE + words * 2 * period) / ui))
    bits = stimulus.prbs7(count)
    stop = START + count * ui
    if quarter:
        block = trims_from_mid(lane.lane_codes(codes), lane.vdd) + lane.instance()
    else:
        block = lane.codes(data_code, edge_code, codes["dac"], [codes["trim0"], codes["trim1"]]) + lane.instance()

    # at ss the ripple lane runs beside the quiet one, at the frequency where the model finds the eye smallest
    rippled = None
    if lane.corner == "ss":
        frequency, ripple_model = ripple_frequency(lane, codes, params, standins)
        rippled = Lane(env, standins, rate)
        rippled.time_step = args.time_step
        ripple = f"sin({{vdd}} {RIPPLE_AMPLITUDE:g} {frequency:.6e})"
        rippled.board = {"a": f"dc {{vdd}} {ripple}", "c": f"dc {{vdd}} {ripple}"}

    nodeset = supplyruns.operating_point(lane, "lane_op", lane.operating_deck(block))
    lane.nodeset = nodeset
    with ThreadPoolExecutor(2) as pool:
        quiet_run = pool.submit(lane_run, lane, "lane", bits, stop, block)
        if rippled:
            rippled.nodeset = nodeset
            ripple_run = pool.submit(lane_run, rippled, "lane_ripple", bits, stop, block)
    waves, cpu, words, received, errors = quiet_run.result()
    t = waves["time"]
    # the deck's stop is printed to five digits, and the last time point can fall short by a rounding
    stop = min(stop, float(t[-1]))
    level = lane.vdd / 2
    print(f"errors = {errors}")
    print(f"bits = {len(received)}")

    eye, residuals = eye_at(waves, layout, delays, prediction, bits, stop, level, ui)
    print(f"eye_mv = {eye * 1e3:.2f}")
    if prediction:
        print(f"eye_model_mv = {prediction['eye_mv']:.2f}")
        print(f"eye_error_pct = {100 * abs(prediction['eye_mv'] - eye * 1e3) / (eye * 1e3):.2f}")
        print(f"margin_mv = {prediction['margin_mv']:.2f}")
        print(f"phase_error_ps = {np.mean(residuals) * 1e12:.1f}")
        print(f"phase_error_max_ps = {np.max(np.abs(residuals)) * 1e12:.1f}")

    # both board supplies at the corner's vdd
    drawn = -(waves["i(vboarda)"] + waves["i(vboardc)"])
    energy = lanemeas.energy_pj_per_bit(t, drawn, lane.vdd, START + SETTLE, stop, rate.bit_rate)
    print(f"energy_pj_per_bit = {energy:.3f}")
    for name, value in ripple_mvpp(waves, START + SETTLE, stop).items():
        print(f"ripple_{name}_mvpp = {value:.2f}")
    print(f"clock_jitter_ps = {clock_jitter(waves, layout, level, stop, period) * 1e12:.2f}")
    if layout.word_clock == "clk400":
        print(f"spacing_ps = {clock_spacing(waves, level, stop, period) * 1e12:.2f}")
    print(f"cpu_s_per_bit = {cpu / count:.3f}")
    if args.edge_equals_data:
        mismatches = sum(int(d != e) for d, e in zip(received, lanemeas.serial(words, layout.edge)))
        print(f"edge_mismatches = {mismatches}")

    for name, value in replay(lane, words, bits).items():
        print(f"{name} = {modelrun.number_text(value)}")

    if rippled:
        waves, _, _, received, errors = ripple_run.result()
        print(f"ripple_freq_mhz = {frequency / 1e6:.2f}")
        print(f"ripple_errors = {errors}")
        print(f"ripple_bits = {len(received)}")
        ripple_eye = eye_at(waves, layout, delays, prediction, bits, stop, level, ui)[0] * 1e3
        print(f"ripple_eye_mv = {ripple_eye:.2f}")
        if ripple_model is not None:
            print(f"ripple_eye_model_mv = {ripple_model:.2f}")
            print(f"ripple_eye_error_pct = {100 * abs(ripple_model - ripple_eye) / ripple_eye:.2f}")
        for name, value in ripple_mvpp(waves, START + SETTLE, stop).items():
            print(f"ripple_lane_{name}_mvpp = {value:.2f}")
        print(f"ripple_clock_jitter_ps = {clock_jitter(waves, layout, level, stop, period) * 1e12:.2f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lanemeas.MeasurementError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
