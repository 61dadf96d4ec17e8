"""Interpolator figures from the phase file of the pi bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from quelor import pimeas  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pi_phase.txt")
    try:
        values = pimeas.figures(pimeas.read_phase_file(path))
    except pimeas.PhaseFileError as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
