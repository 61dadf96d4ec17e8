"""Parallel fingers merged into one device with a multiplier."""

import subprocess
import sys

import pytest

from quelor import fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=4u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X4 a b vss rppd l=5u w=1u b=0
C0 a vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, name):
    return fingers.number(dict(field.split("=") for field in line.split() if "=" in field)[name])


def test_parallel_fingers_merge_in_either_orientation():
    merged, before, after = fingers.merge(NETLIST)
    assert (before, after) == (4, 3)
    found = devices(merged)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    # X0 and X1 share a and b in opposite orientation: X1's source area joins X0's drain side
    assert parameter(found["X0"], "m") == 2
    assert parameter(found["X0"], "ad") == pytest.approx(1e-12)
    assert parameter(found["X0"], "as") == pytest.approx(2.5e-12)
    assert parameter(found["X0"], "pd") == pytest.approx(4e-6)
    assert parameter(found["X0"], "ps") == pytest.approx(7e-6)
    # another width or another net stays a device of its own
    assert parameter(found["X2"], "m") == 1
    assert parameter(found["X3"], "m") == 1
    assert "C0 a vss 1.5f" in merged
    assert "X4 a b vss rppd" in merged


def test_total_area_is_kept():
    merged, _, _ = fingers.merge(NETLIST)
    line = devices(merged)["X0"]
    assert parameter(line, "m") * (parameter(line, "ad") + parameter(line, "as")) == pytest.approx(7e-12)


@pytest.mark.parametrize("text", ["", "X0 a g b vss sg13_lv_nmos w=4u l=0.13u\n",
                                  ".subckt cell a vss\nC0 a vss 1f\n.ends\n"])
def test_garbled_or_empty_netlists_fail(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, "-m", "quelor.fingers", str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_bad_number_fails():
    with pytest.raises(ValueError):
        fingers.number("4x")
