import math
import pathlib
import re
import types

import numpy as np
import pytest

import standin_corner
from quelor import clockruns, picode, spicerun
from quelor.clockruns import BenchError
from standin_corner import STANDINS

PS = 1e-12
NS = 1e-9
ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = types.SimpleNamespace(vdd=1.2)


def square(t, rise, fall, period=NS, edge=40 * PS):
    """A clock from 0 to 1.2 V whose 0.6 V crossings sit at rise and fall within each period."""
    points = []
    for index in range(-1, int(t[-1] / period) + 2):
        for centre, low_first in ((index * period + rise, True), (index * period + fall, False)):
            points += [(centre - edge / 2, 0.0 if low_first else 1.2), (centre + edge / 2, 1.2 if low_first else 0.0)]
    points.sort()
    return np.interp(t, [time for time, _ in points], [value for _, value in points])


# crossings
def test_crossings_by_window():
    t = np.arange(0, 5 * NS, PS)
    edges = clockruns.Crossings(t, square(t, 300 * PS, 750 * PS), 0.6)
    assert edges.last(True, 1 * NS, 3 * NS, "test") == pytest.approx(2.3 * NS, abs=0.01 * PS)
    assert edges.last(False, 1 * NS, 3 * NS, "test") == pytest.approx(2.75 * NS, abs=0.01 * PS)
    assert edges.after(True, 2.3 * NS + PS, "test") == pytest.approx(3.3 * NS, abs=0.01 * PS)
    assert edges.nearest(False, 1.7 * NS, "test") == pytest.approx(1.75 * NS, abs=0.01 * PS)
    with pytest.raises(BenchError):
        edges.last(True, 2.4 * NS, 3.2 * NS, "test")
    with pytest.raises(BenchError):
        edges.nearest(True, 1.8 * NS, "test", tolerance=100 * PS)
    with pytest.raises(BenchError):
        edges.after(True, 4.4 * NS, "test")


def test_flat_wave_has_no_crossing():
    t = np.arange(0, 2 * NS, PS)
    edges = clockruns.Crossings(t, np.full_like(t, 0.3), 0.6)
    with pytest.raises(BenchError):
        edges.nearest(True, NS, "test")


# code sweep
def pwl_levels(text, times):
    """Values of every PWL source of a deck block at the given times, by name."""
    values = {}
    for name, points in re.findall(r"^(v\S+) \S+ 0 pwl\(([^)]*)\)", text, re.M):
        numbers = [float(word) for word in points.split()]
        values[name] = np.interp(times, numbers[0::2], numbers[1::2])
    return values


def test_select_sources_follow_picode():
    schedule = clockruns.segment_schedule(range(14, 20))
    levels = pwl_levels(clockruns.select_sources(RUNNER, schedule), [end - 0.5 * NS for _, end in schedule])
    assert len(levels) == len(picode.PIN_ORDER)
    for index, (code, _) in enumerate(schedule):
        for pin, level in picode.pins(code).items():
            assert levels[f"vpd{pin}"][index] == pytest.approx(1.2 * level)


def test_select_sources_reject_a_bad_code():
    with pytest.raises(ValueError):
        clockruns.select_sources(RUNNER, [(3, 1 * NS), (64, 3 * NS)])


def test_schedule_gives_the_resumed_code_a_longer_hold():
    ends = [end for _, end in clockruns.segment_schedule(range(16, 20))]
    holds = np.diff([0.0] + ends)
    assert holds == pytest.approx([clockruns.FIRST_HOLD, clockruns.RESUME_HOLD, clockruns.HOLD, clockruns.HOLD])


def test_hold_window_spans_one_and_a_half_periods_before_the_change():
    begin, end = clockruns.hold_window(10 * NS)
    assert end == pytest.approx(10 * NS - clockruns.GUARD)
    assert end - begin == pytest.approx(1.5 * NS)
    begin, end = clockruns.hold_window(10 * NS, 1.25 * NS)
    assert end - begin == pytest.approx(1.875 * NS)


@pytest.mark.parametrize("phase", [0.0, 0.4 * PS, 999.6 * PS])
def test_hold_window_keeps_an_edge_on_its_ends(phase):
    # crossings a period apart, one of them on the one-period window's start
    t = np.arange(0, 12 * NS, PS)
    begin, end = clockruns.hold_window(10 * NS)
    rise = (end - NS + phase) % NS
    edges = clockruns.Crossings(t, square(t, rise, (rise + 0.5 * NS) % NS), 0.6)
    edge = edges.last(True, begin, end, "test")
    assert end - NS - 1 * PS <= edge < end


def test_upper_codes_follow_half_a_period_later():
    half = {code: 2 * NS + code * 15 * PS for code in range(32)}
    times = clockruns.by_symmetry(half)
    assert len(times) == 64
    assert times[8] == pytest.approx(2.12 * NS)
    assert times[40] == pytest.approx(2.62 * NS)
    del half[31]
    with pytest.raises(BenchError):
        clockruns.by_symmetry(half)


# decision search
def step_points(text, name):
    points = re.search(rf"^v{name} \S+ 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
    return [float(word) for word in points[0::2]], [float(word) for word in points[1::2]]


def test_step_source_flips_about_the_common_mode():
    steps = [1.2 * NS, 2.2 * NS, 3.2 * NS]
    text = clockruns.step_source("d0p", "d0p", 0.9, steps) + "\n" + clockruns.step_source("d0n", "d0n", 0.9, steps)
    times, positive = step_points(text, "d0p")
    _, negative = step_points(text, "d0n")
    difference = np.interp([1 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], times, positive) - \
        np.interp([1 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], times, negative)
    assert difference == pytest.approx([-0.02, 0.02, -0.02, 0.02])
    assert np.interp(2.2 * NS, times, positive) == pytest.approx(0.9)
    assert np.interp(1.5 * NS, times, positive) + np.interp(1.5 * NS, times, negative) == pytest.approx(1.8)
    assert "rd0p d0p_src d0p 500" in text


def test_outcomes_follow_the_alternating_steps():
    assert clockruns.outcomes([True, False, True, False], 4) == [True, True, True, True]
    assert clockruns.outcomes([False, True, False, True], 4) == [False, False, False, False]
    assert clockruns.outcomes([True, False, False, True], 4) == [True, True, False, False]
    with pytest.raises(BenchError):
        clockruns.outcomes([True, False, True], 4)


def test_narrow_keeps_the_flip_between_probes():
    offsets = [10.0, 20.0, 30.0, 40.0]
    assert clockruns.narrow(offsets, [True, True, False, False], 0.0, 50.0, False) == (20.0, 30.0)
    assert clockruns.narrow(offsets, [True, True, True, True], 0.0, 50.0, False) == (40.0, 50.0)
    assert clockruns.narrow(offsets, [False, False, False, False], 0.0, 50.0, False) == (0.0, 10.0)


@pytest.mark.parametrize("early", [[True, True, True, True], [False, False, False, False]])
def test_first_round_must_bracket_the_flip(early):
    with pytest.raises(BenchError):
        clockruns.narrow([0.0, 10.0, 20.0, 30.0], early, 0.0, 30.0, True)


def test_a_second_flip_fails_in_the_first_round():
    with pytest.raises(BenchError):
        clockruns.narrow([10.0, 20.0, 30.0, 40.0], [True, False, True, False], 0.0, 50.0, True)


def test_a_later_round_takes_a_second_flip_by_the_count_of_early_probes():
    offsets = [10.0, 20.0, 30.0, 40.0]
    assert clockruns.narrow(offsets, [True, False, True, False], 0.0, 50.0, False) == (20.0, 30.0)
    assert clockruns.narrow(offsets, [False, True, False, False], 0.0, 50.0, False) == (10.0, 20.0)
    assert clockruns.narrow(offsets, [True, True, False, True], 0.0, 50.0, False) == (30.0, 40.0)


def fake_slicers(flips, lag=25 * PS):
    """A run of each round: a probe is early when its offset lies before the slicer's flip."""
    calls = []

    def run_round(*offsets):
        calls.append(offsets)
        return [([offset < flip for offset in slicer_offsets], [lag] * len(slicer_offsets))
                for slicer_offsets, flip in zip(offsets, flips)]
    return run_round, calls


@pytest.mark.parametrize("flips", [(190 * PS, 262 * PS), (262 * PS, 190 * PS)])
def test_search_finds_each_slicer_own_flip(flips):
    run_round, calls = fake_slicers(flips)
    windows = [(150 * PS, 350 * PS), (140 * PS, 340 * PS)]
    found = clockruns.search(run_round, windows)
    # the last bracket is 200 ps / 3 / 5 / 5 wide
    for value, flip in zip(found, flips):
        assert value == pytest.approx(flip + 25 * PS, abs=1.4 * PS)
    assert len(calls) == clockruns.ROUNDS
    assert calls[0][0][0] == pytest.approx(150 * PS) and calls[0][0][-1] == pytest.approx(350 * PS)


def test_search_uses_the_median_lag():
    def run_round(*offsets):
        return [([offset < 200 * PS for offset in slicer], [20 * PS, 20 * PS, 35 * PS, 20 * PS]) for slicer in offsets]
    found = clockruns.search(run_round, [(100 * PS, 300 * PS)] * 2)
    assert found[0] == pytest.approx(220 * PS, abs=1.4 * PS)


def test_search_fails_when_the_flip_is_outside_the_window():
    run_round, _ = fake_slicers((100 * PS, 400 * PS))
    with pytest.raises(BenchError):
        clockruns.search(run_round, [(150 * PS, 350 * PS)] * 2)


# one decision run, read from synthetic waves
def synthetic_run(edges_rise, edges_fall, steps, offsets, decide_late_after):
    """Waves of a decision run with cml2cmos crossings, interpolator crossings 200 ps ahead,
    each slicer input stepping at its step times (crossing 20 ps later), and decisions taken
    decide_late_after past each slicer's clock crossing."""
    t = np.arange(0, 6 * NS, 0.5 * PS)
    rise, fall = edges_rise[0] % NS, edges_fall[0] % NS
    waves = {"time": t,
             "v(ckd_in)": square(t, rise, fall),
             "v(ckd)": square(t, rise + 180 * PS, fall + 180 * PS),
             "v(ckdb)": square(t, fall + 190 * PS, rise + 190 * PS),
             "v(pidp)": 0.9 + 0.1 * (square(t, rise - 200 * PS, fall - 200 * PS) / 1.2 - 0.5),
             "v(pidn)": np.full_like(t, 0.9)}
    for slicer, clock_edges, slicer_steps in (("d0", edges_rise, steps[0]), ("d1", edges_fall, steps[1])):
        level = np.full_like(t, -1.0)
        sign = -1.0
        for step in slicer_steps:
            sign = -sign
            level = np.where(t >= step + 20 * PS, sign, level)
        waves[f"v({slicer}p)"] = 0.9 + 0.01 * level
        waves[f"v({slicer}n)"] = 0.9 - 0.01 * level
        q = np.zeros_like(t)
        for edge in clock_edges:
            sample = np.interp(edge + decide_late_after, t, level)
            q = np.where(t >= edge + 300 * PS, 1.2 * (sample > 0), q)
        waves[f"v(q{slicer})"] = q
    return waves


def deck_with_edges(rise_phase, fall_phase):
    rise = np.array([2 * NS + rise_phase] * 64)
    fall = np.array([2 * NS + fall_phase] * 64)
    return clockruns.DecisionDeck(RUNNER, rise, fall)


def test_read_finds_early_and_late_probes():
    deck = deck_with_edges(300 * PS, 780 * PS)
    offsets = [[150 * PS, 200 * PS, 250 * PS, 300 * PS], [100 * PS, 160 * PS, 220 * PS, 280 * PS]]
    steps = [edges + np.array(offset) for edges, offset in zip(deck.edges, offsets)]
    # the decision sees the input 230 ps after the clock crossing, so a step must cross before then
    waves = synthetic_run(*deck.edges, steps, offsets, 230 * PS)
    early, lags = deck.read(waves, "d0", steps[0], offsets[0])
    assert early == [True, True, False, False]
    assert lags == pytest.approx([20 * PS] * 4, abs=0.6 * PS)
    early, _ = deck.read(waves, "d1", steps[1], offsets[1])
    assert early == [True, True, False, False]
    assert np.median(deck.interpolator_lead[0]) == pytest.approx(200 * PS, abs=0.6 * PS)
    assert np.median(deck.buffer_delay[0]) == pytest.approx(180 * PS, abs=0.6 * PS)
    assert np.median(deck.buffer_delay[1]) == pytest.approx(190 * PS, abs=0.6 * PS)


def test_read_with_the_clock_inverted_fails():
    deck = deck_with_edges(300 * PS, 780 * PS)
    offsets = [[150 * PS, 200 * PS, 250 * PS, 300 * PS]] * 2
    steps = [edges + np.array(offset) for edges, offset in zip(deck.edges, offsets)]
    waves = synthetic_run(*deck.edges[::-1], steps[::-1], offsets, 230 * PS)
    with pytest.raises(BenchError):
        deck.read(waves, "d0", steps[0], offsets[0])


def test_read_fails_on_an_undecided_slicer():
    deck = deck_with_edges(300 * PS, 780 * PS)
    offsets = [[150 * PS, 200 * PS, 250 * PS, 300 * PS]] * 2
    steps = [edges + np.array(offset) for edges, offset in zip(deck.edges, offsets)]
    waves = synthetic_run(*deck.edges, steps, offsets, 230 * PS)
    waves["v(qd0)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(BenchError):
        deck.read(waves, "d0", steps[0], offsets[0])


def test_read_fails_without_the_input_step():
    deck = deck_with_edges(300 * PS, 780 * PS)
    offsets = [[150 * PS, 200 * PS, 250 * PS, 300 * PS]] * 2
    steps = [edges + np.array(offset) for edges, offset in zip(deck.edges, offsets)]
    waves = synthetic_run(*deck.edges, steps, offsets, 230 * PS)
    waves["v(d0p)"] = waves["v(d0n)"] + 0.01
    with pytest.raises(BenchError):
        deck.read(waves, "d0", steps[0], offsets[0])


def test_probes_start_after_the_earliest_time():
    edges = clockruns.probe_edges(7.3 * NS, 4)
    assert edges == pytest.approx([1.3 * NS, 2.3 * NS, 3.3 * NS, 4.3 * NS])
    assert clockruns.probe_edges(5.95 * NS, 2) == pytest.approx([1.95 * NS, 2.95 * NS])


@pytest.mark.parametrize("first_ps, best", [(520.0, 31), (300.0, 13)])
def test_decision_code_ends_soonest(first_ps, best):
    rise = np.array([2 * NS + first_ps * PS + code * 15.625 * PS for code in range(64)])
    fall = rise + 0.5 * NS
    assert clockruns.decision_code(rise, fall) == best


# instants and figures
def test_instants_count_from_the_first_bit_modulo_a_period():
    assert clockruns.wrap_ps([2.47 * NS, 1.9 * NS, 3.25 * NS]) == pytest.approx([470.0, 900.0, 250.0])


def ramp(start_ps=470.0):
    return [(start_ps + code * 15.625) % 1000.0 for code in range(64)]


def test_spread_of_an_even_ramp():
    smallest, largest, worst = clockruns.spread(ramp())
    assert smallest == pytest.approx(15.625)
    assert largest == pytest.approx(15.625)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_spread_of_a_sine_error():
    phase = [value + 10.0 * math.sin(2 * math.pi * code / 64) for code, value in enumerate(ramp())]
    assert clockruns.spread(phase)[2] == pytest.approx(10.0, abs=1e-6)


def test_spread_sees_a_reversed_quadrant():
    phase = ramp()
    phase[16:32] = [(value + 500.0) % 1000.0 for value in phase[16:32]]
    smallest, largest, worst = clockruns.spread(phase)
    assert smallest < -400
    assert worst > 200


def test_figures_keep_edges_apart():
    values = clockruns.figures(ramp(), ramp(960.0), (450 * PS, 440 * PS), (37 * PS, 30 * PS))
    assert values["decision_delay_rise_ps"] == pytest.approx(450.0)
    assert values["decision_delay_fall_ps"] == pytest.approx(440.0)
    assert values["decision_after_clock_rise_ps"] == pytest.approx(37.0)
    assert values["decision_after_clock_fall_ps"] == pytest.approx(30.0)
    assert values["instant_gap_min_ps"] == pytest.approx(490.0)
    assert values["instant_gap_max_ps"] == pytest.approx(490.0)


# the whole measurement on the behavioural stand-ins


@pytest.mark.slow
def test_instants_on_standins(tmp_path, capsys):
    env = standin_corner.environment(tmp_path)
    runner = spicerun.Runner(env, STANDINS)
    rise, fall = clockruns.instants(runner)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert len(rise) == len(fall) == 64
    assert clockruns.spread(rise)[0] > 0
    assert (rise[40] - rise[8]) % 1000.0 == pytest.approx(500.0, abs=0.01)
    # the stand-in slicer samples its input where its clock crosses vdd/2
    assert abs(float(figures["decision_after_clock_rise_ps"])) < 10
    assert abs(float(figures["decision_after_clock_fall_ps"])) < 10
    assert float(figures["clock_runs_cpu_s"]) > 0


# quarter rate
QUARTER = clockruns.QUARTER_RATE


def test_quarter_rate_segments_cover_every_code_once():
    codes = [code for segment in QUARTER.segments for code in segment]
    assert sorted(codes) == list(range(128))
    # each quadrant starts from its own operating point
    assert [segment[0] for segment in QUARTER.segments] == [0, 32, 64, 96]
    assert not QUARTER.symmetric
    assert QUARTER.period == pytest.approx(1.25 * NS)


def test_quarter_rate_select_sources_follow_picode():
    schedule = clockruns.segment_schedule(range(30, 35), QUARTER)
    levels = pwl_levels(clockruns.select_sources(RUNNER, schedule, QUARTER), [end - 0.5 * NS for _, end in schedule])
    assert len(levels) == 34
    for index, (code, _) in enumerate(schedule):
        for pin, level in picode.pins(code, 32).items():
            assert levels[f"vp{pin}"][index] == pytest.approx(1.2 * level)


def test_quarter_rate_schedule_holds_two_periods():
    ends = [end for _, end in clockruns.segment_schedule(range(64, 68), QUARTER)]
    assert np.diff([0.0] + ends) == pytest.approx([3 * NS, clockruns.RESUME_HOLD, 2.5 * NS, 2.5 * NS])


def test_every_code_refuses_a_gap():
    assert list(clockruns.every_code({0: 1.0, 1: 2.0, 2: 3.0}, 3)) == [1.0, 2.0, 3.0]
    with pytest.raises(BenchError):
        clockruns.every_code({0: 1.0, 2: 3.0}, 3)


def test_quarter_rate_decision_code_searches_every_code():
    step = 1250.0 / 128
    rise = np.array([2 * NS + (705.0 + code * step) % 1250.0 * PS for code in range(128)])
    # with the falling instants 3 ps past half a period, code 69 ends its probes 3 ps before code 5
    fall = rise + 0.628 * NS
    code = clockruns.decision_code(rise, fall, QUARTER)
    assert code == 69
    last = [max(clockruns.probe_edges(rise[c], 4, 1.5 * NS, 1.25 * NS)[-1],
                clockruns.probe_edges(fall[c], 4, 1.5 * NS, 1.25 * NS)[-1]) for c in range(128)]
    assert last[code] == min(last)


def test_quarter_rate_wrap_and_spread():
    assert clockruns.wrap_ps([2.47 * NS, 1.9 * NS, 4.6 * NS], 1.25 * NS) == pytest.approx([470.0, 1150.0, 100.0])
    step = 1250.0 / 128
    phase = [(100.0 + code * step) % 1250.0 for code in range(128)]
    smallest, largest, worst = clockruns.spread(phase, 1250.0)
    assert smallest == pytest.approx(step) and largest == pytest.approx(step)
    assert worst == pytest.approx(0.0, abs=1e-9)
    # read as a 1000 ps period, the same ramp no longer closes
    assert clockruns.spread(phase)[2] > 10


@pytest.mark.slow
def test_quarter_rate_instants_on_standins(tmp_path):
    env = standin_corner.environment(tmp_path, "3.2")
    runner = spicerun.Runner(env, standin_corner.STANDINS_32, QUARTER.rate)
    lines = []
    rise, fall = clockruns.instants(runner, report=lines.append, setup=QUARTER)
    figures = dict(line.split(" = ") for line in lines)
    assert len(rise) == len(fall) == 128
    assert all(0 <= value < 1250.0 for value in list(rise) + list(fall))
    # every code is swept, and code c + 64 comes about half a period after c
    assert (rise[80] - rise[16]) % 1250.0 == pytest.approx(625.0, abs=8.0)
    # the 128 codes wind once round the period in steps near 9.8 ps
    unwrapped = clockruns.unwrap_ps(list(rise), 1250.0)
    assert unwrapped[-1] - unwrapped[0] == pytest.approx(127 * 1250.0 / 128, abs=20.0)
    assert 600 < float(figures["instant_gap_min_ps"]) <= float(figures["instant_gap_max_ps"]) < 650
    assert abs(float(figures["decision_after_clock_rise_ps"])) < 10
    assert abs(float(figures["decision_after_clock_fall_ps"])) < 10
