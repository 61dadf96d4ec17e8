import json
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from quelor import widespace
from quelor.widespace import SpaceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
METAL5, METAL2, METAL1 = (67, 0), (10, 0), (8, 0)


def draw(tmp_path, boxes, name="cell.gds"):
    """A GDS with one top cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_two_wide_plates_too_close_are_found(tmp_path):
    # the case that the kit's deck passes: both facing shapes wider than 10 um
    gds = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.55, 0, 24.55, 12)])
    assert widespace.check(gds) == [("M5.f", 0.55, 12.0, 12.275, 6.0)]


def test_plates_at_the_rule_pass(tmp_path):
    gds = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.6, 0, 24.6, 12)])
    assert widespace.check(gds) == []


def test_narrow_line_beside_a_plate_in_either_order(tmp_path):
    right = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.3, 0, 13.3, 12)], "right.gds")
    left = draw(tmp_path, [(METAL5, 1.0, 0, 2.0, 12), (METAL5, 2.3, 0, 14.3, 12)], "left.gds")
    assert widespace.check(right) == [("M5.f", 0.3, 12.0, 12.15, 6.0)]
    assert widespace.check(left) == [("M5.f", 0.3, 12.0, 2.15, 6.0)]


def test_two_lines_narrower_than_the_width_pass(tmp_path):
    gds = draw(tmp_path, [(METAL5, 0, 0, 5, 20), (METAL5, 5.3, 0, 10.3, 20)])
    assert widespace.check(gds) == []


def test_a_run_shorter_than_the_rule_passes(tmp_path):
    gds = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.3, 3, 24.3, 15)])
    assert widespace.check(gds) == []


def test_the_rule_of_a_lower_width_on_metal2_and_metal1(tmp_path):
    # 0.5 um lines 0.22 apart over 2 um: under the 0.24 of Mn.e; Metal1's M1.e asks 0.22
    gds = draw(tmp_path, [(METAL2, 0, 0, 0.5, 2), (METAL2, 0.72, 0, 1.22, 2),
                          (METAL1, 0, 10, 0.5, 12), (METAL1, 0.72, 10, 1.22, 12)])
    assert widespace.check(gds) == [("M2.e", 0.22, 2.0, 0.61, 1.0)]


def test_lines_narrower_than_the_lower_width_pass(tmp_path):
    gds = draw(tmp_path, [(METAL2, 0, 0, 0.3, 2), (METAL2, 0.52, 0, 0.82, 2)])
    assert widespace.check(gds) == []


def test_the_drawn_tia_keeps_its_spaces():
    # build/gds/tia.gds is written by make layout, which make test runs first
    assert widespace.check(ROOT / "build" / "gds" / "tia.gds") == []


def test_the_planted_plate_space_in_the_tia_is_found(tmp_path):
    # a copy of the layout script with CLP_A drawn back to 0.55 um from CLP_B
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "tia.py", tmp_path / "layout" / "tia.py")
    patch = ROOT / "tests" / "faults" / "tia_layout_clp_space.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, "layout/tia.py", "tia.gds"], cwd=tmp_path, check=True)
    assert widespace.check(tmp_path / "tia.gds") == [("M5.f", 0.55, 18.3, 34.725, 10.15)]


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(SpaceError):
        widespace.check(tmp_path / "none.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(SpaceError):
        widespace.check(path)


def test_a_layout_with_no_metal_fails(tmp_path):
    gds = draw(tmp_path, [((1, 0), 0, 0, 12, 12)])
    with pytest.raises(SpaceError):
        widespace.check(gds)


def test_a_rule_missing_from_the_kit_file_fails(tmp_path):
    rules = tmp_path / "tech.json"
    rules.write_text(json.dumps({"drc_rules": {"Mn_f": 0.6, "Mn_f_w": 10.0}}))
    gds = draw(tmp_path, [(METAL5, 0, 0, 12, 12)])
    with pytest.raises(SpaceError):
        widespace.check(gds, rules_path=rules)


def test_the_command_exits_1_on_a_miss_and_0_without(tmp_path, capsys):
    close = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.55, 0, 24.55, 12)], "close.gds")
    apart = draw(tmp_path, [(METAL5, 0, 0, 12, 12), (METAL5, 12.6, 0, 24.6, 12)], "apart.gds")
    assert widespace.main([str(close)]) == 1
    assert "M5.f: 0.550 um over 12.000 um at (12.275, 6.000)" in capsys.readouterr().out
    assert widespace.main([str(apart)]) == 0
    assert widespace.main([str(tmp_path / "none.gds")]) == 2
