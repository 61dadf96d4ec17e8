"""The lane bench's parameter set: the committed one of its rate, refused when stale or missing."""

import importlib.util
import pathlib

import pytest

from quelor import stimulus
from quelor.spicerun import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("rate, folder", [("2", "params"), ("3.2", "params32")])
def test_each_rate_reads_its_own_committed_set(rate, folder):
    path = lane_bench().committed_parameters(stimulus.rate(rate), "ss_cold")
    assert path == ROOT / "model" / folder / "ss_cold.txt"


def test_stale_or_missing_sets_are_refused(tmp_path):
    lane = lane_bench()
    stale = tmp_path / "model" / "params" / "tt.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("# sources sha256 " + "0" * 64 + "\ncorner tt\n")
    lane.ROOT = tmp_path
    with pytest.raises(BenchError, match="make params"):
        lane.committed_parameters(stimulus.rate("2"), "tt")
    with pytest.raises(BenchError, match="missing"):
        lane.committed_parameters(stimulus.rate("2"), "ff")
