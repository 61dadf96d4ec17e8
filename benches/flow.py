#!/usr/bin/env python3
"""Quelor flow bench: the logic through the stock OpenROAD flow, figures from its own reports."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import flowreport  # noqa: E402

PRINTED = ["setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct",
           "cells", "area_um2", "utilisation_pct"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", choices=sorted(flowreport.CLOCKS), default="2",
                        help="2 for the 2 Gb/s logic, 32 for the quarter-rate build (default 2)")
    parser.add_argument("--work", type=pathlib.Path, help="flow folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--read-only", action="store_true", help="read a finished flow without running it")
    args = parser.parse_args()

    work = args.work or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    if not args.read_only:
        work.mkdir(parents=True, exist_ok=True)
        with open(work / "flow.log", "w") as log:
            config = "config32.mk" if args.build == "32" else "config.mk"
            finished = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(work), config], cwd=ROOT,
                                      stdout=log, stderr=subprocess.STDOUT)
        if finished.returncode:
            print(f"flow bench: the flow stopped with status {finished.returncode} ({work / 'flow.log'})",
                  file=sys.stderr)
            return 1

    figures = flowreport.read(work, args.build)
    fmax = [f"fmax_{clock}_mhz" for clock in flowreport.CLOCKS[args.build]]
    for name in PRINTED + fmax:
        print(f"{name} = {figures[name]:g}")
    print(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}", file=sys.stderr)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flowreport.ReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
