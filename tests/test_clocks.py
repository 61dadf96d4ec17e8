"""The bench clocks written as functions of time against the PWL clocks."""

import subprocess
import types

import numpy as np
import pytest

from quelor import lanemeas, spicerun


def waves(tmp_path, text):
    deck = tmp_path / "clocks.sp"
    table = tmp_path / "clocks.txt"
    deck.write_text("\n".join([
        "clocks", text,
        "rlip ip 0 1meg", "rlin in 0 1meg", "rlqp qp 0 1meg", "rlqn qn 0 1meg",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 1p 5n 0 2p",
        f"wrdata {table} v(ip) v(in) v(qp) v(qn)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return lanemeas.read_table(table, ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"])


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_smooth_clocks_follow_the_pwl_clocks(tmp_path, vdd):
    runner = types.SimpleNamespace(vdd=vdd)
    pwl = waves(tmp_path, spicerun.Runner.clocks(runner))
    smooth = waves(tmp_path, spicerun.Runner.smooth_clocks(runner))
    grid = np.arange(0, 5e-9, 1e-12)
    for name in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        expected = np.interp(grid, pwl["time"], pwl[name])
        found = np.interp(grid, smooth["time"], smooth[name])
        assert np.max(np.abs(found - expected)) < 0.02 * vdd, name
    # Q lags I by a quarter period, and in is the complement of ip
    ip = np.interp(grid, smooth["time"], smooth["v(ip)"])
    qp = np.interp(grid, smooth["time"], smooth["v(qp)"])
    # every wave starts at mid-level, so the crossings of the first half period are left out
    rising_i = lanemeas.crossings(grid, ip, vdd / 2, rising=True)
    rising_q = lanemeas.crossings(grid, qp, vdd / 2, rising=True)
    rising_i = rising_i[rising_i > 400e-12]
    rising_q = rising_q[rising_q > rising_i[0]]
    assert rising_i[0] == pytest.approx(857e-12, abs=2e-12)
    assert rising_q[0] - rising_i[0] == pytest.approx(250e-12, abs=2e-12)
