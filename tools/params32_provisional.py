#!/usr/bin/env python3
"""Provisional 3.2 Gb/s model parameter sets made from the 2 Gb/s ones, until `make params32` writes them.

The 2 Gb/s pulse is summed into its step response and differenced again over 312.5 ps, and the
128 instants of each sense keep the 64-code table's deviation from a straight line, spread over
the 1.25 ns period. Every other item is copied, the quarter rate's structure is added, and the
kickback and the clock path's delay per mV take the figures of the plan (5 mV budget, 1 ps/mV
measured on the lanes at ss).
"""

import argparse
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ss_cold", "ff"]
UI_PS = 312.5
PERIOD_PS = 4 * UI_PS
CODES = 128
KICKBACK_MV = 5.0
CLOCK_PS_PER_MV = 1.0


def read(path):
    items = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if line:
            items[line[0]] = line[1:]
    return items


def numbers(items, key):
    return np.array([float(value) for value in items[key]])


def pulse(items):
    """The 2 Gb/s one-UI pulse turned into the response to a 312.5 ps pulse on the same grid."""
    ui, grid = float(items["ui_ps"][0]), float(items["grid_ps"][0])
    old = numbers(items, "pulse_mv")
    t = np.arange(len(old)) * grid
    step = np.zeros_like(old)
    for shift in range(int(np.ceil(t[-1] / ui)) + 1):
        step += np.interp(t - shift * ui, t, old, left=0.0, right=0.0)
    return step - np.interp(t - UI_PS, t, step, left=0.0, right=step[-1])


def instants(values, period, start_ps, extra_ps):
    """128 instants over PERIOD_PS with the 64-code table's deviation from its straight line.

    Code 0 is taken at the copy of its instant nearest start_ps, so the falling sense keeps its
    place half a period after the rising one.
    """
    values = np.asarray(values, dtype=float)
    values = values + period * np.round((start_ps - values[0]) / period)
    unwrapped = [values[0]]
    for value in values[1:]:
        unwrapped.append(value + period * round((unwrapped[-1] - value) / period))
    unwrapped = np.array(unwrapped + [unwrapped[0] + period])
    deviation = unwrapped - np.arange(len(unwrapped)) * period / (len(unwrapped) - 1)
    codes = np.arange(CODES)
    spread = np.interp(codes / 2.0, np.arange(len(unwrapped)), deviation) + codes * PERIOD_PS / CODES
    return np.mod(spread + extra_ps, PERIOD_PS)


def text(corner, items):
    period = 2 * float(items["ui_ps"][0])
    lines = [
        "# provisional until make params32: made by tools/params32_provisional.py from "
        f"model/params/{corner}.txt; do not edit",
        f"corner {corner}",
        f"ui_ps {UI_PS:g}",
    ]
    for key in ["grid_ps", "zt_ohm"]:
        lines.append(f"{key} {' '.join(items[key])}")
    lines.append("pulse_mv " + " ".join(f"{value:.6g}" for value in pulse(items)))
    for key in ["gain_pre", "limit_in_mv", "limit_out_mv", "pole_ps", "dac_mv", "trim_step_mv"]:
        lines.append(f"{key} {' '.join(items[key])}")
    lines += [
        "slicer_names D0 D1 D2 D3 E0 E1 E2 E3",
        "slicer_place_ui 0 1 2 3 0.5 1.5 2.5 3.5",
        "slicer_lag 0 0 0 1 0 0 1 1",
        "slicer_offset_mv " + " ".join([items["slicer_offset_mv"][0]] * 8),
        f"kickback_mv {KICKBACK_MV:g}",
        f"pi_codes {CODES}",
    ]
    rise_old = numbers(items, "instant_rise_ps")
    rise = instants(rise_old, period, rise_old[0], 0.0)
    # the falling sense sits half the new period after the rising one, not half the old
    fall = instants(numbers(items, "instant_fall_ps"), period, rise_old[0] + 0.5 * period,
                    0.5 * (PERIOD_PS - period))
    lines.append("instant_rise_ps " + " ".join(f"{value:.6g}" for value in rise))
    lines.append("instant_fall_ps " + " ".join(f"{value:.6g}" for value in fall))
    lines += [
        "slicer_skew_ps 0 0 0 0 0 0 0 0",
        f"clock_ps_per_mv {CLOCK_PS_PER_MV:g}",
    ]
    for key in ["noise_input_ua", "noise_slicer_mv", "jitter_rms_ps"]:
        lines.append(f"{key} {' '.join(items[key])}")
    lines.append("vddc_ripple_mvpp 10")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "model" / "params32")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        items = read(ROOT / "model" / "params" / f"{corner}.txt")
        (args.out / f"{corner}.txt").write_text(text(corner, items))


if __name__ == "__main__":
    main()
