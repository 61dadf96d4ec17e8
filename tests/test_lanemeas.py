import numpy as np
import pytest

from quelor import lanemeas, stimulus
from quelor.lanemeas import MeasurementError


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_read_table_picks_columns(tmp_path):
    path = tmp_path / "lane.txt"
    write_table(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4]])
    table = lanemeas.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("content", ["", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 x\n1e-9 2\n",
                                     "time v(a)\n1e-9 1\n0 2\n", "time v(a)\n0 nan\n1e-9 2\n"])
def test_read_table_rejects_garbled(tmp_path, content):
    path = tmp_path / "lane.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        lanemeas.read_table(path, ["time", "v(a)"])


def test_read_table_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        lanemeas.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "lane.txt"
    write_table(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    with pytest.raises(MeasurementError):
        lanemeas.read_table(path, ["time", "v(b)"])


def test_crossings_direction_and_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lanemeas.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert lanemeas.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def square_words(pattern, period=2e-9, step=10e-12):
    """Waveforms of eight rx_bits that hold each word for one clk500 period, and the clock."""
    t = np.arange(0, len(pattern) * period, step)
    slot = np.minimum((t / period).astype(int), len(pattern) - 1)
    bits = [np.array([(pattern[k] >> i) & 1 for k in slot], dtype=float) * 1.2 for i in range(8)]
    # clock rises in the middle of each word
    clock = np.where((t % period) >= period / 2, 1.2, 0.0)
    return t, bits, clock


def test_words_at_reads_each_word_once():
    pattern = [0x01, 0x80, 0x5A, 0xA5]
    t, bits, clock = square_words(pattern)
    edges, words = lanemeas.words_at(t, bits, clock, 0.6, start=0.0)
    assert list(words) == pattern
    assert edges[0] == pytest.approx(1e-9, abs=20e-12)


def test_words_at_needs_an_edge():
    t, bits, clock = square_words([1, 2])
    with pytest.raises(MeasurementError):
        lanemeas.words_at(t, bits, clock, 0.6, start=10e-9)


def build_words(serial, lag):
    """rx_bits words from a serial data stream, with D1 `lag` periods late."""
    d0 = serial[0::2]
    d1 = [0] * lag + serial[1::2]
    words = []
    for w in range(len(d0) // 2):
        word = d0[2 * w] | d0[2 * w + 1] << 1 | d1[2 * w] << 2 | d1[2 * w + 1] << 3
        words.append(word)
    return words


def test_data_bits_order_with_d1_lag():
    serial = stimulus.prbs7(64)
    words = build_words(serial, lanemeas.D1_LAG)
    received = lanemeas.data_bits(words)
    assert received == serial[:len(received)]
    assert len(received) >= 60
    # without the lag the same words decode to a different stream
    assert lanemeas.interleave(lanemeas.slicer_stream(words, 0, 1),
                               lanemeas.slicer_stream(words, 2, 3), 0) != serial[:len(received)]


def test_edge_bits_use_upper_positions():
    words = [0b01100000, 0b10010000]
    assert lanemeas.slicer_stream(words, 4, 5) == [0, 1, 1, 0]
    assert lanemeas.slicer_stream(words, 6, 7) == [1, 0, 0, 1]


def test_align_counts_errors():
    sent = stimulus.prbs7(300)
    received = list(sent[17:17 + 254])
    assert lanemeas.align(received, sent) == (17, 0)
    received[5] ^= 1
    received[100] ^= 1
    assert lanemeas.align(received, sent) == (17, 2)


def test_align_rejects_empty_and_long():
    with pytest.raises(MeasurementError):
        lanemeas.align([], [0, 1])
    with pytest.raises(MeasurementError):
        lanemeas.align([0, 1, 0], [0, 1])


def test_align_stuck_lane_makes_half_errors():
    sent = stimulus.prbs7(400)
    shift, errors = lanemeas.align([0] * 254, sent)
    assert errors > 100


def test_inner_eye_both_orders():
    assert lanemeas.inner_eye([0.1, -0.05, 0.2, -0.02], [1, 0, 1, 0]) == pytest.approx(0.12)
    assert lanemeas.inner_eye([-0.02, 0.2, -0.05, 0.1], [0, 1, 0, 1]) == pytest.approx(0.12)
    # a one sampled below a zero closes the eye
    assert lanemeas.inner_eye([-0.03, 0.2, 0.01], [1, 1, 0]) == pytest.approx(-0.04)


def test_inner_eye_needs_both_levels():
    with pytest.raises(MeasurementError):
        lanemeas.inner_eye([0.1, 0.2], [1, 1])
    with pytest.raises(MeasurementError):
        lanemeas.inner_eye([0.1], [1, 0])


def test_eye_height_of_sampled_nrz():
    sent = stimulus.prbs7(200)
    ui = 500e-12
    t = np.arange(0, 200 * ui, 5e-12)
    level = np.array([sent[min(int(x / ui), 199)] for x in t], dtype=float)
    vdiff = 0.15 * (2 * level - 1)
    # a slower settling that reaches only 80 % by mid-bit would read 0.24
    times = (np.arange(10, 190) + 0.5) * ui
    assert lanemeas.eye_height(times, t, vdiff, sent) == pytest.approx(0.30, abs=1e-6)


def test_energy_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 20e-3)
    current[t > 5e-9] = 40e-3
    # 1.2 V at 30 mA average over the window 0..10 ns is 36 mW, 18 pJ a bit at 2 Gb/s
    assert lanemeas.energy_pj_per_bit(t, current, 1.2, 0.0, 10e-9, 2e9) == pytest.approx(18.0, rel=1e-3)
    assert lanemeas.energy_pj_per_bit(t, current, 1.2, 6e-9, 10e-9, 2e9) == pytest.approx(24.0, rel=1e-3)


def test_energy_rejects_bad_window_and_sign():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        lanemeas.energy_pj_per_bit(t, np.ones_like(t), 1.2, 5e-9, 20e-9, 2e9)
    with pytest.raises(MeasurementError):
        lanemeas.energy_pj_per_bit(t, -np.ones_like(t), 1.2, 0, 10e-9, 2e9)


def test_documented_serial_order():
    # word w holds, in time order, D1 older, D0 older, D1 newer, D0 newer
    # (word k starts at serial position 4k - 1)
    words = [0b0000, 0b0100, 0b0001, 0b1000, 0b0010, 0b0000]
    serial = lanemeas.data_bits(words)
    assert [index for index, bit in enumerate(serial) if bit] == [3, 8, 13, 18]


def test_residuals_fold_into_one_ui_with_sign():
    start, ui = 2e-9, 500e-12
    instants = start + np.array([3 * ui + 120e-12, 7 * ui + 80e-12, 10 * ui + 490e-12])
    found = lanemeas.residuals(instants, start, 100e-12, ui)
    assert found == pytest.approx([20e-12, -20e-12, -110e-12])
    # a late instant and an early one stay apart in sign
    assert lanemeas.residuals([start + 350e-12], start, 100e-12, ui)[0] == pytest.approx(250e-12)
    assert lanemeas.residuals([start + 351e-12], start, 100e-12, ui)[0] == pytest.approx(-249e-12)


def test_peak_to_peak_of_a_sine_inside_the_window():
    t = np.linspace(0, 100e-9, 20001)
    # 10 mV at 356 MHz on 1.2 V, and a 50 mV step outside the window
    v = 1.2 + 0.01 * np.sin(2 * np.pi * 356e6 * t) + np.where(t < 10e-9, 0.05, 0.0)
    assert lanemeas.peak_to_peak(t, v, 20e-9, 100e-9) == pytest.approx(0.02, rel=1e-3)
    assert lanemeas.peak_to_peak(t, v, 5e-9, 100e-9) == pytest.approx(0.07, rel=1e-2)


def test_peak_to_peak_rejects_bad_window_and_values():
    t = np.linspace(0, 10e-9, 101)
    v = np.ones_like(t)
    with pytest.raises(MeasurementError):
        lanemeas.peak_to_peak(t, v, 5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        lanemeas.peak_to_peak(t, v, 5e-9, 2e-9)
    v[50] = np.nan
    with pytest.raises(MeasurementError):
        lanemeas.peak_to_peak(t, v, 1e-9, 9e-9)


# quarter-rate serial order
def test_serial_order_of_four_slicers_with_a_lag():
    # slicers D0 D1 D2 D3 on rx_bits 0..7, D3 one period late; a one in D1's newer sample of word 1
    # and in D3's older sample of word 2 (its own period 4, so serial period 3)
    layout = [(0, 1, 0), (2, 3, 0), (4, 5, 0), (6, 7, 1)]
    words = [0, 1 << 3, 1 << 6, 0]
    bits = lanemeas.serial(words, layout)
    assert len(bits) == 4 * 7
    assert [index for index, bit in enumerate(bits) if bit] == [4 * 3 + 1, 4 * 3 + 3]


def test_serial_matches_the_half_rate_order():
    words = [0b0000, 0b0100, 0b0001, 0b1000, 0b0010, 0b0000]
    assert lanemeas.serial(words, [(0, 1, 0), (2, 3, lanemeas.D1_LAG)]) == lanemeas.data_bits(words)


def test_serial_rejects_no_slicer_negative_lag_and_few_words():
    with pytest.raises(MeasurementError):
        lanemeas.serial([1, 2], [])
    with pytest.raises(MeasurementError):
        lanemeas.serial([1, 2], [(0, 1, 0), (2, 3, -1)])
    with pytest.raises(MeasurementError):
        lanemeas.serial([1], [(0, 1, 0), (2, 3, 2)])


# clock jitter against the ideal grid
def test_grid_deviation_of_a_known_wander():
    period = 1.25e-9
    wander = np.array([0.0, 3e-12, -2e-12, 1e-12, 0.0])
    times = 2e-9 + period * np.arange(5) + wander
    deviation = lanemeas.grid_deviation(times, period)
    assert deviation == pytest.approx(wander - wander.mean(), abs=1e-16)
    # one crossing missing keeps the others on their slots
    kept = np.delete(times, 2)
    assert np.ptp(lanemeas.grid_deviation(kept, period)) == pytest.approx(3e-12, abs=1e-16)


def test_grid_deviation_rejects_the_wrong_period_and_garbled_times():
    times = 2e-9 + 1.25e-9 * np.arange(6)
    with pytest.raises(MeasurementError):
        lanemeas.grid_deviation(times, 1.0e-9)
    with pytest.raises(MeasurementError):
        lanemeas.grid_deviation(times, 2.5e-9)
    with pytest.raises(MeasurementError):
        lanemeas.grid_deviation(times[::-1], 1.25e-9)
    with pytest.raises(MeasurementError):
        lanemeas.grid_deviation(times[:1], 1.25e-9)
    with pytest.raises(MeasurementError):
        lanemeas.grid_deviation(np.append(times, np.nan), 1.25e-9)


def test_clock_jitter_is_the_worst_set_in_both_orders():
    period = 1.25e-9
    grid = 2e-9 + period * np.arange(8)
    quiet = grid + 1e-12 * np.array([0, 1, 0, 1, 0, 1, 0, 1])
    noisy = grid + 0.6e-9 + 1e-12 * np.array([0, 4, -4, 0, 0, 0, 0, 0])
    assert lanemeas.clock_jitter([quiet, noisy], period) == pytest.approx(8e-12, abs=1e-16)
    assert lanemeas.clock_jitter([noisy, quiet], period) == pytest.approx(8e-12, abs=1e-16)
    with pytest.raises(MeasurementError):
        lanemeas.clock_jitter([], period)


# pulse centre and interpolator code
def test_pulse_centre_of_an_isolated_bit():
    step = 1e-12
    ui = 312.5e-12
    sigma = stimulus.fibre_sigma(0.5)
    t = np.arange(0, 3e-9, step)
    pulse = stimulus.gaussian_lowpass(((t >= 1e-9) & (t < 1e-9 + ui)).astype(float), step, sigma)
    # a symmetric pulse is centred on the middle of its bit, half a sample late from the grid
    assert lanemeas.pulse_centre(t, pulse) == pytest.approx(1e-9 + ui / 2 - step / 2, abs=1.5e-12)


def test_pulse_centre_ignores_a_later_lobe_and_needs_both_sides():
    t = np.arange(0, 10.0, 0.01)
    pulse = np.exp(-((t - 3.0) ** 2)) + 0.45 * np.exp(-((t - 7.0) ** 2))
    assert lanemeas.pulse_centre(t, pulse) == pytest.approx(3.0, abs=0.01)
    with pytest.raises(MeasurementError):
        lanemeas.pulse_centre(t[t < 3.2], pulse[t < 3.2])
    with pytest.raises(MeasurementError):
        lanemeas.pulse_centre(t, -pulse)


def test_code_at_instant_interpolates_and_wraps():
    ui, span, count = 312.5e-12, 32, 128
    codes = [2, 10, 18, 26]
    # 9.8 ps a code, code 2 at 100 ps past a bit boundary
    instants = [100e-12 + (code - 2) * ui / span for code in codes]
    assert lanemeas.code_at_instant(codes, instants, 4 * ui + 100e-12 + 6 * ui / span, ui, span, count) == 8
    # a target just before code 2's instant is taken one UI later, at code 32 rather than 0
    assert lanemeas.code_at_instant(codes, instants, 100e-12 - 2 * ui / span, ui, span, count) == 32
    # instants that wrap past a UI inside the measured codes are unwrapped
    wrapped = [(instant + 200e-12) % ui for instant in instants]
    assert lanemeas.code_at_instant(codes, wrapped, 300e-12 + 6 * ui / span, ui, span, count) == 8


def test_code_at_instant_rejects_falling_instants_and_bad_codes():
    ui = 312.5e-12
    with pytest.raises(MeasurementError):
        lanemeas.code_at_instant([2, 10, 18], [100e-12, 80e-12, 60e-12], 0.0, ui, 32, 128)
    with pytest.raises(MeasurementError):
        lanemeas.code_at_instant([2, 40], [100e-12, 200e-12], 0.0, ui, 32, 128)
    with pytest.raises(MeasurementError):
        lanemeas.code_at_instant([2], [100e-12], 0.0, ui, 32, 128)


def test_sign_change_and_nearest_zero_in_both_slopes():
    codes = [0, 16, 32, 48]
    assert lanemeas.sign_change(codes, [-3.0, -1.0, 2.0, 5.0]) == (16, 32)
    assert lanemeas.nearest_zero(codes, [-3.0, -1.0, 2.0, 5.0]) == 16
    assert lanemeas.nearest_zero(codes, [3.0, 0.5, -2.0, -5.0]) == 16
    assert lanemeas.nearest_zero(codes, [3.0, 2.0, -0.5, -5.0]) == 32
    with pytest.raises(MeasurementError):
        lanemeas.sign_change(codes, [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasurementError):
        lanemeas.sign_change(codes, [-1.0, 2.0, -3.0, 4.0])
    with pytest.raises(MeasurementError):
        lanemeas.sign_change([0, 32, 16, 48], [-3.0, -1.0, 2.0, 5.0])


def eight_clocks(shifts_ps, period=1.25e-9, count=6, start=2.3e-9):
    """Rising crossings of eight clocks period/8 apart, each moved by its shift."""
    return [start + index * period / 8 + shift * 1e-12 + period * np.arange(count)
            for index, shift in enumerate(shifts_ps)]


def test_clock_spacing_of_evenly_placed_clocks_is_zero():
    assert lanemeas.clock_spacing(eight_clocks([0.0] * 8), 1.25e-9) == pytest.approx(0.0, abs=1e-15)
    # a delay common to all eight does not count
    assert lanemeas.clock_spacing(eight_clocks([7.0] * 8), 1.25e-9) == pytest.approx(0.0, abs=1e-15)


def test_clock_spacing_is_the_worst_error_in_both_orders():
    shifts = [0.0, 0.0, 8.0, 0.0, 0.0, -4.0, 0.0, 0.0]
    # errors less their mean of 0.5 ps: the worst is 7.5 ps
    assert lanemeas.clock_spacing(eight_clocks(shifts), 1.25e-9) * 1e12 == pytest.approx(7.5)
    assert lanemeas.clock_spacing(eight_clocks(shifts[::-1]), 1.25e-9) * 1e12 == pytest.approx(7.5)


def test_clock_spacing_averages_each_clocks_wander():
    sets = eight_clocks([0.0] * 8)
    sets[3] = sets[3] + np.array([3, -3, 3, -3, 3, -3]) * 1e-12
    sets[6] = sets[6] + 5e-12
    assert lanemeas.clock_spacing(sets, 1.25e-9) * 1e12 == pytest.approx(5.0 - 5.0 / 8)


def test_clock_spacing_folds_a_clock_that_starts_a_period_later():
    sets = eight_clocks([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2.0])
    sets[7] = sets[7][1:]
    assert lanemeas.clock_spacing(sets, 1.25e-9) * 1e12 == pytest.approx(2.0 - 2.0 / 8)


def test_clock_spacing_refuses_missing_or_garbled_clocks():
    with pytest.raises(MeasurementError):
        lanemeas.clock_spacing(eight_clocks([0.0] * 8)[:1], 1.25e-9)
    sets = eight_clocks([0.0] * 8)
    sets[2] = sets[2][:1]
    with pytest.raises(MeasurementError):
        lanemeas.clock_spacing(sets, 1.25e-9)
    sets = eight_clocks([0.0] * 8)
    sets[4] = sets[4] + 0.4e-9 * np.arange(6)
    with pytest.raises(MeasurementError):
        lanemeas.clock_spacing(sets, 1.25e-9)
