#!/usr/bin/env python3
"""Slicer bench: trim step and span, decision time for 5 mV and kickback, at one corner."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import modelrun, slicerruns, spicerun  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402

INPUT = 5e-3
CYCLES = 8
# the first two decisions still carry the clock buffer's start
SETTLE = 2.5e-9


def decision_run(runner, middle):
    """5 mV that changes sign every period, so every decision overturns the last."""
    times, values = [0.0], [INPUT]
    for cycle in range(1, CYCLES + 1):
        # sign changes in the low half of the clock, while the slicer precharges
        change = cycle * slicerruns.PERIOD - 0.05e-9
        values_now = INPUT if cycle % 2 == 0 else -INPUT
        times += [change, change + 20e-12]
        values += [values[-1], values_now]
    sources = slicerruns.differential_sources(times, values, middle)
    stop = (CYCLES + 1) * slicerruns.PERIOD
    waves = slicerruns.transient(runner, "slicer_decision", sources, slicerruns.TRIM_MID, stop)
    delays = slicerruns.clock_to_output(waves["time"], waves["v(ck)"], waves["v(q)"], runner.vdd / 2, SETTLE)
    return delays


def kick_run(runner, middle):
    """Constant 5 mV: the input departs from the source only by what the slicer kicks back."""
    sources = slicerruns.differential_sources([0.0], [INPUT], middle)
    stop = 6 * slicerruns.PERIOD
    waves = slicerruns.transient(runner, "slicer_kick", sources, slicerruns.TRIM_MID, stop)
    vdiff = waves["v(sp)"] - waves["v(sn)"]
    reference = waves["v(sp_src)"] - waves["v(sn_src)"]
    return slicerruns.kick(waves["time"], vdiff, reference, SETTLE)


def main():
    runner = spicerun.Runner(spicerun.environment())
    middle = slicerruns.common_mode(runner)
    levels = slicerruns.trim_thresholds(runner, fine=True, middle=middle)
    step, low, high = slicerruns.trim_figures(levels)
    delays = decision_run(runner, middle)
    kick = kick_run(runner, middle)

    print(f"input_cm_v = {middle:.4f}")
    print(f"threshold_mid_mv = {levels[slicerruns.TRIM_MID] * 1e3:.3f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_span_low_mv = {low * 1e3:.2f}")
    print(f"trim_span_high_mv = {high * 1e3:.2f}")
    print(f"decision_ps = {delays.max() * 1e12:.1f}")
    print(f"decision_min_ps = {delays.min() * 1e12:.1f}")
    print(f"kickback_mv = {kick * 1e3:.3f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
