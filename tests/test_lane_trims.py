"""The quarter-rate lane's trim sources, which start at mid-code for the operating point."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_only_the_bits_that_differ_from_mid_code_step():
    lane = lane_bench()
    # trim 0 at 33 (bits 0 and 5), trim 1 at 30 (bits 1 to 4)
    block = "".join(f"vtd0_{bit} td0_{bit} 0 {1.2 if bit in (0, 5) else 0}\n" for bit in range(6))
    block += "".join(f"vtd1_{bit} td1_{bit} 0 {1.2 if bit in (1, 2, 3, 4) else 0}\n" for bit in range(6))
    lines = dict(line.split(" ", 1) for line in lane.trims_from_mid(block, 1.2).splitlines())

    assert lines["vtd0_5"] == "td0_5 0 1.2"
    assert lines["vtd0_1"] == "td0_1 0 0"
    assert lines["vtd0_0"] == "td0_0 0 pwl(0 0 1e-09 0 1.1e-09 1.2)"
    assert lines["vtd1_5"] == "td1_5 0 pwl(0 1.2 1e-09 1.2 1.1e-09 0)"
    assert lines["vtd1_3"] == "td1_3 0 pwl(0 0 1e-09 0 1.1e-09 1.2)"


def test_mid_code_trims_stay_static():
    lane = lane_bench()
    block = "".join(f"vtd2_{bit} td2_{bit} 0 {1.14 if bit == 5 else 0}\n" for bit in range(6))
    assert lane.trims_from_mid(block, 1.14) == block


def test_other_lines_pass_through():
    lane = lane_bench()
    block = "vdac0 dac0 0 1.2\nvtd0_5 td0_5 0 0\n"
    text = lane.trims_from_mid(block, 1.2)
    assert text.splitlines()[0] == "vdac0 dac0 0 1.2"
    assert "pwl(0 1.2" in text.splitlines()[1]


def test_a_block_without_trims_fails():
    lane = lane_bench()
    with pytest.raises(lane.BenchError):
        lane.trims_from_mid("vdac0 dac0 0 1.2\n", 1.2)
