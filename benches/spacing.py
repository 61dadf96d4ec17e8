#!/usr/bin/env python3
"""Decision instants of the eight slicers at two codes, on lane32's clock section and loads."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import pimeas, spacingruns, spicerun, stimulus  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.pimeas import PhaseFileError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402


def main():
    runner = spicerun.Runner(spicerun.environment(), rate=stimulus.RATES["3.2"])
    found = spacingruns.decision_instants(runner)
    spacing = []
    for code, instants in found.items():
        shifts = spacingruns.skews_from(instants)
        for slicer, shift in zip(spacingruns.SLICERS, shifts):
            if slicer != spacingruns.REFERENCE[slicer]:
                print(f"skew_{slicer.lower()}_code{code}_ps = {shift * 1e12:.3f}")
        ordered = [instants[slicer] * 1e12 for slicer in pimeas.SLICER_ORDER]
        spacing.append(pimeas.spacing_error_ps(ordered, spacingruns.PERIOD * 1e12))
        print(f"spacing_code{code}_ps = {spacing[-1]:.3f}")
    print(f"spacing_ps = {max(spacing):.3f}")
    print(f"cpu_s = {sum(runner.cpu_seconds.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, PhaseFileError, OSError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
