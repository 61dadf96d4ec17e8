import math

import numpy as np

import pytest

from quelor import picode, pimeas
from quelor.pimeas import PhaseFileError

REF_PS = 1857.0
IDEAL_STEP = 1000.0 / 64


def ramp(start_ps=500.0):
    return [start_ps + code * IDEAL_STEP for code in range(64)]


def line(path, code, rise_ps, fall_ps=None, ckbrise_ps=None):
    levels = picode.pins(code)
    fall_ps = rise_ps + 500.0 if fall_ps is None else fall_ps
    ckbrise_ps = fall_ps if ckbrise_ps is None else ckbrise_ps
    times = " ".join(f"{value * 1e-12:.6e}" for value in (rise_ps, fall_ps, ckbrise_ps, REF_PS))
    return f"{path} {code} {picode.select_word(code)} {levels['si']} {levels['sq']} {times}\n"


def write(folder, data_ps, edge_ps, name="pi_phase.txt"):
    """Phases are placed in the window of the bench's last period, so some fall before the reference."""
    path = folder / name
    text = " ".join(pimeas.COLUMNS) + "\n"
    for code in range(64):
        text += line("data", code, 1200.0 + (REF_PS + data_ps[code] - 1200.0) % 1000.0)
        text += line("edge", (code + 16) % 64, 1200.0 + (REF_PS + edge_ps[(code + 16) % 64] - 1200.0) % 1000.0)
    path.write_text(text)
    return path


def test_perfect_ramp(tmp_path):
    values = pimeas.figures(pimeas.read_phase_file(write(tmp_path, ramp(), ramp(730.0))))
    assert values["inl_deg"] == pytest.approx(0, abs=1e-6)
    assert values["reversals"] == 0
    assert values["min_step_ps"] == pytest.approx(15.625, abs=1e-4)
    assert values["max_step_ps"] == pytest.approx(15.625, abs=1e-4)
    assert values["delay_code0_ps"] == pytest.approx(500.0, abs=1e-4)
    assert values["duty_min_pct"] == pytest.approx(50.0) and values["skew_max_ps"] == pytest.approx(0, abs=1e-4)


def test_ramp_across_the_period_unwraps(tmp_path):
    phase = [(990.0 + code * IDEAL_STEP) % 1000.0 for code in range(64)]
    values = pimeas.figures(pimeas.read_phase_file(write(tmp_path, phase, phase)))
    assert values["reversals"] == 0
    assert values["inl_deg"] == pytest.approx(0, abs=1e-6)
    assert values["min_step_ps"] == pytest.approx(15.625, abs=1e-4)
    assert values["delay_code0_ps"] == pytest.approx(990.0, abs=1e-4)


def test_sine_error_gives_known_inl():
    phase = [value + 10.0 * math.sin(2 * math.pi * code / 64) for code, value in enumerate(ramp())]
    assert pimeas.inl_deg(phase) == pytest.approx(3.6, abs=1e-3)


def test_inl_leans_on_the_end_points():
    phase = [value + 4.0 * code / 63 for code, value in enumerate(ramp())]
    phase[63] -= 4.0
    # the line runs from code 0 to code 64, which is code 0 again, so code 62 lies 3.94 ps off
    assert pimeas.inl_deg(phase) == pytest.approx(4.0 * 62 / 63 * 0.36, abs=1e-3)


def test_one_reversed_code(tmp_path):
    phase = ramp()
    phase[10], phase[11] = phase[11], phase[10]
    values = pimeas.figures(pimeas.read_phase_file(write(tmp_path, phase, ramp())))
    assert values["reversals"] == 1
    assert values["min_step_ps"] == pytest.approx(-15.625, abs=1e-4)
    assert values["max_step_ps"] == pytest.approx(31.25, abs=1e-4)


@pytest.mark.parametrize("worse", ["data", "edge"])
def test_the_worse_interpolator_wins(tmp_path, worse):
    good = ramp()
    bad = ramp()
    bad[20] += 6.0
    bad[40], bad[41] = bad[41], bad[40]
    data, edge = (bad, good) if worse == "data" else (good, bad)
    values = pimeas.figures(pimeas.read_phase_file(write(tmp_path, data, edge)))
    assert values["reversals"] == 1
    assert values["inl_deg"] == pytest.approx(pimeas.inl_deg(bad))
    assert values["inl_deg"] > 2.0
    assert values["min_step_ps"] == pytest.approx(-15.625, abs=1e-4)
    assert values["max_step_ps"] == pytest.approx(31.25, abs=1e-4)


def test_duty_and_skew(tmp_path):
    path = tmp_path / "pi_phase.txt"
    text = " ".join(pimeas.COLUMNS) + "\n"
    for code in range(64):
        rise = 1300.0 + code * IDEAL_STEP
        text += line("data", code, rise, fall_ps=rise + 480.0, ckbrise_ps=rise + 480.0 - 3.0)
        text += line("edge", code, rise, fall_ps=rise - 480.0, ckbrise_ps=rise - 478.0)
    path.write_text(text)
    values = pimeas.figures(pimeas.read_phase_file(path))
    assert values["duty_min_pct"] == pytest.approx(48.0)
    assert values["duty_max_pct"] == pytest.approx(52.0)
    assert values["skew_max_ps"] == pytest.approx(3.0)


def test_missing_file(tmp_path):
    with pytest.raises(PhaseFileError):
        pimeas.read_phase_file(tmp_path / "pi_phase.txt")


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "header":
        return "code rise\n" + "".join(lines[1:])
    if how == "short line":
        return "".join(lines[:5]) + " ".join(lines[5].split()[:6]) + "\n" + "".join(lines[6:])
    if how == "not a number":
        return "".join(lines[:5]) + lines[5].replace("E-", "x-", 1).replace("e-", "x-", 1) + "".join(lines[6:])
    if how == "nan":
        words = lines[5].split()
        words[5] = "nan"
        return "".join(lines[:5]) + " ".join(words) + "\n" + "".join(lines[6:])
    if how == "missing code":
        return "".join(lines[:-2])
    if how == "repeated code":
        return "".join(lines[:-2]) + lines[1]
    if how == "wrong pins":
        words = lines[5].split()
        words[4] = str(1 - int(words[4]))
        return "".join(lines[:5]) + " ".join(words) + "\n" + "".join(lines[6:])
    if how == "unknown path":
        return "".join(lines[:5]) + lines[5].replace("data", "clock", 1).replace("edge", "clock", 1) + "".join(lines[6:])
    raise AssertionError(how)


@pytest.mark.parametrize("how", ["empty", "header", "short line", "not a number", "nan", "missing code",
                                 "repeated code", "wrong pins", "unknown path"])
def test_garbled_file(tmp_path, how):
    path = write(tmp_path, ramp(), ramp())
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(PhaseFileError):
        pimeas.read_phase_file(path)


# 3.2 Gb/s: 128 codes over 1.25 ns, and the eight decision instants

PERIOD_3G2 = 1250.0


def rows_of(phase_ps, reference_ps=2347.5):
    return {code: {"rise": reference_ps + value, "ref": reference_ps} for code, value in enumerate(phase_ps)}


def test_128_codes_over_the_period():
    phase = [(1200.0 + code * PERIOD_3G2 / 128) % PERIOD_3G2 for code in range(128)]
    values = pimeas.step_figures({"data": rows_of(phase), "dataq": rows_of(phase)}, PERIOD_3G2)
    assert values["reversals"] == 0
    assert values["inl_deg"] == pytest.approx(0, abs=1e-6)
    assert values["min_step_ps"] == pytest.approx(9.765625, abs=1e-6)
    assert values["max_step_ps"] == pytest.approx(9.765625, abs=1e-6)


def test_128_code_inl_is_in_degrees_of_the_longer_period():
    phase = [100.0 + code * PERIOD_3G2 / 128 + 5.0 * math.sin(2 * math.pi * code / 32) for code in range(128)]
    # 5 ps of 1250 ps is 1.44 degrees
    assert pimeas.inl_deg(phase, PERIOD_3G2) == pytest.approx(1.44, abs=1e-3)


@pytest.mark.parametrize("worse", ["data", "dataq"])
def test_the_worse_of_the_pair_wins(worse):
    good = [100.0 + code * PERIOD_3G2 / 128 for code in range(128)]
    bad = list(good)
    bad[70], bad[71] = bad[71], bad[70]
    table = {"data": rows_of(bad if worse == "data" else good), "dataq": rows_of(good if worse == "data" else bad)}
    values = pimeas.step_figures(table, PERIOD_3G2)
    assert values["reversals"] == 1
    assert values["min_step_ps"] == pytest.approx(-9.765625, abs=1e-6)
    assert values["max_step_ps"] == pytest.approx(2 * 9.765625, abs=1e-6)


def grid(offset_ps=300.0):
    return [offset_ps + index * PERIOD_3G2 / 8 for index in range(8)]


def test_spacing_of_a_perfect_grid_is_zero_wherever_it_sits():
    assert pimeas.spacing_error_ps(grid(), PERIOD_3G2) == pytest.approx(0, abs=1e-9)
    # instants taken in different periods still sit on the grid
    instants = grid(1100.0)
    instants[5] -= PERIOD_3G2
    instants[2] += 2 * PERIOD_3G2
    assert pimeas.spacing_error_ps(instants, PERIOD_3G2) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("late", range(8))
def test_one_late_instant(late):
    instants = grid()
    instants[late] += 16.0
    # the grid's offset moves by 2 ps, so the late one is 14 ps off
    assert pimeas.spacing_error_ps(instants, PERIOD_3G2) == pytest.approx(14.0, abs=1e-9)


def test_the_largest_error_wins_in_either_order():
    instants = grid()
    instants[1] += 10.0
    instants[6] -= 4.0
    assert pimeas.spacing_error_ps(instants, PERIOD_3G2) == pytest.approx(10.0 - 0.75, abs=1e-9)
    instants = grid()
    instants[1] += 4.0
    instants[6] -= 10.0
    assert pimeas.spacing_error_ps(instants, PERIOD_3G2) == pytest.approx(10.0 - 0.75, abs=1e-9)


def test_swapped_quadrature_instants_are_a_ui_off():
    instants = grid()
    instants[2], instants[4] = instants[4], instants[2]
    assert pimeas.spacing_error_ps(instants, PERIOD_3G2) == pytest.approx(312.5, abs=1e-9)


@pytest.mark.parametrize("instants", [grid()[:7], grid() + [0.0], grid()[:7] + [math.nan], []])
def test_spacing_needs_eight_numbers(instants):
    with pytest.raises(PhaseFileError):
        pimeas.spacing_error_ps(instants, PERIOD_3G2)


def clock(rises, stop, step=1e-12):
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + 400e-12)] = 1.2
    return t, v


def test_one_rise_per_window():
    t, v = clock([0.3e-9, 1.55e-9, 2.81e-9], 3.5e-9)
    found = pimeas.last_rise_per_window(t, v, 0.6, [0.0, 1.0e-9, 2.2e-9, 3.5e-9], [1, 1, 1], 100e-12)
    assert found == pytest.approx([0.3e-9, 1.55e-9, 2.81e-9], abs=1.1e-12)


def test_a_held_code_gives_its_last_rise():
    t, v = clock([0.3e-9, 1.3e-9, 2.3e-9, 3.31e-9], 4.0e-9)
    found = pimeas.last_rise_per_window(t, v, 0.6, [0.0, 0.5e-9, 2.5e-9, 4.0e-9], [1, 2, 1], 100e-12)
    assert found == pytest.approx([0.3e-9, 2.3e-9, 3.31e-9], abs=1.1e-12)


@pytest.mark.parametrize("rises", [[0.3e-9, 2.81e-9], [0.3e-9, 1.55e-9, 2.0e-9, 2.81e-9], [0.3e-9, 1.05e-9, 2.81e-9]])
def test_a_window_without_one_settled_rise_fails(rises):
    t, v = clock(rises, 3.5e-9)
    with pytest.raises(PhaseFileError):
        pimeas.last_rise_per_window(t, v, 0.6, [0.0, 1.0e-9, 2.2e-9, 3.5e-9], [1, 1, 1], 100e-12)


def test_window_counts_must_match():
    t, v = clock([0.3e-9, 1.55e-9, 2.81e-9], 3.5e-9)
    with pytest.raises(PhaseFileError):
        pimeas.last_rise_per_window(t, v, 0.6, [0.0, 1.0e-9, 2.2e-9, 3.5e-9], [1, 1], 100e-12)


def test_log_figures():
    text = "Circuit\npi_ma = 2.4123\nc2c_ma = 0.51\nclkbuf_ma = 1.2e+00\n"
    assert pimeas.log_figures(text, ["pi_ma", "clkbuf_ma"]) == {"pi_ma": 2.4123, "clkbuf_ma": 1.2}


@pytest.mark.parametrize("text", ["c2c_ma = 0.5\n", "pi_ma = 1\npi_ma = 2\n", "pi_ma = x\n", "pi_ma = nan\n"])
def test_log_figures_missing_or_garbled(text):
    with pytest.raises(PhaseFileError):
        pimeas.log_figures(text, ["pi_ma"])
