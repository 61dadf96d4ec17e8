import numpy as np
import pytest

from quelor import slicerruns
from quelor.lanemeas import MeasurementError

VDD = 1.2


def clocked_slicer(threshold, inputs, delay=300e-12, period=1e-9, step=5e-12):
    """Clock, q and input waveforms of an ideal slicer that decides inputs[n] at edge n."""
    t = np.arange(0, (len(inputs) + 1) * period, step)
    phase = (t % period) / period
    clock = np.where((phase > 0.2) & (phase < 0.7), VDD, 0.0)
    edges = np.arange(len(inputs)) * period + 0.2 * period
    q = np.zeros_like(t)
    for edge, value in zip(edges, inputs):
        q[t >= edge + delay] = VDD if value > threshold else 0.0
    return t, clock, q, edges


# decisions and flip level
def test_flip_level_of_a_rising_ramp():
    inputs = np.arange(-10e-3, 10e-3, 1e-3)
    t, clock, q, _ = clocked_slicer(3.2e-3, inputs)
    edges, bits = slicerruns.decisions(t, clock, q, VDD / 2)
    assert len(edges) == len(inputs)
    assert slicerruns.flip_level(inputs, bits) == pytest.approx(3.5e-3)


def test_flip_level_keeps_the_sign():
    inputs = np.arange(-10e-3, 10e-3, 1e-3)
    bits = (inputs > -4.2e-3).astype(int)
    assert slicerruns.flip_level(inputs, bits) == pytest.approx(-4.5e-3)
    falling = inputs[::-1]
    assert slicerruns.flip_level(falling, (falling > -4.2e-3).astype(int)) == pytest.approx(-4.5e-3)


def test_flip_level_middle_of_chatter():
    inputs = np.arange(0, 10) * 1e-3
    bits = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
    assert slicerruns.flip_level(inputs, bits) == pytest.approx(3.5e-3)


@pytest.mark.parametrize("inputs, bits", [
    ([0, 1e-3, 2e-3], [0, 0, 0]),                       # no flip in the window
    ([0, 1e-3, 2e-3], [1, 1, 0]),                       # decision falls as the input rises
    ([0, 2e-3, 1e-3, 3e-3], [0, 0, 1, 1]),              # ramp not monotonic
    ([0, 1e-3, 2e-3], [0, 1]),                          # lengths differ
    ([0, 1e-3, np.nan], [0, 1, 1]),                     # garbled input
    ([0, 1e-3, 2e-3], [0, 0.5, 1]),                     # decision neither 0 nor 1
    (list(np.arange(12) * 1e-3), [0, 1] * 6),           # chatters over the whole ramp
])
def test_flip_level_rejects(inputs, bits):
    with pytest.raises(MeasurementError):
        slicerruns.flip_level(np.array(inputs, dtype=float), np.array(bits))


def test_decisions_need_a_clock():
    t = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(MeasurementError):
        slicerruns.decisions(t, np.zeros_like(t), np.zeros_like(t), VDD / 2)


# trim figures
def test_trim_figures_step_and_spans():
    levels = {0: -30.0e-3, 32: 0.5e-3, 63: 32.0e-3}
    step, low, high = slicerruns.trim_figures(levels)
    assert step == pytest.approx(62e-3 / 63)
    assert low == pytest.approx(-30.5e-3)
    assert high == pytest.approx(31.5e-3)


def test_trim_figures_reject_reversed_trim_and_missing_code():
    with pytest.raises(MeasurementError):
        slicerruns.trim_figures({0: 30e-3, 32: 0.0, 63: -30e-3})
    with pytest.raises(MeasurementError):
        slicerruns.trim_figures({0: -30e-3, 63: 30e-3})


def test_windows_hold_the_plausible_thresholds():
    for code in (0, 32, 63):
        low, high = slicerruns.window(code)
        for step in (0.4e-3, 0.65e-3, 1.2e-3, 1.5e-3):
            assert low < step * (code - 32) < high


# decision time and kickback
def test_clock_to_output_takes_both_directions():
    inputs = [5e-3, -5e-3] * 5
    t, clock, q, _ = clocked_slicer(0.0, inputs, delay=280e-12)
    delays = slicerruns.clock_to_output(t, clock, q, VDD / 2, start=1e-9)
    assert delays == pytest.approx(np.full(len(delays), 280e-12), abs=6e-12)


def test_clock_to_output_rejects_a_missing_decision():
    inputs = [5e-3, 5e-3, -5e-3, -5e-3]
    t, clock, q, _ = clocked_slicer(0.0, inputs)
    with pytest.raises(MeasurementError):
        slicerruns.clock_to_output(t, clock, q, VDD / 2, start=0.0)


def test_kick_is_the_largest_departure_either_way():
    t = np.arange(0, 4e-9, 1e-12)
    reference = np.full_like(t, 5e-3)
    vdiff = reference.copy()
    vdiff[(t > 1.2e-9) & (t < 1.3e-9)] += 2e-3
    vdiff[(t > 2.2e-9) & (t < 2.3e-9)] -= 3e-3
    assert slicerruns.kick(t, vdiff, reference, start=1e-9) == pytest.approx(3e-3)
    assert slicerruns.kick(t, vdiff, reference, start=2.5e-9) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        slicerruns.kick(t, vdiff, reference, start=5e-9)


# kick at the neighbour's decision
def kicked(after_rise, after_fall, delay=150e-12, period=1e-9, step=1e-12):
    """A clock and a kick that holds after_rise from delay - 20 ps to delay + 20 ps after each rising
    crossing, and after_fall likewise after each falling one."""
    t = np.arange(0, 6 * period, step)
    phase = t % period
    clock = np.where(phase < period / 2, VDD, 0.0)
    kick = np.zeros_like(t)
    for offset, value in ((0.0, after_rise), (period / 2, after_fall)):
        near = np.abs((phase - offset) % period - delay) < 20e-12
        kick[near] = value
    return t, clock, kick


@pytest.mark.parametrize("after_rise, after_fall, expected", [
    (2e-3, -3e-3, -3e-3),
    (-3e-3, 2e-3, -3e-3),
    (3e-3, -2e-3, 3e-3),
])
def test_kick_at_neighbour_takes_the_larger_in_size(after_rise, after_fall, expected):
    t, clock, kick = kicked(after_rise, after_fall)
    assert slicerruns.kick_at_neighbour(t, clock, kick, VDD / 2, 150e-12, 1.2e-9) == pytest.approx(expected)


def test_kick_at_neighbour_reads_at_its_delay():
    t, clock, kick = kicked(2e-3, 1e-3)
    # 100 ps past the pulse the kick is gone
    assert slicerruns.kick_at_neighbour(t, clock, kick, VDD / 2, 250e-12, 1.2e-9) == pytest.approx(0.0)


def test_kick_at_neighbour_needs_clock_edges():
    t, clock, kick = kicked(2e-3, 1e-3)
    with pytest.raises(MeasurementError):
        slicerruns.kick_at_neighbour(t, np.zeros_like(t), kick, VDD / 2, 150e-12, 1.2e-9)
    with pytest.raises(MeasurementError):
        slicerruns.kick_at_neighbour(t, clock, kick, VDD / 2, 150e-12, t[-1])
