"""Committed parameter sets: the one a bench reads, refused when stale or missing."""

import pathlib

import pytest

from quelor import paramsets, stimulus
from quelor.spicerun import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("rate, folder", [("2", "params"), ("3.2", "params32")])
def test_each_rate_reads_its_own_committed_set(rate, folder):
    path = paramsets.committed(stimulus.rate(rate), "ss_cold")
    assert path == ROOT / "model" / folder / "ss_cold.txt"


def test_stale_or_missing_sets_are_refused(tmp_path):
    stale = tmp_path / "model" / "params" / "tt.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("# sources sha256 " + "0" * 64 + "\ncorner tt\n")
    with pytest.raises(BenchError, match="make params"):
        paramsets.committed(stimulus.rate("2"), "tt", root=tmp_path)
    with pytest.raises(BenchError, match="missing"):
        paramsets.committed(stimulus.rate("2"), "ff", root=tmp_path)
