#!/usr/bin/env python3
"""Quelor model bench: block runs at one corner, then the C++ model on their parameters."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import frontend, modelrun, spicerun, stimulus  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402

JITTER_RUNS = {
    "2": ["--amplitude-ua", 12, "--sj-ui", 0.3, "--sj-mhz", 2, "--ppm", 100, "--bits", 1000000],
    "3.2": ["--amplitude-ua", 20, "--sj-ui", 0.3, "--sj-mhz", 3.2, "--ppm", 100, "--bits", 1000000],
}
BER_RUN = ["--amplitude-ua", 16]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", default="2", choices=list(stimulus.RATES), help="bit rate in Gb/s")
    parser.add_argument("--write-params", type=pathlib.Path, help="also write the parameter file here")
    parser.add_argument("--params-only", action="store_true",
                        help="stop after the block runs and the parameter file, without the model runs")
    args = parser.parse_args()

    rate = stimulus.rate(args.rate)
    runner = spicerun.Runner(environment(), rate=rate)
    paths = [runner.folder / "params.txt"]
    if args.write_params:
        paths.append(args.write_params if args.write_params.is_absolute() else ROOT / args.write_params)
    items, notes = frontend.model_parameters(runner, rate=rate)
    params = modelrun.write_parameters(items, paths, runner.source, rate.name, notes)

    if not args.params_only:
        jitter = modelrun.run("run", ["--params", params, *JITTER_RUNS[rate.name]], ["errors", "bits"])
        for name, value in jitter.items():
            if name != "cpu_s":
                print(f"{name} = {modelrun.number_text(value)}")
        # the BER run's own figures are kept apart from the jitter run's
        ber = modelrun.run("ber", ["--params", params, *BER_RUN], ["ber_estimate"])
        for name, value in ber.items():
            if name != "cpu_s":
                print(f"{name if name.startswith('ber_') else 'ber_' + name} = {modelrun.number_text(value)}")

    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
