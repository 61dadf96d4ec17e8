import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import standin_corner
from quelor import spicerun, stimulus, supplyruns
from quelor.lanemeas import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def sweep(per_decade=50, low=1e6, high=1e9):
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def resonance(frequency, centre, height, width=0.05):
    """A peak of the given height on a floor of 0.01, Gaussian in log frequency."""
    return 0.01 + height * np.exp(-0.5 * (np.log10(frequency / centre) / width) ** 2)


# referred sensitivity
def test_known_transfer_gives_known_figure():
    # 6 V/V from the supply against 30 kOhm from the photocurrent is 0.2 mA/V, 0.2 uA/mV
    assert supplyruns.referred([6.0], [30e3]) == pytest.approx([0.2])
    assert supplyruns.referred([3.0, 12.0], [30e3, 30e3]) == pytest.approx([0.1, 0.4])


@pytest.mark.parametrize("supply, photo", [([1.0], [0.0]), ([1.0, 2.0], [1e3]), ([], []),
                                           ([np.nan], [1e3]), ([-1.0], [1e3])])
def test_referred_rejects_garbled(supply, photo):
    with pytest.raises(MeasurementError):
        supplyruns.referred(supply, photo)


# worst frequency
def test_peak_finds_the_larger_resonance_in_both_orders():
    frequency = sweep()
    first = resonance(frequency, 30e6, 0.15) + resonance(frequency, 356e6, 0.08)
    second = resonance(frequency, 30e6, 0.08) + resonance(frequency, 356e6, 0.15)
    value, hertz = supplyruns.peak(frequency, first)
    assert hertz == pytest.approx(30e6, rel=0.05)
    assert value == pytest.approx(0.17, rel=0.02)
    value, hertz = supplyruns.peak(frequency, second)
    assert hertz == pytest.approx(356e6, rel=0.05)


def test_peak_ignores_points_outside_the_band():
    frequency = sweep(low=1e5, high=1e10)
    values = resonance(frequency, 3e9, 1.0) + resonance(frequency, 100e6, 0.1)
    value, hertz = supplyruns.peak(frequency, values)
    assert hertz == pytest.approx(100e6, rel=0.05)
    assert value < 0.2


def test_worst_of_two_supplies_in_both_orders():
    assert supplyruns.worst({"vdda": (0.12, 356e6), "vddc": (0.05, 411e6)}) == ("vdda", 0.12, 356e6)
    assert supplyruns.worst({"vdda": (0.05, 356e6), "vddc": (0.12, 411e6)}) == ("vddc", 0.12, 411e6)
    with pytest.raises(MeasurementError):
        supplyruns.worst({})


@pytest.mark.parametrize("frequency", [sweep(low=2e6), sweep(high=5e8), sweep(per_decade=10),
                                       sweep()[::-1], np.array([1e6])])
def test_band_must_cover_1_mhz_to_1_ghz_densely(frequency):
    with pytest.raises(MeasurementError):
        supplyruns.peak(frequency, np.ones_like(frequency))


def test_sweep_of_20_points_a_decade_is_enough():
    frequency = sweep(per_decade=20)
    value, hertz = supplyruns.peak(frequency, resonance(frequency, 356e6, 0.1))
    assert hertz == pytest.approx(356e6, rel=0.07)


# tables
def write_table(path, rows, names=("frequency", "hertz", "real", "imag")):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def test_read_transfer(tmp_path):
    path = tmp_path / "supply_vdda.txt"
    write_table(path, [[1e6, 1e6, 0.5, 0.0, 1.1, 0.2], [2e6, 2e6, 0.7, -0.1, 1.2, -0.3]],
                ("frequency", "hertz", "real", "imag", "gain_real", "gain_imag"))
    hertz, value = supplyruns.read_transfer(path)
    assert list(hertz) == [1e6, 2e6]
    assert list(value) == [0.5, 0.7 - 0.1j]
    _, gain = supplyruns.read_transfer(path, "gain_")
    assert list(gain) == [1.1 + 0.2j, 1.2 - 0.3j]


@pytest.mark.parametrize("content", ["", "frequency hertz real imag\n1e6 1e6 1\n", "frequency hertz real\n1e6 1e6 1\n",
                                     "frequency hertz real imag\n1e6 1e6 x 0\n"])
def test_read_transfer_rejects_garbled(tmp_path, content):
    path = tmp_path / "supply_vdda.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        supplyruns.read_transfer(path)
    with pytest.raises(MeasurementError):
        supplyruns.read_transfer(tmp_path / "missing.txt")


def test_sensitivities_refer_each_supply():
    frequency = sweep()
    photo = np.full_like(frequency, 30e3) * np.exp(-0.5j)
    transfers = {"photo": (frequency, photo), "vdda": (frequency, np.full_like(frequency, 3.0) * 1j),
                 "vddc": (frequency, np.full_like(frequency, -0.3))}
    hertz, result = supplyruns.sensitivities(transfers)
    assert result["vdda"] == pytest.approx(0.1)
    assert result["vddc"] == pytest.approx(0.01)
    _, result = supplyruns.sensitivities(transfers, complex_values=True)
    # the supply leads the photocurrent's own transfer by 90 degrees plus its 0.5 rad lag
    assert np.degrees(np.angle(result["vdda"])) == pytest.approx(90 + np.degrees(0.5))
    assert abs(result["vddc"]) == pytest.approx(0.01)
    assert np.degrees(np.angle(result["vddc"])) == pytest.approx(np.degrees(0.5) - 180)


def test_sensitivities_need_one_sweep():
    frequency = sweep()
    transfers = {"photo": (frequency, np.ones_like(frequency)), "vdda": (frequency * 1.1, np.ones_like(frequency)),
                 "vddc": (frequency, np.ones_like(frequency))}
    with pytest.raises(MeasurementError):
        supplyruns.sensitivities(transfers)
    with pytest.raises(KeyError):
        supplyruns.sensitivities({"photo": (frequency, np.ones_like(frequency))})


def test_vddc_gain_of_both_boards_adds_with_phase():
    frequency = sweep()
    transfers = {"gain_vdda": (frequency, np.full(len(frequency), 0.1j)),
                 "gain_vddc": (frequency, resonance(frequency, 411e6, 1.6) * np.exp(-1j * np.pi / 4))}
    hertz, gains = supplyruns.vddc_gains(transfers)
    value, at = supplyruns.peak(hertz, abs(gains["vddc"]))
    assert value == pytest.approx(1.61, rel=0.01)
    assert at == pytest.approx(411e6, rel=0.05)
    assert gains["both"][0] == pytest.approx(0.01 * np.exp(-1j * np.pi / 4) + 0.1j)
    with pytest.raises(MeasurementError):
        supplyruns.vddc_gains({"gain_vdda": (frequency[1:], np.ones(len(frequency) - 1)),
                               "gain_vddc": (frequency, np.ones(len(frequency)))})


def test_bench_fails_without_corner():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "supply.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "psr_ua_per_mv" not in result.stdout


def test_zero_crossing_either_slope():
    x = np.arange(0, 30e-6, 0.5e-6)
    assert supplyruns.zero_crossing(x, 24e3 * (x - 11.9e-6)) == pytest.approx(11.9e-6)
    assert supplyruns.zero_crossing(x, -24e3 * (x - 11.9e-6)) == pytest.approx(11.9e-6)


@pytest.mark.parametrize("y", [np.ones(10), np.sin(np.arange(10.0)), np.array([-1.0, 1.0])])
def test_zero_crossing_needs_exactly_one(y):
    with pytest.raises(MeasurementError):
        supplyruns.zero_crossing(np.arange(10.0), y)


def run_bench(tmp_path, rate):
    tmp_path.mkdir()
    env = dict(os.environ, **standin_corner.environment(tmp_path, rate))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "supply.py"), "--rate", rate], env=env,
                            capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


@pytest.mark.slow
def test_standin_bench_at_both_rates(tmp_path):
    half, half_figures = run_bench(tmp_path / "2", "2")
    quarter, quarter_figures = run_bench(tmp_path / "3.2", "3.2")
    assert half.returncode == 0, half.stderr
    assert quarter.returncode == 0, quarter.stderr
    for figures in (half_figures, quarter_figures):
        assert 0 < float(figures["psr_ua_per_mv"]) < 0.2
        assert 5 < float(figures["balance_ua"]) < 15
    # the quarter-rate lane's 103 pF more on vddc pulls its resonance down by about sqrt(2.4 / 1.5)
    ratio = float(half_figures["zpeak_vddc_mhz"]) / float(quarter_figures["zpeak_vddc_mhz"])
    assert 1.2 < ratio < 1.7


def test_bench_refuses_an_unknown_rate(tmp_path):
    env = dict(os.environ, **standin_corner.environment(tmp_path, "2"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "supply.py"), "--rate", "4"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "psr_ua_per_mv" not in result.stdout


# clock path's delay per mV
def test_windows_follow_the_ramps():
    quiet, high, low = supplyruns.clock_windows(start=3e-9, ramp=1e-9, settle=2e-9, window=5e-9)
    assert quiet == pytest.approx((3e-9, 8e-9))
    assert high == pytest.approx((11e-9, 16e-9))
    assert low == pytest.approx((19e-9, 24e-9))
    board = supplyruns.clock_board(1.14, [quiet, high, low], step=0.01, ramp=1e-9)
    points = [float(value) for value in board[4:-1].split()]
    assert points[1::2] == pytest.approx([1.14, 1.14, 1.15, 1.15, 1.13])
    assert points[0::2] == pytest.approx([0, 8e-9, 9e-9, 16e-9, 17e-9])


def clock_edges(period, shifts, windows, offset=0.3e-9):
    """Crossings a period apart, moved by each window's shift inside it."""
    times = offset + period * np.arange(int(windows[-1][1] / period) + 1)
    for (start, stop), shift in zip(windows, shifts):
        inside = (times >= start) & (times < stop)
        times[inside] += shift
    return times


@pytest.mark.parametrize("period", [1e-9, 1.25e-9])
def test_window_phases_of_known_shifts(period):
    windows = supplyruns.clock_windows()
    shifts = [0.0, -11e-12, 9e-12]
    found = supplyruns.window_phases(clock_edges(period, shifts, windows), period, windows)
    assert found == pytest.approx(shifts, abs=1e-15)


def test_window_phases_fold_across_the_period_end():
    # crossings just before a period boundary in the quiet window, moved past it later
    windows = [(0.0, 5e-9), (5e-9, 10e-9)]
    edges = clock_edges(1e-9, [0.0, 20e-12], windows, offset=0.99e-9)
    assert supplyruns.window_phases(edges, 1e-9, windows) == pytest.approx([0.0, 20e-12], abs=1e-15)


def test_window_phases_need_crossings_in_every_window():
    windows = supplyruns.clock_windows()
    edges = clock_edges(1e-9, [0, 0, 0], windows)
    with pytest.raises(MeasurementError):
        supplyruns.window_phases(edges[edges < windows[2][0]], 1e-9, windows)
    with pytest.raises(MeasurementError):
        supplyruns.window_phases(np.append(edges, np.nan), 1e-9, windows)


def test_delay_per_mv_sign_and_size():
    # 1 ps earlier for every mV more: -1 ps/mV, and a clock that comes later gives the other sign
    levels = [1.139, 1.149, 1.129]
    assert supplyruns.delay_per_mv([0.0, -10e-12, 10e-12], levels) == pytest.approx(-1.0)
    assert supplyruns.delay_per_mv([0.0, 5e-12, -5e-12], levels) == pytest.approx(0.5)
    # the quiet window takes part in the fit
    assert supplyruns.delay_per_mv([3e-12, -10e-12, 10e-12], levels) == pytest.approx(-1.0)


@pytest.mark.parametrize("shifts, levels", [([0.0, 1e-12], [1.14, 1.142]), ([0.0], [1.14]),
                                            ([0.0, 1e-12, np.nan], [1.14, 1.15, 1.13]), ([0.0, 1e-12], [1.14])])
def test_delay_per_mv_rejects_garbled(shifts, levels):
    with pytest.raises(MeasurementError):
        supplyruns.delay_per_mv(shifts, levels)


# ripple frequency
def test_candidates_hold_both_named_frequencies_on_the_sweep():
    frequency = sweep(per_decade=20)
    sensitive, resonance = frequency[49], frequency[47]
    found = supplyruns.ripple_candidates(frequency, [sensitive, resonance])
    assert sensitive in found and resonance in found
    assert found == sorted(found)
    assert all(hertz in frequency for hertz in found)
    assert found[0] < resonance and found[-1] > sensitive
    assert 3 <= len(found) <= 5
    assert supplyruns.ripple_candidates(frequency, [resonance, sensitive]) == found


def test_candidates_stay_in_the_sweep():
    frequency = sweep(per_decade=20)
    assert max(supplyruns.ripple_candidates(frequency, [1e9, 400e6])) == pytest.approx(1e9)
    with pytest.raises(MeasurementError):
        supplyruns.ripple_candidates(frequency, [])
    with pytest.raises(MeasurementError):
        supplyruns.ripple_candidates(frequency, [0.0])


def test_ripple_transfer_adds_both_boards():
    frequency = sweep(per_decade=20)
    gains = {"both": np.full(len(frequency), 1.6 * np.exp(1j * np.pi / 3))}
    sensitivity = {"vdda": np.full(len(frequency), 0.1 + 0j), "vddc": np.full(len(frequency), 0.03j)}
    transfer = supplyruns.ripple_transfer(frequency, gains, sensitivity, 355e6)
    assert transfer["vddc_gain"] == pytest.approx(1.6)
    assert transfer["vddc_phase_deg"] == pytest.approx(60)
    assert transfer["input_ua_per_mv"] == pytest.approx(np.hypot(0.1, 0.03))
    assert transfer["input_phase_deg"] == pytest.approx(np.degrees(np.arctan2(0.03, 0.1)))
    options = supplyruns.ripple_options(20, 355e6, transfer)
    assert options[:4] == ["--ripple-mvpp", "20", "--ripple-mhz", "355"]
    assert options[options.index("--vddc-gain") + 1] == "1.6"
    assert options[options.index("--input-phase-deg") + 1] == "16.70"


def stand_in_eye(frequency, worst):
    """A model stand-in whose eye closes most at worst."""
    def eye(hertz, transfer):
        assert transfer["vddc_gain"] > 0
        return 200.0 - 50.0 * np.exp(-abs(np.log(hertz / worst)) / 0.1)
    return eye


def test_choice_takes_the_smallest_eye_in_both_orders():
    frequency = sweep(per_decade=20)
    gains = {"both": np.full(len(frequency), 1.5 + 0j)}
    sensitivity = {"vdda": np.full(len(frequency), 0.1 + 0j), "vddc": np.full(len(frequency), 0.01 + 0j)}
    candidates = supplyruns.ripple_candidates(frequency, [frequency[49], frequency[46]])
    for worst in (candidates[0], candidates[-1]):
        chosen, eye = supplyruns.choose_ripple(frequency, gains, sensitivity, candidates,
                                               stand_in_eye(frequency, worst))
        assert chosen == worst
        assert eye == pytest.approx(150.0)


def test_choice_fails_without_an_eye():
    with pytest.raises(MeasurementError):
        supplyruns.worst_ripple({})
    with pytest.raises(MeasurementError):
        supplyruns.worst_ripple({355e6: 120.0, 290e6: float("nan")})


@pytest.mark.slow
@pytest.mark.parametrize("rate", ["2", "3.2"])
def test_standin_clock_path_ignores_its_supply(tmp_path, rate):
    # the stand-in cml2cmos and clock buffer drive fixed rail levels, so vddc cannot move them
    runner = spicerun.Runner(standin_corner.environment(tmp_path, rate), rate=stimulus.rate(rate))
    lines = []
    value = supplyruns.clock_ps_per_mv(runner, report=lines.append)
    assert abs(value) < 0.05
    assert [line.split(" = ")[0] for line in lines] == ["clock_ps_per_mv_ckd", "clock_ps_per_mv_ckdb",
                                                         "clock_supply_cpu_s"]
