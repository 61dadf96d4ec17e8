#!/usr/bin/env python3
"""Quelor lane bench: PRBS7 from the fibre to rx_bits on transistors, at one corner, on the model's codes."""

import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from quelor import frontend, lanemeas, modelrun, picode, spicerun, stimulus, supplyruns  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402

UI = stimulus.UI
BIT_RATE = 1.0 / UI
PERIOD = 2 * UI

AVERAGE = 10e-6
SWING = 10e-6
START = 2e-9
# longer than the lane's latency from photocurrent to rx_bits, about 5 ns
SETTLE = 8e-9
COMPARED = 254
CODE_FIGURES = ["dac_code", "trim_d0", "trim_d1", "pi_data_code", "pi_edge_code", "margin_mv"]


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
        return self.head("operating point") + self.frontend(f"ipd pdbias pdn dc {AVERAGE}\n") + self.clocks() + block

    def clocks(self):
        return self.smooth_clocks()

    def transient(self, name, bits, stop, block, vectors):
        return super().transient(name, bits, stop, block, vectors, AVERAGE, SWING, START)


def reported(lines, name):
    """The value of `name = value` among the block runs' report lines."""
    found = [line.split("=", 1)[1] for line in lines if re.fullmatch(rf"{name} = \S+", line)]
    if len(found) != 1:
        raise BenchError(f"the block runs reported {len(found)} values of {name}")
    return float(found[0])


def parse_codes(text):
    """DAC, interpolator and trim codes from dac=D,pi=C,trim0=T0,trim1=T1."""
    try:
        codes = dict(item.split("=") for item in text.split(","))
        values = {name: int(codes.pop(name)) for name in ("dac", "pi", "trim0", "trim1")}
    except (KeyError, ValueError) as error:
        raise BenchError(f"--codes needs dac=D,pi=C,trim0=T0,trim1=T1, not {text!r}") from error
    if codes:
        raise BenchError(f"--codes has unknown items {', '.join(codes)}")
    return values


def model_codes(runner):
    """Block runs at the corner, then the logic on the model finds the codes and predicts the eye."""
    lines = []

    def report(line):
        print(line)
        lines.append(line)

    items = frontend.model_parameters(runner, report=report)
    params = modelrun.write_parameters(items, [runner.folder / "params.txt"], runner.source)
    found = modelrun.run("codes", ["--params", params], CODE_FIGURES)
    codes = {"dac": int(found["dac_code"]), "pi": int(found["pi_data_code"]),
             "trim0": int(found["trim_d0"]), "trim1": int(found["trim_d1"])}
    hold = ",".join(f"{name}={value}" for name, value in codes.items())
    eye = modelrun.run("eye", ["--params", params, "--hold", hold, "--noise", "off", "--jitter", "off"], ["eye_mv"])
    prediction = {
        "margin_mv": found["margin_mv"],
        "eye_mv": eye["eye_mv"],
        "instant_rise": items["instant_rise_ps"][codes["pi"]] * 1e-12,
        "instant_fall": items["instant_fall_ps"][codes["pi"]] * 1e-12,
        "delay_rise": reported(lines, "decision_delay_rise_ps") * 1e-12,
        "delay_fall": reported(lines, "decision_delay_fall_ps") * 1e-12,
    }
    return codes, prediction


def replay(lane, words, sent):
    """rx_bits words and the sent bits through the Verilated deserialiser."""
    rx_path = lane.folder / "replay_rx.txt"
    sent_path = lane.folder / "replay_sent.txt"
    rx_path.write_text("".join(f"{int(word)}\n" for word in words))
    sent_path.write_text("".join(f"{int(bit)}\n" for bit in sent))
    names = ["replay_bits", "replay_errors", "replay_edge_checked", "replay_edge_errors"]
    figures = modelrun.run("replay", ["--rx", rx_path, "--sent", sent_path], names)
    return {name: figures[name] for name in names}


VECTORS = [f"v(rx{bit})" for bit in range(8)] + [
    "v(clk500)", "v(xlane.sp)", "v(xlane.sn)", "v(xlane.ckd)", "v(xlane.cke)", "v(xlane.pidp)", "v(xlane.pidn)",
    "v(xlane.tia_out)", "v(xlane.tia_ref)", "v(vdda)", "v(vssa)", "v(vddc)", "v(vssc)", "i(vboarda)", "i(vboardc)"]


def lane_run(lane, name, bits, stop, block):
    """The lane transient, its CPU seconds, and the rx_bits words after settling compared with bits."""
    waves = lane.transient(name, bits, stop, block, VECTORS)
    _, words = lanemeas.words_at(waves["time"], [waves[f"v(rx{bit})"] for bit in range(8)], waves["v(clk500)"],
                                 lane.vdd / 2, START + SETTLE)
    received = lanemeas.data_bits(words)
    if len(received) < COMPARED:
        raise BenchError(f"only {len(received)} bits after settling in {name}")
    _, errors = lanemeas.align(received, bits)
    return waves, lane.cpu_seconds[name], words, received, errors


def ripple_mvpp(waves, start, stop):
    """Peak-to-peak of each on-chip supply against its own ground, mV."""
    return {name: 1e3 * lanemeas.peak_to_peak(waves["time"], waves[f"v({name})"] - waves[f"v({ground})"],
                                              start, stop)
            for name, ground in supplyruns.GROUNDS.items()}


def most_sensitive(lane, codes):
    """Frequency at which the lane's front end is most sensitive to either board supply, at its codes."""
    _, transfers = supplyruns.ac_runs(lane, RIPPLE_PER_DECADE, impedance=False, codes=codes)
    frequency, sensitivity = supplyruns.sensitivities(transfers)
    peaks = {name: supplyruns.peak(frequency, values) for name, values in sensitivity.items()}
    for name, (value, hertz) in peaks.items():
        print(f"ripple_psr_{name}_ua_per_mv = {value:.4f}")
        print(f"ripple_psr_{name}_freq_mhz = {hertz / 1e6:.2f}")
    return supplyruns.worst(peaks)[2]


def eye_at(waves, prediction, bits, stop, level):
    """Inner eye at the slicer input and, with a prediction, the decision instants' residuals.

    With a prediction the instants are the data interpolator's crossings plus the measured delay
    to the decision, and without one the data clock's crossings.
    """
    t = waves["time"]
    vdiff = waves["v(xlane.sp)"] - waves["v(xlane.sn)"]
    settled = (START + SETTLE, stop - 2 * UI)
    residuals = None
    if prediction:
        mixer = waves["v(xlane.pidp)"] - waves["v(xlane.pidn)"]
        rising = lanemeas.crossings(t, mixer, 0.0, rising=True) + prediction["delay_rise"]
        falling = lanemeas.crossings(t, mixer, 0.0, rising=False) + prediction["delay_fall"]
        rising = rising[(rising > settled[0]) & (rising < settled[1])]
        falling = falling[(falling > settled[0]) & (falling < settled[1])]
        residuals = np.concatenate([lanemeas.residuals(rising, START, prediction["instant_rise"], UI),
                                    lanemeas.residuals(falling, START, prediction["instant_fall"], UI)])
        instants = np.concatenate([rising, falling])
    else:
        ckd = waves["v(xlane.ckd)"]
        instants = np.concatenate([lanemeas.crossings(t, ckd, level, rising=True),
                                   lanemeas.crossings(t, ckd, level, rising=False)])
        instants = instants[(instants > settled[0]) & (instants < settled[1])]
    return lanemeas.eye_height(instants, t, vdiff, bits), residuals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="cells replaced by tests/standins, comma separated")
    parser.add_argument("--edge-equals-data", action="store_true",
                        help="give the edge interpolator the data code and check every E bit equals its D bit")
    parser.add_argument("--codes", help="dac=D,pi=C,trim0=T0,trim1=T1: use these codes and skip the block "
                                        "runs and the model's codes and eye (for stand-in runs)")
    args = parser.parse_args()

    env = environment()
    standins = [name for name in args.standins.split(",") if name]
    lane = Lane(env, standins)

    if args.codes:
        codes, prediction = parse_codes(args.codes), None
    else:
        # block runs carry the on-chip supply network themselves
        codes, prediction = model_codes(spicerun.Runner(env, standins))
    data_code = codes["pi"]
    edge_code = data_code if args.edge_equals_data else (data_code + 16) % picode.CODES
    print(f"dac_code = {codes['dac']}")
    print(f"pi_data_code = {data_code}")
    print(f"pi_edge_code = {edge_code}")
    print(f"trim_d0 = {codes['trim0']}")
    print(f"trim_d1 = {codes['trim1']}")

    # four data bits a clk500 period, one lost to the D1 lag, and two words to spare
    words = (COMPARED + 1) // 4 + 3
    count = int(round((SETTLE + words * 2 * PERIOD) / UI))
    bits = stimulus.prbs7(count)
    stop = START + count * UI
    block = lane.codes(data_code, edge_code, codes["dac"], [codes["trim0"], codes["trim1"]]) + lane.instance()

    # at ss the ripple lane runs beside the quiet one, at the front end's most sensitive frequency
    rippled = None
    if lane.corner == "ss":
        frequency = most_sensitive(lane, codes)
        rippled = Lane(env, standins)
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
    level = lane.vdd / 2
    print(f"errors = {errors}")
    print(f"bits = {len(received)}")

    eye, residuals = eye_at(waves, prediction, bits, stop, level)
    print(f"eye_mv = {eye * 1e3:.2f}")
    if prediction:
        print(f"eye_model_mv = {prediction['eye_mv']:.2f}")
        print(f"eye_error_pct = {100 * abs(prediction['eye_mv'] - eye * 1e3) / (eye * 1e3):.2f}")
        print(f"margin_mv = {prediction['margin_mv']:.2f}")
        print(f"phase_error_ps = {np.mean(residuals) * 1e12:.1f}")
        print(f"phase_error_max_ps = {np.max(np.abs(residuals)) * 1e12:.1f}")

    # both board supplies at the corner's vdd
    drawn = -(waves["i(vboarda)"] + waves["i(vboardc)"])
    energy = lanemeas.energy_pj_per_bit(t, drawn, lane.vdd, START + SETTLE, stop, BIT_RATE)
    print(f"energy_pj_per_bit = {energy:.3f}")
    for name, value in ripple_mvpp(waves, START + SETTLE, stop).items():
        print(f"ripple_{name}_mvpp = {value:.2f}")
    print(f"cpu_s_per_bit = {cpu / count:.3f}")
    if args.edge_equals_data:
        mismatches = sum(int(d != e) for d, e in zip(received, lanemeas.edge_bits(words)))
        print(f"edge_mismatches = {mismatches}")

    for name, value in replay(lane, words, bits).items():
        print(f"{name} = {modelrun.number_text(value)}")

    if rippled:
        waves, _, _, received, errors = ripple_run.result()
        print(f"ripple_freq_mhz = {frequency / 1e6:.2f}")
        print(f"ripple_errors = {errors}")
        print(f"ripple_bits = {len(received)}")
        print(f"ripple_eye_mv = {eye_at(waves, prediction, bits, stop, lane.vdd / 2)[0] * 1e3:.2f}")
        for name, value in ripple_mvpp(waves, START + SETTLE, stop).items():
            print(f"ripple_lane_{name}_mvpp = {value:.2f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lanemeas.MeasurementError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
