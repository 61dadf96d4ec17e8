"""The lane bench end to end, on the behavioural stand-ins of every cell."""

import os
import pathlib
import re
import subprocess
import sys

import pytest

import standin_corner
from standin_corner import STANDINS, STANDINS_32

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The model's block runs need the real cells, so the stand-in lane is handed codes that a block-run
# search found on the stand-ins.
STANDIN_CODES = "--codes=dac=67,pi=2,trim0=32,trim1=32"
STANDIN_CODES_32 = "--codes=dac=67,pi=18,trim0=32,trim1=32,trim2=32,trim3=32"


def run_lane(tmp_path, *extra, rate="2", corner="tt"):
    env = dict(os.environ, **dict(standin_corner.environment(tmp_path, rate), SIGNOFF_CORNER=corner))
    standins = STANDINS if rate == "2" else STANDINS_32
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--rate", rate,
                             "--standins", ",".join(standins), *extra], env=env, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


@pytest.mark.slow
def test_standin_lane_carries_prbs(tmp_path):
    result, figures = run_lane(tmp_path, STANDIN_CODES)
    assert result.returncode == 0, result.stderr
    assert int(figures["errors"]) == 0
    assert int(figures["bits"]) >= 254
    # 3.3 V/V three times on 10 mVpp, limited at 0.3 V
    assert 50 < float(figures["eye_mv"]) < 600
    assert float(figures["energy_pj_per_bit"]) > 0
    assert int(figures["replay_bits"]) >= 200
    assert int(figures["replay_errors"]) == 0
    assert int(figures["replay_edge_checked"]) > 0
    assert int(figures["replay_edge_errors"]) == 0
    assert float(figures["cpu_s"]) > 0


@pytest.mark.slow
def test_standin_lane_at_ss_runs_the_ripple_lane(tmp_path):
    env = dict(os.environ, **dict(standin_corner.environment(tmp_path), SIGNOFF_CORNER="ss"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--standins", ",".join(STANDINS),
                             STANDIN_CODES], env=env, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0, result.stderr
    assert int(figures["errors"]) == 0
    assert int(figures["ripple_errors"]) == 0
    assert int(figures["ripple_bits"]) >= 254
    assert 1 <= float(figures["ripple_freq_mhz"]) <= 1000
    # 20 mVpp on both board supplies shows on chip, far above the quiet lane's own ripple
    assert float(figures["ripple_lane_vdda_mvpp"]) > 2 * float(figures["ripple_vdda_mvpp"])
    assert float(figures["ripple_lane_vddc_mvpp"]) > 2 * float(figures["ripple_vddc_mvpp"])
    assert float(figures["ripple_clock_jitter_ps"]) > float(figures["clock_jitter_ps"])
    # vddc's gain from the board peaks above 1 at its resonance with the bond wires
    assert float(figures["ripple_gain_both"]) > 1
    assert 1 <= float(figures["ripple_gain_both_mhz"]) <= 1000
    # without a parameter file the front end's most sensitive frequency is taken and no model eye printed
    sensitive = max(("vdda", "vddc"), key=lambda name: float(figures[f"ripple_psr_{name}_ua_per_mv"]))
    assert figures["ripple_freq_mhz"] == figures[f"ripple_psr_{sensitive}_freq_mhz"]
    assert "ripple_eye_model_mv" not in figures


@pytest.mark.slow
def test_standin_lane_at_ss_takes_the_model_worst_ripple(tmp_path):
    result, figures = run_lane(tmp_path, STANDIN_CODES, "--params", str(ROOT / "model" / "params" / "ss.txt"),
                               corner="ss")
    assert result.returncode == 0, result.stderr
    candidates = {key[:-len("_mhz")]: float(value) for key, value in figures.items()
                  if re.fullmatch(r"candidate\d+_mhz", key)}
    assert 3 <= len(candidates) <= 5
    eyes = {name: float(figures[f"{name}_eye_model_mv"]) for name in candidates}
    worst = min(eyes, key=eyes.get)
    assert float(figures["ripple_freq_mhz"]) == pytest.approx(candidates[worst], abs=0.01)
    assert float(figures["ripple_eye_model_mv"]) == pytest.approx(eyes[worst], abs=0.01)
    model, lane = float(figures["ripple_eye_model_mv"]), float(figures["ripple_eye_mv"])
    assert float(figures["ripple_eye_error_pct"]) == pytest.approx(100 * abs(model - lane) / lane, abs=0.02)
    for name in candidates:
        assert -180 <= float(figures[f"{name}_gain_vddc_deg"]) <= 180
        assert float(figures[f"{name}_psr_vdda_ua_per_mv"]) > 0


@pytest.mark.slow
def test_standin_quarter_rate_lane_carries_prbs(tmp_path):
    result, figures = run_lane(tmp_path, STANDIN_CODES_32, rate="3.2")
    assert result.returncode == 0, result.stderr
    assert int(figures["errors"]) == 0
    assert int(figures["bits"]) >= 254
    assert figures["pi_edge_code"] == figures["pi_data_code"] == "18"
    assert figures["trim_d3"] == "32"
    assert 50 < float(figures["eye_mv"]) < 600
    assert float(figures["energy_pj_per_bit"]) > 0
    # the stand-in clock path is ideal to within the solver's steps
    assert 0 <= float(figures["clock_jitter_ps"]) < 5
    # rx_bits through the quarter-rate deserialiser
    assert int(figures["replay_errors"]) == 0
    assert int(figures["replay_edge_errors"]) == 0
    assert int(figures["replay_bits"]) >= 200


@pytest.mark.slow
def test_standin_quarter_rate_lane_finds_its_codes_from_block_runs(tmp_path):
    result, figures = run_lane(tmp_path, "--block-codes", rate="3.2")
    assert result.returncode == 0, result.stderr
    assert int(figures["errors"]) == 0
    # the stand-in front end puts the pulse's centre about 1.5 UI after the bit starts
    assert 300 < float(figures["pulse_centre_ps"]) < 700
    assert 0 <= int(figures["pi_data_code"]) < 128
    assert 60 <= int(figures["dac_code"]) <= 75


@pytest.mark.slow
def test_standin_quarter_rate_lane_at_ss_runs_the_ripple_lane(tmp_path):
    result, figures = run_lane(tmp_path, STANDIN_CODES_32, rate="3.2", corner="ss")
    assert result.returncode == 0, result.stderr
    assert int(figures["errors"]) == 0
    assert int(figures["ripple_errors"]) == 0
    assert int(figures["ripple_bits"]) >= 254
    assert float(figures["ripple_lane_vddc_mvpp"]) > 2 * float(figures["ripple_vddc_mvpp"])
    assert float(figures["ripple_clock_jitter_ps"]) > float(figures["clock_jitter_ps"])


@pytest.mark.parametrize("codes", ["--codes=dac=67,pi=2", "--codes=dac=67,pi=2,trim0=32,trim1=x",
                                   "--codes=dac=67,pi=2,trim0=32,trim1=32,gain=3"])
def test_lane_rejects_garbled_codes(tmp_path, codes):
    result, figures = run_lane(tmp_path, codes)
    assert result.returncode != 0
    assert "--codes" in result.stderr
    assert "errors" not in figures


# the quarter-rate lane needs four trims, and a 2 Gb/s set of codes is refused
@pytest.mark.parametrize("codes", ["--codes=dac=67,pi=18,trim0=32,trim1=32",
                                   "--codes=dac=67,pi=18,trim0=32,trim1=32,trim2=32,trim3=32,trim4=32"])
def test_quarter_rate_lane_rejects_two_or_five_trims(tmp_path, codes):
    result, figures = run_lane(tmp_path, codes, rate="3.2")
    assert result.returncode != 0
    assert "--codes" in result.stderr
    assert "errors" not in figures


def test_lane_fails_without_corner(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_block_codes_are_refused_at_two_gigabit(tmp_path):
    result, figures = run_lane(tmp_path, "--block-codes")
    assert result.returncode != 0
    assert "--block-codes" in result.stderr
    assert "errors" not in figures
