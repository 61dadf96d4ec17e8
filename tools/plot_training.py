#!/usr/bin/env python3
"""Plot the logic's training from reset in one model run: doc/training_tt.png.

usage: plot_training.py OUTPUT.png [--trace FILE] [--model PROGRAM] [--params FILE]
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ["--amplitude-ua", "12", "--ppm", "100", "--sj-ui", "0.3", "--sj-mhz", "2", "--bits", "200000"]
AFTER_LOCK_US = 7.0

# sequencer states grouped into the steps of doc/logic.md
STEPS = [
    ((0,), "start", "white"),
    ((1, 2, 3, 4), "bracket", "#dde8f3"),
    ((5,), "lock", "#e6f2de"),
    ((6, 7, 8, 9), "density passes", "#f6ead8"),
    ((10, 15, 11), "compute", "#ece0f0"),
    ((12,), "lock", "#e6f2de"),
    ((13,), "locked", "white"),
    ((14,), "time-out", "#f4d6d6"),
]


def run_model(model, params, trace):
    command = [str(model), "run", "--params", str(params), *RUN, "--trace", str(trace)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"quelor_model failed:\n{result.stderr}")
    return result.stdout


def netlists(params):
    """The netlists that the parameter file's block runs used, from its header line."""
    header = pathlib.Path(params).read_text().split("\n", 1)[0]
    found = re.search(r"\(([^)]*)\)", header)
    if not found:
        sys.exit(f"{params}: its first line names no netlists")
    return found.group(1)


def read_trace(path):
    table = np.genfromtxt(path, names=True)
    if table.size == 0:
        sys.exit(f"{path} holds no rows")
    return table


def step_of(state):
    for index, (states, _, _) in enumerate(STEPS):
        if state in states:
            return index
    return None


def shade_steps(axes, time, state, label_axis, limit):
    steps = np.array([step_of(int(value)) for value in state])
    edges = np.flatnonzero(np.diff(steps)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(time) - 1]))
    for start, end in zip(starts, ends):
        _, name, colour = STEPS[steps[start]]
        left, right = time[start], min(time[end], limit)
        if left >= limit:
            break
        for axis in axes:
            axis.axvspan(left, right, color=colour, linewidth=0, zorder=0)
        if right - left > 0.035 * limit:
            label_axis.text(0.5 * (left + right), 1.02, name, transform=label_axis.get_xaxis_transform(),
                            ha="center", va="bottom", fontsize=7)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("--trace", help="plot this trace instead of running the model")
    parser.add_argument("--model", default=ROOT / "build/model/quelor_model")
    parser.add_argument("--params", default="model/params/tt.txt")
    options = parser.parse_args()

    if options.trace:
        table = read_trace(options.trace)
        source = f"trace {options.trace}"
    else:
        with tempfile.TemporaryDirectory() as folder:
            trace = pathlib.Path(folder) / "trace.txt"
            run_model(options.model, options.params, trace)
            table = read_trace(trace)
        source = " ".join(["quelor_model run --params", str(options.params), *RUN])

    time = table["time_us"]
    locked = table["locked"].astype(bool)
    lock_us = time[np.argmax(locked)] if locked.any() else None
    limit = (lock_us + AFTER_LOCK_US) if lock_us is not None else time[-1]
    shown = time <= limit

    figure, (dac_axis, code_axis, flag_axis) = plt.subplots(
        3, 1, sharex=True, figsize=(8, 5), gridspec_kw={"height_ratios": [3, 3, 1]})
    shade_steps((dac_axis, code_axis, flag_axis), time, table["state"], dac_axis, limit)

    # codes
    dac_axis.step(time[shown], table["dac"][shown], where="post", color="tab:blue", linewidth=1.0, label="pa_dac")
    dac_axis.set_ylabel("DAC code")
    dac_axis.set_ylim(-8, 263)
    dac_axis.set_yticks([0, 64, 128, 192, 255])
    trim_axis = dac_axis.twinx()
    trim_axis.step(time[shown], table["trim_d0"][shown], where="post", color="tab:orange", linewidth=0.9,
                   label="trim_d0")
    trim_axis.step(time[shown], table["trim_d1"][shown], where="post", color="tab:green", linewidth=0.9,
                   linestyle="--", label="trim_d1")
    trim_axis.set_ylim(-2, 65)
    trim_axis.set_yticks([0, 8, 32, 56, 63])
    trim_axis.set_ylabel("trim code")
    lines = dac_axis.get_lines() + trim_axis.get_lines()
    dac_axis.legend(lines, [line.get_label() for line in lines], loc="upper right", handlelength=1.5,
                    columnspacing=0.8, fontsize=7, ncol=3)

    code_axis.plot(time[shown], table["pi_unwrapped"][shown], color="tab:purple", linewidth=0.9)
    code_axis.set_ylabel("data PI code\n(unwrapped)")

    # status
    flag_axis.step(time[shown], locked[shown], where="post", color="black", linewidth=1.0, label="locked")
    flag_axis.step(time[shown], table["timeout"][shown], where="post", color="tab:red", linewidth=1.0,
                   label="timeout")
    flag_axis.set_ylim(-0.2, 1.3)
    flag_axis.set_yticks([0, 1])
    flag_axis.legend(loc="center right", fontsize=7, ncol=2)
    flag_axis.set_xlabel("time from reset release (us)")
    flag_axis.set_xlim(0, limit)
    for axis in (dac_axis, code_axis, flag_axis):
        axis.grid(alpha=0.3)

    if lock_us is not None:
        after = locked[time >= lock_us]
        drops = int(np.count_nonzero(after[:-1] & ~after[1:]))
        status = f"locked at {lock_us:.2f} us, {drops} lock drops up to {time[-1]:.0f} us"
    else:
        status = "never locked"
    figure.suptitle(f"Training at {pathlib.Path(options.params).stem} from reset, model on parameters "
                    f"from block runs ({netlists(options.params)})\n{status}", fontsize=9)
    figure.text(0.01, 0.035, source, fontsize=7)
    figure.text(0.01, 0.01, "generated by tools/plot_training.py from the model's --trace table", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    figure.savefig(options.output, dpi=100)


if __name__ == "__main__":
    main()
