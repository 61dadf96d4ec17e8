import os
import re
import types

import numpy as np
import pytest

import standin_corner
from quelor import coderuns, picode, spicerun, stimulus
from quelor.spicerun import BenchError
from standin_corner import STANDINS_32

PS = 1e-12
NS = 1e-9
RUNNER = types.SimpleNamespace(vdd=1.2, rate=stimulus.rate("3.2"))


def pwl_levels(text, times):
    values = {}
    for name, points in re.findall(r"^(v\S+) \S+ 0 pwl\(([^)]*)\)", text, re.M):
        numbers = [float(word) for word in points.split()]
        values[name] = np.interp(times, numbers[0::2], numbers[1::2])
    return values


def test_gray_codes_switch_one_bit_a_step():
    codes = coderuns.gray_codes(32, 16)
    assert sorted(codes) == list(range(32, 48))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_select_sources_hold_each_code_of_the_schedule():
    schedule = [(2, 3 * NS), (6, 5.5 * NS), (30, 8 * NS)]
    levels = pwl_levels(coderuns.select_sources(RUNNER, schedule), [2.9 * NS, 5.4 * NS, 7.9 * NS])
    assert len(levels) == len(picode.pin_order(32))
    for index, (code, _) in enumerate(schedule):
        for pin, level in picode.pins(code, 32).items():
            assert levels[f"vp{pin}"][index] == pytest.approx(1.2 * level)


def test_probe_edges_start_after_the_earliest_time_a_period_apart():
    edges = coderuns.probe_edges(0.3 * NS, 4)
    assert edges[0] >= coderuns.EARLIEST
    assert edges[0] - coderuns.EARLIEST < coderuns.PERIOD
    assert (edges[0] - 0.3 * NS) / coderuns.PERIOD == pytest.approx(round((edges[0] - 0.3 * NS) / coderuns.PERIOD))
    assert np.diff(edges) == pytest.approx([1.25 * NS] * 3)


def test_step_current_rises_by_one_microampere_about_the_average():
    t, current = coderuns.step_current()
    assert current[0] == pytest.approx(coderuns.AVERAGE - 0.5e-6, abs=1e-12)
    assert current[-1] == pytest.approx(coderuns.AVERAGE + 0.5e-6, abs=1e-12)
    assert np.interp(coderuns.AVERAGE, current, t) == pytest.approx(coderuns.STEP_START, abs=2 * PS)


def test_phase_clocks_are_45_degrees_apart(tmp_path):
    text = phase_clock_text(tmp_path)
    t = np.arange(0, 5 * NS, 0.5 * PS)
    rising = {}
    for degrees in (0, 45, 90, 135):
        expression = re.search(rf"^bc{degrees}p c{degrees}ps 0 v=(.*)$", text, re.M).group(1)
        wave = eval(expression, {"min": np.minimum, "max": np.maximum, "floor": np.floor, "time": t})
        edges = t[1:][(wave[:-1] < 0.6) & (wave[1:] >= 0.6)]
        rising[degrees] = edges[edges > 1 * NS][0]
        assert f"rc{degrees}n c{degrees}ns c{degrees}n 50" in text
    assert rising[0] == pytest.approx(1.75 * NS, abs=1 * PS)
    assert np.diff([rising[degrees] for degrees in (0, 45, 90, 135)]) == pytest.approx([156.25 * PS] * 3, abs=1 * PS)


def phase_clock_text(tmp_path):
    runner = spicerun.Runner(standin_corner.environment(tmp_path, "3.2"), rate=stimulus.rate("3.2"))
    return runner.phase_clocks()


def test_missing_stdcells_come_from_the_kit():
    text = "xa q d vdd vss sg13g2_buf_8 $ sg13g2_buf_16 in a comment\n* sg13g2_inv_2 in a comment line\n"
    found = spicerun.missing_stdcells([text], {"sg13g2_inv_1": ""})
    assert re.findall(r"^\.subckt (\S+)", found, re.M) == ["sg13g2_buf_8"]
    assert spicerun.missing_stdcells([text], {"sg13g2_buf_8": ""}) == ""
    with pytest.raises(BenchError):
        spicerun.missing_stdcells(["xa q d vdd vss sg13g2_nocell_1\n"], {})


@pytest.mark.slow
def test_search_on_standins(tmp_path):
    env = standin_corner.environment(tmp_path, "3.2")
    runner = spicerun.Runner(env, STANDINS_32, stimulus.rate("3.2"))
    lines = []
    codes, (rise, fall) = coderuns.search(runner, report=lines.append)
    figures = dict(line.split(" = ") for line in lines)
    assert set(codes) == {"dac", "pi", "trim0", "trim1", "trim2", "trim3"}
    assert 0 <= codes["pi"] < 128
    assert codes["trim3"] == 32
    # stand-in slicers decide at the clock's crossing, within the search's resolution
    assert abs(rise) < 20 * PS and abs(fall) < 20 * PS
    assert float(figures["pulse_peak_mv_per_ua"]) > 0
    assert os.path.exists(tmp_path / "run" / "code_clock_sweep.txt")
