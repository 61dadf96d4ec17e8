import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import tia_compare  # noqa: E402
from tia_compare import MeasurementError  # noqa: E402


def write_runs(root, views=("schematic", "extracted"), drop=None, garble=None):
    for offset, view in enumerate(views):
        for index, corner in enumerate(tia_compare.CORNERS):
            tia = root / view / "spec" / "tia" / corner
            noise = root / view / "spec" / "noise" / corner
            tia.mkdir(parents=True)
            noise.mkdir(parents=True)
            zt = 59.0 - offset - index / 10
            tia_text = (f"Circuit: tia bench\nout_v = 0.70{index}\nref_v = 0.71{index}\nsupply_ma = 5.7\n"
                        f"zt_dbohm          =  {zt:.6e}\nbw_ghz = {1.8 - offset / 5}\npeaking_db = {offset}\n")
            if garble == (view, corner):
                tia_text = tia_text.replace(f"bw_ghz = {1.8 - offset / 5}", "bw_ghz = nan-ish")
            (tia / "run.log").write_text(tia_text)
            if drop != (view, corner):
                (noise / "run.log").write_text(f"input_ua_rms = 0.5{index}{offset}\n")


def test_table_puts_schematic_before_extracted(tmp_path):
    write_runs(tmp_path)
    text = tia_compare.table(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("| transimpedance"))
    assert "| 59.00 / 58.00 | 58.90 / 57.90 | 58.80 / 57.80 | 58.70 / 57.70 |" in row
    bandwidth = next(line for line in text.splitlines() if line.startswith("| bandwidth"))
    assert bandwidth.count("1.80 / 1.60") == 4
    noise = next(line for line in text.splitlines() if line.startswith("| input noise"))
    assert "0.530 / 0.531" in noise


def test_layout_figures_from_report(tmp_path):
    write_runs(tmp_path)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"tia.area_um2": 12345.6, "tia.wiring_fF": 789.0}}))
    text = tia_compare.table(tmp_path, report)
    assert "Cell area 12346 um2, wiring capacitance 789 fF" in text


def test_missing_noise_log_fails(tmp_path):
    write_runs(tmp_path, drop=("extracted", "ss_cold"))
    with pytest.raises(MeasurementError, match="no run log"):
        tia_compare.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, garble=("schematic", "ff"))
    with pytest.raises(MeasurementError):
        tia_compare.table(tmp_path)


def test_report_without_wiring_fails(tmp_path):
    write_runs(tmp_path)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"tia.area_um2": 100.0}}))
    with pytest.raises(MeasurementError, match="wiring"):
        tia_compare.table(tmp_path, report)
