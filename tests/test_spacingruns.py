import re

import numpy as np
import pytest

from quelor import spacingruns
from quelor.spicerun import BenchError, ROOT

UI = spacingruns.UI


def placed(shifts_ps=None, start=2.1e-9):
    """Instants at their places after D0, each moved by shifts_ps[slicer]."""
    shifts_ps = shifts_ps or {}
    return {slicer: start + spacingruns.PLACE_UI[slicer] * UI + shifts_ps.get(slicer, 0.0) * 1e-12
            for slicer in spacingruns.SLICERS}


def test_instants_on_their_places_have_no_skew():
    assert spacingruns.skews_from(placed()) == pytest.approx([0.0] * 8, abs=1e-15)


def test_each_slicer_keeps_its_own_shift():
    shifts = {"D1": 5.0, "D3": -3.0, "E0": 2.0, "E1": -7.0, "E2": 11.0, "E3": 1.5}
    found = [value * 1e12 for value in spacingruns.skews_from(placed(shifts))]
    assert found == pytest.approx([0.0, 5.0, 0.0, -3.0, 2.0, -7.0, 11.0, 1.5], abs=1e-6)


def test_complement_slicers_follow_d2_and_true_ones_d0():
    # D2 late by 4 ps: the slicers on complement clocks are taken against it, the others are not
    found = [value * 1e12 for value in spacingruns.skews_from(placed({"D2": 4.0, "D0": 0.0}))]
    assert found == pytest.approx([0.0, 0.0, 0.0, -4.0, 0.0, 0.0, -4.0, -4.0], abs=1e-6)
    found = [value * 1e12 for value in spacingruns.skews_from(placed({"D0": 3.0}))]
    assert found == pytest.approx([0.0, -3.0, 0.0, 0.0, -3.0, -3.0, 0.0, 0.0], abs=1e-6)


def test_a_quadrature_clock_on_its_partner_is_one_ui_early():
    instants = placed()
    instants["D1"] = instants["D0"]
    instants["D3"] = instants["D2"]
    found = [value * 1e12 for value in spacingruns.skews_from(instants)]
    assert found[1] == pytest.approx(-UI * 1e12)
    assert found[3] == pytest.approx(-UI * 1e12)


def test_skews_fold_into_one_period():
    instants = placed({"E3": 4.0})
    instants["E3"] += spacingruns.PERIOD
    assert spacingruns.skews_from(instants)[7] * 1e12 == pytest.approx(4.0)


def test_missing_or_garbled_instant_fails():
    instants = placed()
    del instants["E1"]
    with pytest.raises(BenchError):
        spacingruns.skews_from(instants)
    instants = placed()
    instants["D3"] = float("nan")
    with pytest.raises(BenchError):
        spacingruns.skews_from(instants)


def test_search_finds_every_slicers_flip():
    flips = dict(zip(spacingruns.SLICERS, np.array([31.0, 44.0, 27.5, 60.0, 12.0, 90.0, 38.0, 35.0]) * 1e-12))
    lag = 3e-12

    def run_round(offsets):
        return {slicer: ([offset < flips[slicer] for offset in values], [lag] * len(values))
                for slicer, values in offsets.items()}

    found = spacingruns.search(run_round, {slicer: spacingruns.APERTURE for slicer in spacingruns.SLICERS})
    for slicer in spacingruns.SLICERS:
        assert found[slicer] == pytest.approx(flips[slicer] + lag, abs=1.5e-12)


def test_search_fails_when_the_flip_is_outside_the_window():
    def run_round(offsets):
        return {slicer: ([True] * len(values), [0.0] * len(values)) for slicer, values in offsets.items()}

    with pytest.raises(BenchError):
        spacingruns.search(run_round, {"D0": spacingruns.APERTURE})


def test_probe_edges_keep_the_clock_phase():
    edges = spacingruns.probe_edges(0.3e-9, count=3, earliest=1.5e-9)
    assert edges[0] >= 1.5e-9
    assert edges[0] - 1.5e-9 < spacingruns.PERIOD
    assert np.diff(edges) == pytest.approx([spacingruns.PERIOD] * 2)
    assert (edges[0] - 0.3e-9) / spacingruns.PERIOD == pytest.approx(round((edges[0] - 0.3e-9) / spacingruns.PERIOD))


def ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M).group(1).split()


def instance(text, name):
    text = re.sub(r"\n\+", " ", text)
    return re.search(rf"^{name}\s+(.*)$", text, re.M).group(1).split()


def test_clock_nets_reach_the_ports_of_their_names():
    cell = ports((ROOT / "cells" / "clocks32.spice").read_text(), "clocks32")
    nets = instance(spacingruns.clock_section(), "xclocks")
    assert nets[-1] == "clocks32"
    wiring = dict(zip(cell, nets[:-1]))
    assert len(cell) == len(nets) - 1
    for net in spacingruns.CLOCK_NETS.values():
        assert wiring[net] == net
    assert [wiring[f"p{unit}"] for unit in (0, 31)] == ["ps0", "ps31"]


def test_lane32_wires_the_clock_section_by_name():
    cell = ports((ROOT / "cells" / "clocks32.spice").read_text(), "clocks32")
    nets = instance((ROOT / "cells" / "lane32.spice").read_text(), "xclocks")
    wiring = dict(zip(cell, nets[:-1]))
    assert len(cell) == len(nets) - 1
    for port, net in wiring.items():
        if not port.startswith("v"):
            assert net == port


def test_default_codes_differ_in_their_signs_alone():
    lines = spacingruns.switched_pins(1.2, *spacingruns.DEFAULT_CODES).splitlines()
    moved = [line.split()[0] for line in lines if line.split()[4] != line.split()[-1].rstrip(")")]
    assert moved == ["vpsi", "vpsq"]
    assert len(lines) == spacingruns.UNITS + 2
