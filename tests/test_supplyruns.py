import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import standin_corner
from quelor import supplyruns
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
def write_table(path, rows, names=("frequency", "hertz", "magnitude")):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def test_read_transfer(tmp_path):
    path = tmp_path / "supply_vdda.txt"
    write_table(path, [[1e6, 1e6, 0.5], [2e6, 2e6, 0.7]])
    hertz, magnitude = supplyruns.read_transfer(path)
    assert list(hertz) == [1e6, 2e6]
    assert list(magnitude) == [0.5, 0.7]


@pytest.mark.parametrize("content", ["", "frequency hertz magnitude\n1e6 1e6\n", "frequency hertz\n1e6 1e6\n",
                                     "frequency hertz magnitude\n1e6 1e6 x\n"])
def test_read_transfer_rejects_garbled(tmp_path, content):
    path = tmp_path / "supply_vdda.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        supplyruns.read_transfer(path)
    with pytest.raises(MeasurementError):
        supplyruns.read_transfer(tmp_path / "missing.txt")


def test_sensitivities_refer_each_supply():
    frequency = sweep()
    photo = np.full_like(frequency, 30e3)
    transfers = {"photo": (frequency, photo), "vdda": (frequency, np.full_like(frequency, 3.0)),
                 "vddc": (frequency, np.full_like(frequency, 0.3))}
    hertz, result = supplyruns.sensitivities(transfers)
    assert result["vdda"] == pytest.approx(0.1)
    assert result["vddc"] == pytest.approx(0.01)


def test_sensitivities_need_one_sweep():
    frequency = sweep()
    transfers = {"photo": (frequency, np.ones_like(frequency)), "vdda": (frequency * 1.1, np.ones_like(frequency)),
                 "vddc": (frequency, np.ones_like(frequency))}
    with pytest.raises(MeasurementError):
        supplyruns.sensitivities(transfers)
    with pytest.raises(KeyError):
        supplyruns.sensitivities({"photo": (frequency, np.ones_like(frequency))})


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
