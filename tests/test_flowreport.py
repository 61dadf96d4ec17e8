import pathlib
import shutil

import pytest

from quelor import flowreport
from quelor.flowreport import ReportError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_the_final_report():
    setup, hold = flowreport.slacks(case("finish.rpt"))
    assert setup == (0.12, "slow")
    assert hold == (0.08, "fast")


def test_worst_hold_in_either_order():
    text = case("finish.rpt")
    swapped = text.replace("0.08   slack (MET)", "0.40   slack (MET)")
    swapped = swapped.replace("0.31   slack (MET)", "0.05   slack (MET)")
    assert flowreport.slacks(swapped)[1] == (0.05, "slow")


def test_negative_slack_is_kept_with_its_sign():
    text = case("finish.rpt").replace("0.12   slack (MET)", "-0.12   slack (VIOLATED)")
    text = text.replace("worst slack max 0.12", "worst slack max -0.12")
    assert flowreport.slacks(text)[0] == (-0.12, "slow")


def test_worst_slack_line_must_agree_with_the_paths():
    text = case("finish.rpt").replace("worst slack max 0.12", "worst slack max 0.30")
    with pytest.raises(ReportError):
        flowreport.slacks(text)


def test_verdict_against_sign_fails():
    text = case("finish.rpt").replace("0.31   slack (MET)", "0.31   slack (VIOLATED)")
    with pytest.raises(ReportError):
        flowreport.slacks(text)


def test_garbled_slack_line_fails():
    text = case("finish.rpt").replace("0.31   slack (MET)", "0.31 0.31   slack (MET)")
    with pytest.raises(ReportError):
        flowreport.slacks(text)


def test_missing_hold_section_fails():
    text = case("finish.rpt").replace("report_checks -path_delay min", "report_checks -other")
    with pytest.raises(ReportError):
        flowreport.slacks(text)


def test_path_at_a_third_corner_fails():
    text = case("finish.rpt").replace("Corner: fast", "Corner: typ")
    with pytest.raises(ReportError):
        flowreport.slacks(text)


def test_route_violations_after_the_last_iteration():
    assert flowreport.route_violations(case("route.log")) == 0
    unfinished = case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        flowreport.route_violations(unfinished)
    with pytest.raises(ReportError):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_violations_left():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flowreport.route_violations(log) == 3


def test_derate_is_the_smaller_side():
    assert flowreport.derate_pct(case("final.sdc")) == 5.0
    early = case("final.sdc").replace("-early 0.9500", "-early 0.9000")
    assert flowreport.derate_pct(early) == 5.0
    late = case("final.sdc").replace("-late 1.0500", "-late 1.0200")
    assert flowreport.derate_pct(late) == 2.0


def test_missing_derate_is_zero_and_partial_derate_fails():
    without_late = case("final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    assert flowreport.derate_pct(without_late) == 0.0
    cells_only = case("final.sdc").replace("-early 0.9500", "-cell_delay -early 0.9500")
    with pytest.raises(ReportError):
        flowreport.derate_pct(cells_only)


def test_area_and_cells():
    log = case("report.log")
    assert flowreport.design_area(log) == (102480.0, 46.0)
    assert flowreport.cell_count(log) == 7742 - 1200 - 900
    with pytest.raises(ReportError):
        flowreport.cell_count(log.replace("  Total ", "  Sum "))
    with pytest.raises(ReportError):
        flowreport.design_area(log.replace("Design area", "Area"))


def test_read_needs_every_output(tmp_path):
    reports = tmp_path / "reports" / flowreport.STAGE
    logs = tmp_path / "logs" / flowreport.STAGE
    results = tmp_path / "results" / flowreport.STAGE
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    figures = flowreport.read(tmp_path)
    assert figures["setup_slack_ns"] == 0.12
    assert figures["hold_slack_ns"] == 0.08
    assert figures["route_violations"] == 0
    assert figures["derate_pct"] == 5.0

    (logs / "5_2_route.log").unlink()
    with pytest.raises(ReportError):
        flowreport.read(tmp_path)


def test_fmax_of_each_clock():
    fmax = flowreport.fmax_mhz(case("finish.rpt"), ("clk500", "clk250", "clk125"))
    assert fmax == {"clk500": 709.22, "clk250": 518.13, "clk125": 134.41}


def test_fmax_of_a_missing_clock_fails():
    with pytest.raises(ReportError):
        flowreport.fmax_mhz(case("finish.rpt"), ("clk400", "clk200"))


def test_fmax_that_disagrees_with_its_period_fails():
    text = case("finish.rpt").replace("period_min = 7.44 fmax = 134.41", "period_min = 3.72 fmax = 134.41")
    with pytest.raises(ReportError):
        flowreport.fmax_mhz(text, ("clk125",))
    garbled = case("finish.rpt").replace("clk250 period_min = 1.93", "clk250 period_min 1.93")
    with pytest.raises(ReportError):
        flowreport.fmax_mhz(garbled, ("clk125",))


def test_read_of_the_quarter_rate_build(tmp_path):
    stage = f"{flowreport.PLATFORM}/quelor32/base"
    for folder in ("reports", "logs", "results"):
        (tmp_path / folder / stage).mkdir(parents=True)
    quarter = case("finish.rpt").replace("clk125 period_min = 7.44 fmax = 134.41", "clk200 period_min = 4.51 fmax = 221.73")
    quarter = quarter.replace("clk250 period_min = 1.93 fmax = 518.13", "clk400 period_min = 2.20 fmax = 454.55")
    (tmp_path / "reports" / stage / "6_finish.rpt").write_text(quarter)
    shutil.copy(CASES / "report.log", tmp_path / "logs" / stage / "6_report.log")
    shutil.copy(CASES / "route.log", tmp_path / "logs" / stage / "5_2_route.log")
    shutil.copy(CASES / "final.sdc", tmp_path / "results" / stage / "6_final.sdc")
    figures = flowreport.read(tmp_path, "32")
    assert figures["fmax_clk200_mhz"] == 221.73
    assert figures["fmax_clk400_mhz"] == 454.55
    with pytest.raises(ReportError):
        flowreport.read(tmp_path, "2")
    with pytest.raises(ReportError):
        flowreport.read(tmp_path, "4")
