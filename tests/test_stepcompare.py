import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stepcompare  # noqa: E402
from stepcompare import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stepcompare"


def copy_case(tmp_path, name):
    shutil.copytree(CASE / name, tmp_path / name)
    return tmp_path / name, tmp_path / name


# known answers: ckd rising +2, +2, +3 ps and falling -1 ps; qd0 +1, -4, +1 ps; qd1 +-0.5 ps
# and a glitch of one falling and one rising crossing that the reference lacks
def test_run_against_reference():
    values = stepcompare.compare(CASE / "reference", CASE / "run")
    assert values["cap_ps"] == pytest.approx(20)
    assert values["errors"] == 1
    assert values["eye_change_pct"] == pytest.approx(-2.0)
    assert values["clock_ps"] == pytest.approx(3.0, abs=1e-6)
    assert values["clock_mean_ps"] == pytest.approx(4 / 6, abs=1e-6)
    assert values["clock_unmatched"] == 0
    assert values["decision_ps"] == pytest.approx(-4.0, abs=1e-6)
    assert values["decision_mean_ps"] == pytest.approx(-0.4, abs=1e-6)
    assert values["decision_unmatched"] == 2
    assert values["largest_ps"] == pytest.approx(-4.0, abs=1e-6)
    assert values["points"] == 28
    assert values["cpu_s_per_bit"] == pytest.approx(2.0)


def test_reference_against_run_flips_signs():
    values = stepcompare.compare(CASE / "run", CASE / "reference")
    assert values["clock_ps"] == pytest.approx(-3.0, abs=1e-6)
    assert values["decision_ps"] == pytest.approx(4.0, abs=1e-6)
    assert values["eye_change_pct"] == pytest.approx(100 * 4 / 196)
    assert values["decision_unmatched"] == 2


def test_reference_against_itself():
    values = stepcompare.compare(CASE / "reference", CASE / "reference")
    assert values["largest_ps"] == 0
    assert values["clock_unmatched"] == values["decision_unmatched"] == 0


def test_largest_keeps_sign_in_either_order():
    assert stepcompare.largest(np.array([1.0, -4.0, 2.0])) == -4.0
    assert stepcompare.largest(np.array([-1.0, 4.0, -2.0])) == 4.0
    assert stepcompare.largest(np.array([-2.0, 3.0])) == 3.0
    assert stepcompare.largest(np.array([3.0, -2.0])) == 3.0


def test_far_crossing_is_unmatched():
    ui = stepcompare.UI
    delta, unmatched = stepcompare.differences(np.array([1e-9, 2e-9]), np.array([1e-9 + 1e-12, 2e-9 + ui / 2]))
    assert delta == pytest.approx([1e-12])
    assert unmatched == 2


def test_missing_figure_fails(tmp_path):
    run, folder = copy_case(tmp_path, "run")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("eye_mv = 196.00\n", ""))
    with pytest.raises(MeasurementError, match="eye_mv"):
        stepcompare.compare(CASE / "reference", run)


def test_garbled_waves_fail(tmp_path):
    run, folder = copy_case(tmp_path, "run")
    waves = folder / "lane.txt"
    waves.write_text(waves.read_text().replace("1.2 0.0 0.0\n", "1.2 0.0\n", 1))
    with pytest.raises(MeasurementError):
        stepcompare.compare(CASE / "reference", run)


def test_other_corner_fails(tmp_path):
    run, folder = copy_case(tmp_path, "run")
    (folder / "header.spice").write_text(".param vdd=1.14\n")
    with pytest.raises(MeasurementError, match="1.14"):
        stepcompare.compare(CASE / "reference", run)


def test_missing_lane_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 lane waves"):
        stepcompare.compare(CASE / "reference", tmp_path)


def test_signoff_out_folder(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "spec" / "lane" / "tt")
    assert stepcompare.compare(CASE / "reference", tmp_path)["decision_ps"] == pytest.approx(-4.0, abs=1e-6)


CASE_32 = ROOT / "tests" / "cases" / "stepcompare32"


# known answers (tests/cases/stepcompare32/waves.py): clocks +1, +1.5, +1, +0.5, +2, +1.5, +1, +0.5
# and -3.5 ps on ckqb, decisions +1, +2, +2.5, -1, -2, +1.5 and +5 ps on qd3, whose +100 ps fall is
# more than a quarter UI; the ckd edges before 10 ns and their +20 ps lie outside the window
def test_quarter_rate_run_against_reference():
    values = stepcompare.compare(CASE_32 / "reference", CASE_32 / "run", "3.2")
    assert values["cap_ps"] == pytest.approx(10)
    assert values["eye_change_pct"] == pytest.approx(-1.5)
    assert values["clock_ps"] == pytest.approx(-3.5, abs=1e-6)
    assert values["clock_mean_ps"] == pytest.approx(5.5 / 9, abs=1e-6)
    assert values["clock_unmatched"] == 0
    assert values["decision_ps"] == pytest.approx(5.0, abs=1e-6)
    assert values["decision_mean_ps"] == pytest.approx(9 / 7, abs=1e-6)
    assert values["decision_unmatched"] == 2
    assert values["points"] == 40
    assert values["cpu_s_per_bit"] == pytest.approx(4.0)


def test_quarter_rate_quarter_ui():
    reference, run = np.array([1e-9, 2e-9]), np.array([1e-9 + 100e-12, 2e-9 + 1e-12])
    assert stepcompare.differences(reference, run, 312.5e-12)[1] == 2
    assert stepcompare.differences(reference, run, 500e-12)[1] == 0


def test_full_rate_waves_at_quarter_rate_fail():
    with pytest.raises(MeasurementError, match="ckq"):
        stepcompare.compare(CASE / "reference", CASE / "run", "3.2")
