import math

import numpy as np
import pytest

from quelor import curves
from quelor.lanemeas import MeasurementError


# model output
def test_parse_figures_reads_the_names():
    figures = curves.parse_figures("ber_estimate = 5.8e-12\nber_bits = 4096\ncpu_s = 1.6\n", ["ber_estimate"])
    assert figures["ber_estimate"] == 5.8e-12
    assert figures["ber_bits"] == 4096


@pytest.mark.parametrize("text", ["ber_bits = 4096\n", "ber_estimate = 1e-12\nlocked\n",
                                  "ber_estimate = x\n", "ber_estimate = nan\n", ""])
def test_parse_figures_rejects_missing_and_garbled_output(text):
    with pytest.raises(MeasurementError):
        curves.parse_figures(text, ["ber_estimate"])


def test_run_model_checks_exit_status_and_program(tmp_path, fake_model):
    good = fake_model('echo "errors = 0"\necho "bits = $#"')
    assert curves.run_model("run", ["--bits", 10], ["errors", "bits"], good)["bits"] == 3
    bad = fake_model('echo "errors = 0"\necho "no lock" >&2\nexit 1')
    with pytest.raises(MeasurementError, match="no lock"):
        curves.run_model("run", [], ["errors"], bad)
    with pytest.raises(MeasurementError, match="not built"):
        curves.run_model("run", [], [], tmp_path / "none")


# parameter file
PARAMS = "corner ss\ngrid_ps 5\n# comment\npulse_mv 0 1 2 1 0  # tail\n"


def test_parameter_list_reads_one_key():
    assert curves.parameter_list(PARAMS, "pulse_mv", 5) == [0, 1, 2, 1, 0]
    assert curves.parameter_list(PARAMS, "grid_ps", 1) == [5]


@pytest.mark.parametrize("text, count", [(PARAMS, 4), ("grid_ps 5\n", 1), ("pulse_mv 0 x\n", None),
                                         ("pulse_mv 0 1\npulse_mv 0 1\n", None), ("pulse_mv 0 inf\n", None)])
def test_parameter_list_rejects_bad_items(text, count):
    with pytest.raises(MeasurementError):
        curves.parameter_list(text, "pulse_mv", count)


# 1e-12 crossing
def test_log_crossing_of_a_known_slope():
    amplitude = np.arange(6, 17)
    ber = 10.0 ** (-1.5 * (amplitude - 2))
    assert curves.log_crossing(amplitude, ber, 1e-12) == pytest.approx(10.0)
    # between grid points the interpolation is linear in log10
    assert curves.log_crossing([9, 11], [1e-10, 1e-13], 1e-12) == pytest.approx(9 + 4 / 3)


def test_log_crossing_fails_without_a_bracket():
    with pytest.raises(MeasurementError, match="never fall"):
        curves.log_crossing([6, 7, 8], [1e-5, 1e-7, 1e-9], 1e-12)
    with pytest.raises(MeasurementError, match="never fall"):
        curves.log_crossing([6, 7, 8], [1e-14, 1e-10, 1e-5], 1e-12)
    with pytest.raises(MeasurementError, match="zero"):
        curves.log_crossing([6, 7], [1e-9, 0.0], 1e-12)
    with pytest.raises(MeasurementError):
        curves.log_crossing([6, 7], [1e-9], 1e-12)
    with pytest.raises(MeasurementError):
        curves.log_crossing([6, 7], [1e-9, math.nan], 1e-12)


# bathtub
def bathtub(phase, centre, floor):
    return 10.0 ** (floor + 100 * (phase - centre) ** 2)


def test_bathtub_edges_of_a_known_tub():
    phase = np.linspace(-0.5, 0.5, 201)
    left, right = curves.bathtub_edges(phase, bathtub(phase, 0.05, -20), 1e-12)
    assert left == pytest.approx(0.05 - math.sqrt(0.08), abs=1e-3)
    assert right == pytest.approx(0.05 + math.sqrt(0.08), abs=1e-3)


def test_bathtub_takes_the_deeper_of_two_dips_in_either_order():
    phase = np.linspace(-0.5, 0.5, 201)
    shallow = bathtub(phase, -0.3, -14)
    deep = bathtub(phase, 0.25, -16)
    ber = np.minimum(shallow, deep)
    left, right = curves.bathtub_edges(phase, ber, 1e-12)
    assert (left + right) / 2 == pytest.approx(0.25, abs=0.02)
    left, right = curves.bathtub_edges(phase, ber[::-1].copy(), 1e-12)
    assert (left + right) / 2 == pytest.approx(-0.25, abs=0.02)


def test_bathtub_edges_fail_without_an_opening_or_a_wall():
    phase = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(MeasurementError, match="not below"):
        curves.bathtub_edges(phase, np.full(11, 1e-6), 1e-12)
    with pytest.raises(MeasurementError, match="stays below"):
        curves.bathtub_edges(phase, 10.0 ** (-20 + 10 * phase), 1e-12)
    with pytest.raises(MeasurementError, match="rise"):
        curves.bathtub_edges(phase[::-1], bathtub(phase, 0, -20), 1e-12)


# jitter tolerance bisection
def test_geometric_grid():
    grid = curves.geometric_grid(1 / 16, 32, 32)
    assert len(grid) == 9 * 32 + 1
    assert grid[0] == pytest.approx(1 / 16) and grid[-1] == pytest.approx(32)
    assert grid[32] == pytest.approx(1 / 8)
    with pytest.raises(MeasurementError):
        curves.geometric_grid(1, 3, 1)


def test_bisection_finds_a_known_limit_in_a_fixed_count():
    grid = curves.geometric_grid(1 / 16, 32, 32)
    found = curves.bisect_largest(lambda amplitude: amplitude <= 0.37, grid)
    assert found["largest_pass"] <= 0.37 < found["smallest_fail"]
    assert found["smallest_fail"] / found["largest_pass"] == pytest.approx(2 ** (1 / 32))
    assert len(found["trials"]) <= 2 + math.ceil(math.log2(len(grid) - 1))
    assert not found["capped"]


def test_bisection_limits():
    grid = curves.geometric_grid(1 / 16, 32, 32)
    capped = curves.bisect_largest(lambda amplitude: True, grid)
    assert capped["capped"] and capped["largest_pass"] == pytest.approx(32)
    assert len(capped["trials"]) == 2
    # passing above a limit instead of below it fails at the smallest value
    with pytest.raises(MeasurementError, match="smallest"):
        curves.bisect_largest(lambda amplitude: amplitude >= 0.37, grid)
    with pytest.raises(MeasurementError):
        curves.bisect_largest(lambda amplitude: True, [1.0, 0.5])


# sampling phase of a code
def linear_table(start_ps):
    return [(start_ps + code * 1000 / 64) % 1000 for code in range(64)]


def test_code_phase_across_the_wrap():
    table = linear_table(900)
    assert curves.code_phase_ui([table], 8, 0) == pytest.approx(0.25)
    assert curves.code_phase_ui([table], -8, 0) == pytest.approx(-0.25)
    assert curves.code_phase_ui([table], 66, 2) == pytest.approx(2.0)
    # two tables are averaged
    uneven = list(table)
    uneven[10] = (uneven[10] + 20) % 1000
    assert curves.code_phase_ui([table, uneven], 10, 0) == pytest.approx((156.25 + 10) / 500)


def test_code_phase_refuses_a_table_that_does_not_wind_once():
    with pytest.raises(MeasurementError, match="winds"):
        curves.code_phase_ui([[code * 2.0 for code in range(64)]], 4, 0)


def test_pulse_centre():
    assert curves.pulse_centre_ps([0, 1, 3, 4, 3, 1, 0, 0, 0], 5) == pytest.approx(15)
    assert curves.pulse_centre_ps([0, 4, 4, 4, 4, 0], 5) == pytest.approx(12.5)
    with pytest.raises(MeasurementError):
        curves.pulse_centre_ps([0, 0, 0], 5)


def test_same_bit_offsets_follow_the_pulse_centre():
    table = linear_table(0)
    assert curves.same_bit_offsets([table], 0, 0, range(-32, 33)) == list(range(-16, 16))
    assert curves.same_bit_offsets([table], 0, 100, range(-32, 33)) == list(range(-9, 23))
    assert curves.same_bit_offsets([table], 0, -100, range(-32, 33)) == list(range(-22, 10))


def test_same_assumptions():
    points = [{"noise_input_ua": 0.6, "noise_slicer_mv": 0.5, "jitter_rms_ps": 2}] * 2
    assert curves.same_assumptions(points)["noise_input_ua"] == 0.6
    with pytest.raises(MeasurementError, match="differs"):
        curves.same_assumptions(points + [{"noise_input_ua": 0.5, "noise_slicer_mv": 0.5, "jitter_rms_ps": 2}])
    with pytest.raises(MeasurementError):
        curves.same_assumptions([])
