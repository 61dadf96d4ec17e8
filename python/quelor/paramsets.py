"""The committed model parameter sets, and which one a bench reads."""

import pathlib

from quelor import provenance
from quelor.spicerun import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[2]


def committed(rate, corner, root=None):
    """The committed set of the rate at the corner, which must match the present sources."""
    path = pathlib.Path(root or ROOT) / "model" / ("params" if rate.name == "2" else "params32") / f"{corner}.txt"
    try:
        stale = provenance.staleness(path)
    except provenance.ProvenanceError as error:
        raise BenchError(str(error)) from error
    if stale:
        raise BenchError(stale)
    return path
