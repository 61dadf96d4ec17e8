#!/usr/bin/env python3
"""Datasheet curves from the model, recorded as JSON and plotted from the record.

usage: curves.py {sensitivity,jtol,bathtub} [--corner C] --out RECORD.json
       curves.py {plot-sensitivity,plot-jtol,plot-bathtub} RECORD.json [RECORD.json ...] OUTPUT.png
"""

import argparse
import json
import math
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from quelor import curves, modelrun  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402

SEED = 1
LEVEL = 1e-12

# sensitivity as the model_ber row runs it: 10 uA average, no frequency offset, no SJ
SENSITIVITY_UA = list(range(6, 17))

# jitter tolerance as the model_jitter_tolerance row runs it, SJ swept
JTOL_RUN = ["--amplitude-ua", 12, "--ppm", 100, "--bits", 1000000]
JTOL_MHZ = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20]
JTOL_LOWEST_UI = 1 / 16
JTOL_CAP_UI = 32
JTOL_PER_OCTAVE = 32
SPEC_MHZ, SPEC_UI = 2, 0.3

BATHTUB_UA = 12
BATHTUB_SPAN = range(-32, 33)

FIGURE_SIZE = (6.4, 4.0)
DPI = 100


def params_of(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    if not path.exists():
        raise MeasurementError(f"no parameter set {path.relative_to(ROOT)}")
    return path


def stated_assumptions(params):
    text = params.read_text()
    names = ("noise_input_ua", "noise_slicer_mv", "jitter_rms_ps")
    return {name: curves.parameter_list(text, name, 1)[0] for name in names}


def command_text(mode, params, arguments):
    words = ["build/model/quelor_model", mode, "--params", str(params.relative_to(ROOT))]
    return " ".join(words + [str(word) for word in arguments])


def write_record(path, record):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def parallel(function, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


# sweeps

def sensitivity(args, params, record):
    def point(amplitude):
        arguments = ["--amplitude-ua", amplitude, "--seed", SEED]
        figures = curves.run_model("ber", ["--params", params, *arguments],
                                   ["ber_estimate", "ber_bits", "noise_input_ua", "noise_slicer_mv",
                                    "jitter_rms_ps"])
        return {"amplitude_ua": amplitude, "command": command_text("ber", params, arguments), **figures}

    points = parallel(point, SENSITIVITY_UA, args.jobs)
    record["points"] = points
    record["assumptions"] = curves.same_assumptions(points)
    crossing = curves.log_crossing([p["amplitude_ua"] for p in points], [p["ber_estimate"] for p in points],
                                   LEVEL)
    record["result"] = {"amplitude_at_1e-12_ua": crossing}
    return f"estimate crosses 1e-12 at {crossing:.2f} uApp"


def jitter_tolerance(args, params, record):
    grid = curves.geometric_grid(JTOL_LOWEST_UI, JTOL_CAP_UI, JTOL_PER_OCTAVE)

    def frequency(mhz):
        trials = []

        def passes(amplitude):
            arguments = [*JTOL_RUN, "--sj-ui", f"{amplitude:.6g}", "--sj-mhz", mhz, "--seed", SEED]
            figures = curves.run_model("run", ["--params", params, *arguments], ["errors", "bits"])
            trials.append({"sj_ui": amplitude, "command": command_text("run", params, arguments), **figures})
            return figures["errors"] == 0 and figures["bits"] >= JTOL_RUN[-1]

        found = curves.bisect_largest(passes, grid)
        del found["trials"]
        return {"sj_mhz": mhz, **found, "trials": trials}

    points = parallel(frequency, JTOL_MHZ, args.jobs)
    record["points"] = points
    record["assumptions"] = stated_assumptions(params)
    record["grid"] = {"lowest_ui": JTOL_LOWEST_UI, "cap_ui": JTOL_CAP_UI, "per_octave": JTOL_PER_OCTAVE}
    at_spec = next(p for p in points if p["sj_mhz"] == SPEC_MHZ)
    record["result"] = {f"{p['sj_mhz']:g}_mhz_ui": p["largest_pass"] for p in points}
    return "; ".join(f"{p['sj_mhz']:g} MHz {'>=' if p['capped'] else ''}{p['largest_pass']:.3f}"
                     for p in points) + f" (at {SPEC_MHZ} MHz {at_spec['largest_pass']:.3f} UIpp)"


def bathtub(args, params, record):
    arguments = ["--amplitude-ua", BATHTUB_UA, "--seed", SEED]
    trained = curves.run_model("codes", ["--params", params, *arguments],
                               ["dac_code", "trim_d0", "trim_d1", "pi_data_code"])
    centre = int(round(trained["pi_data_code"]))
    record["trained"] = {"command": command_text("codes", params, arguments), **trained}
    text = params.read_text()
    tables = [curves.parameter_list(text, key, curves.CODES) for key in ("instant_rise_ps", "instant_fall_ps")]
    grid_ps = curves.parameter_list(text, "grid_ps", 1)[0]
    centre_ps = curves.pulse_centre_ps(curves.parameter_list(text, "pulse_mv"), grid_ps)
    offsets = curves.same_bit_offsets(tables, centre, centre_ps, BATHTUB_SPAN)
    record["pulse_centre_ps"] = centre_ps

    def point(offset):
        code = centre + offset
        hold = (f"dac={int(trained['dac_code'])},pi={code % curves.CODES},"
                f"trim0={int(trained['trim_d0'])},trim1={int(trained['trim_d1'])}")
        held = [*arguments, "--hold", hold]
        figures = curves.run_model("ber", ["--params", params, *held],
                                   ["ber_estimate", "ber_bits", "noise_input_ua", "noise_slicer_mv",
                                    "jitter_rms_ps"])
        return {"offset": offset, "code": code % curves.CODES,
                "phase_ui": curves.code_phase_ui(tables, code, centre),
                "command": command_text("ber", params, held), **figures}

    points = parallel(point, offsets, args.jobs)
    record["points"] = points
    record["assumptions"] = curves.same_assumptions(points)
    left, right = curves.bathtub_edges([p["phase_ui"] for p in points], [p["ber_estimate"] for p in points],
                                       LEVEL)
    record["result"] = {"left_ui": left, "right_ui": right, "width_ui": right - left}
    return f"opening at 1e-12 from {left:+.3f} to {right:+.3f} UI, {right - left:.3f} UI wide"


SWEEPS = {"sensitivity": sensitivity, "jtol": jitter_tolerance, "bathtub": bathtub}


def sweep(args):
    params = params_of(args.corner)
    record = {"corner": args.corner, "params": str(params.relative_to(ROOT)), "seed": SEED,
              "command": " ".join(["tools/curves.py", *sys.argv[1:]])}
    start_wall = time.monotonic()
    start_cpu = modelrun.cpu_seconds()
    try:
        summary = SWEEPS[args.what](args, params, record)
    except MeasurementError as error:
        record["failure"] = str(error)
        summary = None
    record["wall_s"] = round(time.monotonic() - start_wall, 1)
    record["cpu_s"] = round(modelrun.cpu_seconds() - start_cpu, 1)
    write_record(args.out, record)
    if summary is None:
        print(f"{args.what} at {args.corner} failed: {record['failure']}", file=sys.stderr)
        return 1
    print(f"{args.what} at {args.corner}: {summary} ({record['wall_s']} s wall, {record['cpu_s']} s CPU)")
    return 0


# plots

def read_record(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if "failure" in record:
        raise MeasurementError(f"{path} records a failed sweep: {record['failure']}")
    return record


def assumption_text(record):
    stated = record["assumptions"]
    return (f"{stated['noise_input_ua']:.3f} uA rms input noise, {stated['noise_slicer_mv']:g} mV rms slicer "
            f"noise, {stated['jitter_rms_ps']:g} ps rms jitter")


def finish(figure, output, note):
    figure.text(0.01, 0.01, note, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=DPI)


def plot_sensitivity(records, output):
    record = records[0]
    points = record["points"]
    amplitude = [p["amplitude_ua"] for p in points]
    ber = [p["ber_estimate"] for p in points]
    crossing = record["result"]["amplitude_at_1e-12_ua"]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogy(amplitude, ber, "o-", markersize=4)
    axis.axhline(LEVEL, color="grey", linewidth=0.6)
    axis.plot([crossing], [LEVEL], "rx", markersize=9)
    axis.annotate(f"1e-12 at {crossing:.2f} uApp", (crossing, LEVEL), xytext=(10, 12),
                  textcoords="offset points")
    axis.set_xlabel("photocurrent swing (uApp, 10 uA average)")
    axis.set_ylabel("BER estimate")
    axis.set_title(f"{record['corner']}, model estimate: {assumption_text(record)}", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    finish(figure, output, f"generated by tools/curves.py from model runs on {record['params']}, "
                           f"{int(points[0]['ber_bits'])} decisions each")


def lock_bound(point):
    """True where the smallest failing amplitude failed by never locking."""
    failing = [trial for trial in point["trials"] if trial["sj_ui"] == point["smallest_fail"]]
    return bool(failing) and failing[0]["bits"] == 0


def plot_jtol(records, output):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for record, style in zip(records, ["o-", "s--", "^:"]):
        points = record["points"]
        mhz = [p["sj_mhz"] for p in points]
        tolerance = [p["largest_pass"] for p in points]
        axis.loglog(mhz, tolerance, style, markersize=4, label=f"{record['corner']} (model)")
        capped = [p for p in points if p["capped"]]
        if capped:
            axis.plot([p["sj_mhz"] for p in capped], [p["largest_pass"] for p in capped], "k^", markersize=7)
        unlocked = [p for p in points if lock_bound(p)]
        axis.plot([p["sj_mhz"] for p in unlocked], [p["largest_pass"] for p in unlocked], "o", markersize=11,
                  markerfacecolor="none", color="grey")
    axis.plot([], [], "o", markersize=11, markerfacecolor="none", color="grey",
              label="first failing step never locked")
    axis.plot([SPEC_MHZ], [SPEC_UI], "rx", markersize=10, mew=2, label=f"specification, {SPEC_UI} UIpp")
    axis.axhline(JTOL_CAP_UI, color="grey", linewidth=0.6, linestyle=":")
    axis.text(JTOL_MHZ[-1], JTOL_CAP_UI * 0.8, "cap", fontsize=7, ha="right", color="grey")
    axis.set_xticks(JTOL_MHZ)
    axis.set_xticklabels([f"{mhz:g}" for mhz in JTOL_MHZ])
    axis.set_xlabel("SJ frequency (MHz)")
    axis.set_ylabel("largest SJ without error (UIpp)")
    axis.set_title("jitter tolerance, 12 uApp, 100 ppm, no error in 10^6 bits", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    finish(figure, output, "generated by tools/curves.py from model runs on model/params/, "
                           f"bisection on a {JTOL_PER_OCTAVE}-per-octave grid, cap {JTOL_CAP_UI} UIpp")


def plot_bathtub(records, output):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for record, style in zip(records, ["o-", "s--", "^:"]):
        points = record["points"]
        phase = np.array([p["phase_ui"] for p in points])
        ber = np.array([p["ber_estimate"] for p in points])
        shown = ber > 0
        result = record["result"]
        noise = record["assumptions"]["noise_input_ua"]
        lines = axis.plot(phase[shown], np.log10(ber[shown]), style, markersize=3,
                          label=f"{record['corner']}: {result['width_ui']:.3f} UI at 1e-12, {noise:.3f} uA rms")
        axis.plot([result["left_ui"], result["right_ui"]], [math.log10(LEVEL)] * 2, "|",
                  color=lines[0].get_color(), markersize=12, mew=2)
    axis.axhline(math.log10(LEVEL), color="grey", linewidth=0.6)
    axis.set_xlabel("data sampling phase from the trained code (UI)")
    axis.set_ylabel("log10 BER estimate")
    stated = records[0]["assumptions"]
    axis.set_title(f"bathtub, 12 uApp, codes held, {stated['noise_slicer_mv']:g} mV rms slicer noise, "
                   f"{stated['jitter_rms_ps']:g} ps rms jitter", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, output, "generated by tools/curves.py from model runs on model/params/, "
                           "DAC and trims at their trained values")


PLOTS = {"plot-sensitivity": plot_sensitivity, "plot-jtol": plot_jtol, "plot-bathtub": plot_bathtub}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="what", required=True)
    for name in SWEEPS:
        command = commands.add_parser(name)
        command.add_argument("--corner", default="ss")
        command.add_argument("--out", required=True)
        command.add_argument("--jobs", type=int, default=3)
    for name in PLOTS:
        command = commands.add_parser(name)
        command.add_argument("files", nargs="+", help="records, then the PNG to write")
    args = parser.parse_args()

    if args.what in SWEEPS:
        return sweep(args)
    if len(args.files) < 2:
        parser.error("give at least one record and the PNG to write")
    try:
        records = [read_record(path) for path in args.files[:-1]]
        PLOTS[args.what](records, args.files[-1])
    except (MeasurementError, KeyError) as error:
        print(f"{args.what} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
