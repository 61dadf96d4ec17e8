#!/usr/bin/env python3
"""Supply bench: board supply ripple at the slicer input, referred to the photocurrent, at one corner."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import modelrun, stimulus, supplyruns  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", default="2", choices=list(stimulus.RATES), help="bit rate in Gb/s")
    args = parser.parse_args()

    runner = supplyruns.LaneRunner(environment(), rate=stimulus.rate(args.rate))
    current, transfers = supplyruns.ac_runs(runner)
    frequency, sensitivity = supplyruns.sensitivities(transfers)

    peaks = {name: supplyruns.peak(frequency, values) for name, values in sensitivity.items()}
    _, value, hertz = supplyruns.worst(peaks)
    print(f"balance_ua = {current * 1e6:.3f}")
    print(f"psr_ua_per_mv = {value:.4f}")
    print(f"psr_freq_mhz = {hertz / 1e6:.2f}")
    for name, (value, hertz) in peaks.items():
        print(f"psr_{name}_ua_per_mv = {value:.4f}")
        print(f"psr_{name}_freq_mhz = {hertz / 1e6:.2f}")
    for name, at in (("low", supplyruns.BAND[0]), ("high", supplyruns.BAND[1])):
        index = abs(frequency - at).argmin()
        for supply, values in sensitivity.items():
            print(f"psr_{supply}_{name}_ua_per_mv = {values[index]:.4f}")

    for name in supplyruns.SUPPLIES:
        hertz, impedance = transfers["z" + name]
        ohm, hertz = supplyruns.peak(hertz, abs(impedance))
        print(f"zpeak_{name}_ohm = {ohm:.3f}")
        print(f"zpeak_{name}_mhz = {hertz / 1e6:.2f}")

    # vddc's gain from its own board supply, and from both with the same ripple
    frequency, gains = supplyruns.vddc_gains(transfers)
    for name in ("vddc", "both"):
        gain, hertz = supplyruns.peak(frequency, abs(gains[name]))
        label = "" if name == "vddc" else "_both"
        print(f"vddc_gain{label} = {gain:.3f}")
        print(f"vddc_gain{label}_mhz = {hertz / 1e6:.2f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
