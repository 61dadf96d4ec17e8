import math
import re

import numpy as np
import pytest

from quelor import frontend
from quelor.lanemeas import MeasurementError


def test_slope_known_and_degenerate():
    assert frontend.slope([1, 2, 3], [10, 30, 50]) == pytest.approx(20)
    with pytest.raises(MeasurementError):
        frontend.slope([1], [2])
    with pytest.raises(MeasurementError):
        frontend.slope([1, 1], [2, 3])


def test_rising_crossing_interpolates():
    assert frontend.rising_crossing([0, 1, 2, 3], [-3, -1, 1, 3]) == pytest.approx(1.5)
    assert frontend.rising_crossing([0, 1, 2], [-1, -0.25, 0.75]) == pytest.approx(1.25)


@pytest.mark.parametrize("values", [[3, 1, -1, -3], [-1, 1, -1, 1], [1, 2, 3, 4], [-4, -3, -2, -1]])
def test_rising_crossing_rejects_falling_double_or_none(values):
    with pytest.raises(MeasurementError):
        frontend.rising_crossing([0, 1, 2, 3], values)


def test_serpentine_reverses_odd_codes():
    assert list(frontend.serpentine(3, [-1, 0, 1])) == [-1, 0, 1, 1, 0, -1, -1, 0, 1]


def synthetic_window(thresholds, offsets, gain=2.7):
    centres = np.linspace(thresholds[0], thresholds[-1], len(thresholds))
    inputs = np.repeat(centres, len(offsets)) + frontend.serpentine(len(thresholds), offsets)
    codes = np.repeat(np.arange(len(thresholds)), len(offsets))
    output = np.tanh(gain * (inputs - np.asarray(thresholds)[codes]) / 0.3) * 0.3
    return centres, output


def test_window_crossings_recover_unequal_thresholds_in_both_orders():
    offsets = list(frontend.WINDOW)
    for thresholds in ([-0.02, 0.005, 0.045, 0.07], [-0.02, 0.015, 0.035, 0.07]):
        centres, output = synthetic_window(thresholds, offsets)
        found = frontend.window_crossings(centres, offsets, output)
        assert found == pytest.approx(thresholds, abs=2e-5)


def test_window_crossings_fail_outside_window_and_on_short_table():
    offsets = list(frontend.WINDOW)
    centres, output = synthetic_window([-0.02, 0.05, 0.08], offsets)
    with pytest.raises(MeasurementError, match="code 1"):
        frontend.window_crossings(centres, offsets, output)
    centres, output = synthetic_window([-0.02, 0.03, 0.08], offsets)
    with pytest.raises(MeasurementError):
        frontend.window_crossings(centres, offsets, output[:-1])


def test_photocurrent_at_inverts_the_transfer():
    current = np.linspace(-40e-6, 130e-6, 69)
    voltage = 0.002 + 890 * current
    found = frontend.photocurrent_at(current, voltage, [0.002, 0.002 + 890 * 50e-6])
    assert found == pytest.approx([0.0, 50e-6], abs=1e-12)
    with pytest.raises(MeasurementError):
        frontend.photocurrent_at(current, voltage, [1.0])
    with pytest.raises(MeasurementError):
        frontend.photocurrent_at(current, voltage[::-1], [0.01])


@pytest.mark.parametrize("table", [[0, 1, 1, 2], [0, 2, 1, 3], [3, 2, 1, 0]])
def test_dac_table_must_rise(table):
    with pytest.raises(MeasurementError):
        frontend.check_dac_table(table)
    frontend.check_dac_table(sorted(set(table)))


def test_balance_code_is_nearest():
    table = np.arange(256) * 0.44 - 19.0
    assert frontend.balance_code(table, 8.9) == 63
    assert frontend.balance_code(table[::-1], 8.9) == 192


def pwl_levels(text, name):
    """Index and level pairs of one pwl bit source."""
    block = text.split(f"{name} ", 1)[1].split("+ )", 1)[0]
    pairs = re.findall(r"^\+ , (\S+), (\S+)$", block, re.M)
    return np.array([float(index) for index, _ in pairs]), np.array([float(level) for _, level in pairs])


def test_code_sources_set_the_bits_of_each_index():
    for codes in ([0, 1, 2, 3, 4, 8, 100, 255], [0, 255], [7, 7, 7, 6, 6]):
        text = frontend.code_sources(1.2, codes)
        for bit in range(8):
            # ngspice refuses a pwl whose abscissa does not rise
            assert np.all(np.diff(pwl_levels(text, f"bd{bit}")[0]) > 0)
        for index, code in enumerate(codes):
            bits = [int(round(np.interp(index, *pwl_levels(text, f"bd{bit}")) / 1.2)) for bit in range(8)]
            assert sum(bit << position for position, bit in enumerate(bits)) == code


def test_code_steps_ramp_the_changed_bits_under_the_hold():
    levels, hold, window = frontend.code_steps([0, 1, 3], 2)
    lead = frontend.LEAD
    assert len(levels) == len(hold) == len(window) == 3 * (lead + 2)
    assert list(window) == ([False] * lead + [True] * 2) * 3
    assert list(hold) == [0] * (lead + 2) + ([1] * lead + [0] * 2) * 2
    # code 1: bit 0 rises a sixth at a time; code 3: bit 1 follows while bit 0 stays high
    assert levels[lead + 2:2 * lead + 2, 0] == pytest.approx(np.arange(1, lead + 1) / lead)
    assert np.all(levels[2 * lead + 4:3 * lead + 4, 0] == 1)
    assert levels[2 * lead + 4:3 * lead + 4, 1] == pytest.approx(np.arange(1, lead + 1) / lead)
    codes = [sum(int(bit) << position for position, bit in enumerate(row)) for row in levels[window]]
    assert codes == [0, 0, 1, 1, 3, 3]


def test_code_steps_fall_as_well_as_rise():
    levels, hold, window = frontend.code_steps([2, 0], 1)
    lead = frontend.LEAD
    assert levels[lead + 1:2 * lead + 1, 1] == pytest.approx(1 - np.arange(1, lead + 1) / lead)
    assert list(hold[lead + 1:]) == [1] * lead + [0]


@pytest.mark.parametrize("codes", [[], [0, 256], [-1, 3]])
def test_code_steps_reject_missing_or_garbled_codes(codes):
    with pytest.raises(MeasurementError):
        frontend.code_steps(codes, 4)


def test_hold_sources_follow_the_hold_and_reach_every_inverter():
    text = frontend.hold_sources([0, 0, 1, 1, 0])
    index, level = pwl_levels(text, "bhold")
    assert np.interp([0, 1, 2, 3, 4], index, level) == pytest.approx([0, 0, 1, 1, 0])
    for bit in range(8):
        assert f"bgate{bit} xpa.xdac.dn{bit} vssa" in text
        assert f"v(d{bit})" in text


def test_fill_table_keeps_low_bit_weights():
    # bit 1 weighs 2.2 units and bit 0 one, on a slope that grows with the code
    def threshold(code):
        return -18.0 + 0.44 * ((code >> 2) * 4 + 1.0 * (code & 1) + 1.1 * (code & 2)) + 1e-4 * code ** 2
    truth = np.array([threshold(code) for code in range(256)])
    filled = frontend.fill_table(frontend.MEASURED, truth[frontend.MEASURED])
    assert filled == pytest.approx(truth, abs=0.01)
    assert filled[frontend.MEASURED] == pytest.approx(truth[frontend.MEASURED])


def test_sweep_order_takes_every_measured_code_once_a_bit_at_a_time():
    order = frontend.sweep_order()
    assert sorted(order) == frontend.MEASURED
    flips = [bin(first ^ second).count("1") for first, second in zip(order, order[1:])]
    assert max(flips) <= 3
    assert flips.count(1) >= len(flips) - 4


@pytest.mark.parametrize("codes", [[0, 4, 255], [1, 2, 3, 4, 255], [0, 1, 2, 3, 4, 254], [0, 1, 2, 3, 3, 255]])
def test_fill_table_rejects_missing_codes(codes):
    with pytest.raises(MeasurementError):
        frontend.fill_table(codes, np.arange(len(codes), dtype=float))


def rc_step(tau=100e-12, start=2e-9, stop=10e-9, step=1e-12):
    t = np.arange(0, stop, step)
    return t, np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)


def test_pulse_from_step_is_a_one_ui_pulse():
    t, v = rc_step()
    pulse, precursor = frontend.pulse_from_step(t, 3.0 * v, 2e-9, 3.0)
    expected_peak = 1 - math.exp(-5)
    assert np.max(pulse) == pytest.approx(expected_peak, rel=1e-3)
    assert np.argmax(pulse) * frontend.GRID == pytest.approx(frontend.UI, abs=frontend.GRID)
    assert pulse[0] == pytest.approx(0, abs=1e-6)
    assert precursor == pytest.approx(0, abs=1e-9)
    # summed over every UI it gives the step's final value
    samples = int(round(frontend.UI / frontend.GRID))
    assert np.sum(pulse[40::samples]) == pytest.approx(1.0, rel=1e-3)


def test_pulse_from_step_sees_a_late_step_and_a_short_run():
    t, v = rc_step(start=2.2e-9)
    pulse, _ = frontend.pulse_from_step(t, v, 2e-9, 1.0)
    assert np.argmax(pulse) * frontend.GRID == pytest.approx(frontend.UI + 200e-12, abs=frontend.GRID)
    t, v = rc_step(stop=6e-9)
    with pytest.raises(MeasurementError):
        frontend.pulse_from_step(t, v, 2e-9, 1.0)


def test_pole_time_of_a_single_pole():
    frequency = np.logspace(7, 10.6, 181)
    corner = 2.7e9
    magnitude = 3.1 / np.sqrt(1 + (frequency / corner) ** 2)
    assert frontend.pole_time(frequency, magnitude) == pytest.approx(1 / (2 * math.pi * corner), rel=0.005)
    with pytest.raises(MeasurementError):
        frontend.pole_time(frequency, np.full_like(frequency, 3.1))
    with pytest.raises(MeasurementError):
        frontend.pole_time(frequency[::-1], magnitude)


def test_limiter_curve_thins_and_keeps_shape():
    vin = np.linspace(-400, 400, 801)
    vout = 700 * np.tanh(vin / 200)
    curve_in, curve_out = frontend.limiter_curve(vin, vout, spacing=10)
    assert np.all(np.diff(curve_in) >= 10)
    assert curve_out == pytest.approx(700 * np.tanh(curve_in / 200))
    with pytest.raises(MeasurementError):
        frontend.limiter_curve(vin, -vout)
    with pytest.raises(MeasurementError):
        frontend.limiter_curve(vin[::-1], vout[::-1])


def test_printed_reads_one_value():
    log = "Circuit: x\ninoise_total = 5.074e-07\n"
    assert frontend.printed(log, "inoise_total") == pytest.approx(5.074e-07)
    for bad in ("", log + log, "inoise_total = nan\n", "inoise_total = x\n"):
        with pytest.raises(MeasurementError):
            frontend.printed(bad, "inoise_total")


def parameter_items():
    return {
        "corner": "tt", "ui_ps": 500, "grid_ps": 5, "zt_ohm": 888.3, "pulse_mv": [0.01, 0.8, 0.05],
        "gain_pre": 8.67, "limit_in_mv": [-300, 0, 300], "limit_out_mv": [-690, 0, 690], "pole_ps": 58.4,
        "dac_mv": np.linspace(-17.6, 95.1, 256), "trim_step_mv": 0.65, "slicer_offset_mv": [0, 0, 0, 0],
        "kickback_mv": 0.4, "instant_rise_ps": np.arange(64) * 15.625, "instant_fall_ps": np.arange(64) * 15.625 + 500,
        "decision_rise_ps": 38.0, "decision_fall_ps": 41.5, "noise_input_ua": 0.507, "noise_slicer_mv": 0.5, "jitter_rms_ps": 2.0,
    }


def test_parameter_text_has_every_key_once_in_order():
    text = frontend.parameter_text(parameter_items())
    lines = text.splitlines()
    assert lines[0].startswith("# generated by benches/model.py at corner tt (schematic)")
    keys = [line.split()[0] for line in lines if not line.startswith("#")]
    assert keys == [key for key in frontend.ORDER if key not in frontend.OPTIONAL]
    dac = next(line for line in lines if line.startswith("dac_mv ")).split()[1:]
    assert len(dac) == 256 and float(dac[0]) == pytest.approx(-17.6)
    assert re.search(r"^zt_ohm 888\.3$", text, re.M)


@pytest.mark.parametrize("change", [
    lambda items: items.pop("trim_step_mv"),
    lambda items: items.update(extra=1),
    lambda items: items.update(dac_mv=np.zeros(255)),
    lambda items: items.update(instant_rise_ps=np.zeros(63)),
    lambda items: items.update(pole_ps=float("nan")),
])
def test_parameter_text_rejects_missing_extra_or_garbled(change):
    items = parameter_items()
    change(items)
    with pytest.raises(MeasurementError):
        frontend.parameter_text(items)


# quarter rate

def test_pulse_from_step_at_the_quarter_rate_grid():
    t, v = rc_step(tau=50e-12)
    grid = frontend.GRIDS["3.2"]
    pulse, _ = frontend.pulse_from_step(t, v, 2e-9, 1.0, grid, 312.5e-12)
    expected_peak = 1 - math.exp(-312.5 / 50)
    assert np.max(pulse) == pytest.approx(expected_peak, rel=1e-3)
    # exactly 125 samples a UI, so the pulse peaks at the UI's end and sums back to the step
    assert np.argmax(pulse) == 125
    assert np.sum(pulse[60::125]) == pytest.approx(1.0, rel=1e-3)


def test_referred_noise_divides_by_the_gain():
    assert frontend.referred_noise(1.2e-3, 1.5e3) == pytest.approx(0.8e-6)
    for output, gain in ((1e-3, 0.0), (1e-3, -1e3), (float("nan"), 1e3), (-1e-3, 1e3)):
        with pytest.raises(MeasurementError):
            frontend.referred_noise(output, gain)


def test_reported_takes_one_value():
    lines = ["decision_after_clock_rise_ps = 31.50", "decision_after_clock_fall_ps = 28.00"]
    assert frontend.reported(lines, "decision_after_clock_rise_ps") == pytest.approx(31.5)
    with pytest.raises(MeasurementError):
        frontend.reported(lines + lines[:1], "decision_after_clock_rise_ps")
    with pytest.raises(MeasurementError):
        frontend.reported(lines, "kickback_mv")


def quarter_items():
    items = {key: value for key, value in parameter_items().items() if key in frontend.ORDER_32}
    items.update({
        "ui_ps": 312.5, "grid_ps": 2.5, "slicer_names": frontend.SLICER_NAMES_32,
        "slicer_place_ui": frontend.SLICER_PLACE_UI_32, "slicer_lag": frontend.SLICER_LAG_32,
        "slicer_offset_mv": [0.1] * 8, "pi_codes": 128, "instant_rise_ps": np.arange(128) * 9.765625,
        "instant_fall_ps": np.arange(128) * 9.765625 + 625, "slicer_skew_ps": [0.0] * 8,
        "vddc_ripple_mvpp": 10.0,
    })
    return items


def test_quarter_rate_parameter_text_in_order():
    text = frontend.parameter_text(quarter_items(), rate="3.2", notes={"slicer_skew_ps": "zeros for now"})
    lines = text.splitlines()
    keys = [line.split()[0] for line in lines if not line.startswith("#")]
    assert keys == [key for key in frontend.ORDER_32 if key != "clock_ps_per_mv"]
    assert "slicer_names D0 D1 D2 D3 E0 E1 E2 E3" in lines
    assert "slicer_lag 0 0 0 1 0 0 1 1" in lines
    assert "slicer_place_ui 0 1 2 3 0.5 1.5 2.5 3.5" in lines
    assert lines[lines.index("slicer_skew_ps 0 0 0 0 0 0 0 0") - 1] == "# zeros for now"
    items = quarter_items()
    items["clock_ps_per_mv"] = 0.26
    keys = [line.split()[0] for line in frontend.parameter_text(items, rate="3.2").splitlines()
            if not line.startswith("#")]
    assert keys == frontend.ORDER_32


@pytest.mark.parametrize("change", [
    lambda items: items.update(slicer_offset_mv=[0.0] * 4),
    lambda items: items.update(instant_rise_ps=np.zeros(64)),
    lambda items: items.update(slicer_names=frontend.SLICER_NAMES_32[:7]),
    lambda items: items.update(slicer_names=["D0", "D1", "D2", "D3", "E0", "E1", "E2", "E 3"]),
    lambda items: items.pop("slicer_lag"),
    lambda items: items.update(kickback_mv=float("nan")),
])
def test_quarter_rate_parameter_text_rejects_missing_or_garbled(change):
    items = quarter_items()
    change(items)
    with pytest.raises(MeasurementError):
        frontend.parameter_text(items, rate="3.2")


def test_two_gigabit_items_are_refused_at_the_quarter_rate():
    with pytest.raises(MeasurementError):
        frontend.parameter_text(parameter_items(), rate="3.2")
