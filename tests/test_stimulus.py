import math

import numpy as np
import pytest

from quelor import stimulus


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    # longest run of ones in PRBS7 is seven, of zeros six
    text = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_fibre_sigma_gives_two_db_at_one_gigahertz():
    sigma = stimulus.fibre_sigma()
    assert sigma == pytest.approx(108.0e-12, rel=0.01)
    step = 1e-12
    t = np.arange(-2048, 2048) * step
    impulse = np.exp(-0.5 * (t / sigma) ** 2)
    impulse /= impulse.sum()
    spectrum = np.abs(np.fft.rfft(np.fft.ifftshift(impulse)))
    frequencies = np.fft.rfftfreq(len(t), step)
    loss = -20 * np.log10(np.interp(1e9, frequencies, spectrum))
    assert loss == pytest.approx(2.0, abs=0.02)


def test_lowpass_step_matches_closed_form():
    step = 2e-12
    sigma = stimulus.fibre_sigma()
    t = np.arange(-1e-9, 1e-9, step)
    filtered = stimulus.gaussian_lowpass((t >= 0).astype(float), step, sigma)
    closed = np.array([0.5 * math.erfc(-(x + step / 2) / (sigma * math.sqrt(2))) for x in t])
    assert np.max(np.abs(filtered - closed)) < 0.01


def test_lowpass_isolated_bit_matches_closed_form():
    step = 1e-12
    sigma = stimulus.fibre_sigma()
    ui = stimulus.UI
    t = np.arange(-2e-9, 2e-9, step)
    pulse = ((t >= 0) & (t < ui)).astype(float)
    filtered = stimulus.gaussian_lowpass(pulse, step, sigma)
    root = sigma * math.sqrt(2)
    closed = np.array([0.5 * (math.erf(x / root) - math.erf((x - ui) / root)) for x in t + step / 2])
    assert np.max(np.abs(filtered - closed)) < 0.01
    # peak of an isolated bit is well below 1 only if sigma were twice as large
    assert filtered.max() == pytest.approx(0.979, abs=0.01)


def test_laser_edge_rise_time():
    t = np.arange(-200e-12, 200e-12, 0.1e-12)
    edge = stimulus.laser_edge(t, 80e-12)
    rise = np.interp(0.9, edge, t) - np.interp(0.1, edge, t)
    assert rise == pytest.approx(80e-12, rel=0.01)
    assert np.interp(0.5, edge, t) == pytest.approx(0.0, abs=0.2e-12)


def test_photocurrent_levels_and_order():
    bits = [1, 1, 1, 1, 0, 0, 0, 0, 1, 0]
    t, current = stimulus.photocurrent(bits, average=10e-6, swing=10e-6, start=1e-9)
    assert current[0] == pytest.approx(10e-6, rel=1e-3)
    middle = lambda k: np.interp(1e-9 + (k + 0.5) * stimulus.UI, t, current)
    assert middle(2) == pytest.approx(15e-6, rel=0.01)
    assert middle(6) == pytest.approx(5e-6, rel=0.02)
    # a lone one after three zeros is lowered by the fibre but stays above the average
    assert 10e-6 < middle(8) < 15e-6
    assert middle(9) < 10e-6


def test_pwl_text_direction():
    text = stimulus.pwl_text([0.0, 1e-9], [1e-6, 2e-6], name="ipd", plus="vdd", minus="pd")
    assert text.splitlines()[0] == "ipd vdd pd pwl("
    assert "+ 1.000000e-09 2.000000e-06" in text


def test_simplify_keeps_shape_within_tolerance():
    bits = stimulus.prbs7(60)
    t, current = stimulus.photocurrent(bits, step=5e-12)
    few_t, few = stimulus.simplify(t, current, 20e-9)
    assert len(few_t) < len(t) / 4
    assert few_t[0] == t[0] and few_t[-1] == t[-1]
    assert np.max(np.abs(np.interp(t, few_t, few) - current)) <= 20e-9 * 1.0001


def test_simplify_straight_line_needs_two_points():
    t = np.linspace(0, 1e-9, 101)
    few_t, few = stimulus.simplify(t, 3e-6 + 2e3 * t, 1e-12)
    assert list(few_t) == [0.0, 1e-9]


def test_quarter_rate_fibre_loses_half_a_decibel_at_one_gigahertz():
    sigma = stimulus.fibre_sigma(stimulus.rate("3.2").fibre_loss_db)
    # 150 m against 300 m: half the sigma of the 2 Gb/s fibre
    assert sigma == pytest.approx(stimulus.fibre_sigma() / 2, rel=1e-6)
    loss = lambda frequency: 20 * math.log10(math.e) * 2 * math.pi ** 2 * sigma ** 2 * frequency ** 2  # noqa: E731
    assert loss(1e9) == pytest.approx(0.5, rel=1e-6)
    assert loss(1.6e9) == pytest.approx(1.28, abs=0.01)
    with pytest.raises(ValueError):
        stimulus.fibre_sigma(0.0)


def test_rates_and_their_clocks():
    half, quarter = stimulus.rate("2"), stimulus.rate("3.2")
    assert half.clock_period == pytest.approx(1e-9)
    assert quarter.clock_period == pytest.approx(1.25e-9)
    assert quarter.bit_rate == pytest.approx(3.2e9)
    with pytest.raises(ValueError):
        stimulus.rate("3")


def evaluate(text, t):
    return eval(text, {"min": np.minimum, "max": np.maximum, "floor": np.floor, "time": t})


def test_clock_wave_crossings_and_edges():
    period, delay = 1.25e-9, 0.5e-9 + 1.25e-9 * 45 / 360
    t = np.arange(0, 6e-9, 0.5e-12)
    wave = evaluate(stimulus.clock_wave(period, delay), t)
    rising = t[1:][(wave[:-1] < 0.5) & (wave[1:] >= 0.5)]
    falling = t[1:][(wave[:-1] >= 0.5) & (wave[1:] < 0.5)]
    assert rising[1] == pytest.approx(delay + period, abs=1e-12)
    assert falling[falling > rising[1]][0] - rising[1] == pytest.approx(period / 2, abs=1e-12)
    # 80 ps from 0 to 1, so 64 ps from 10 to 90 %
    edge = t[(t > rising[1] - 100e-12) & (t < rising[1] + 100e-12)]
    level = wave[(t > rising[1] - 100e-12) & (t < rising[1] + 100e-12)]
    assert np.interp(0.9, level, edge) - np.interp(0.1, level, edge) == pytest.approx(64e-12, abs=1e-12)
    # it starts from mid-level
    assert wave[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        stimulus.clock_wave(period, delay, edge=period)
