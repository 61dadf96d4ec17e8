import numpy as np
import pytest

from quelor import offsetmeas
from quelor.lanemeas import MeasurementError


def write_params(path, **changes):
    items = {
        "corner": "tt",
        "zt_ohm": "900",
        "gain_pre": "30",
        "limit_in_mv": "-300 -100 0 100 300",
        "limit_out_mv": "-120 -100 0 100 120",
        "dac_mv": " ".join(f"{-20 + 0.4 * code:.2f}" for code in range(256)),
        "trim_step_mv": "0.9",
        "slicer_offset_mv": "0 0 0 0",
    }
    items.update(changes)
    lines = ["# test parameter set"] + [f"{key} {value}" for key, value in items.items() if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


# flip level on a photocurrent ramp
def test_flip_current_of_a_known_ramp():
    currents = 9.2e-6 + 0.05e-6 * np.arange(32)
    bits = (currents > 9.93e-6).astype(int)
    assert offsetmeas.flip_current(currents, bits) == pytest.approx(9.925e-6)


def test_flip_current_catches_a_reversed_slicer():
    currents = 9.2e-6 + 0.05e-6 * np.arange(32)
    bits = (currents < 9.93e-6).astype(int)
    with pytest.raises(MeasurementError):
        offsetmeas.flip_current(currents, bits)


@pytest.mark.parametrize("bits", [np.zeros(32, int), np.ones(32, int), np.full(32, 2)])
def test_flip_current_rejects_no_flip_and_garbled_decisions(bits):
    currents = 9.2e-6 + 0.05e-6 * np.arange(32)
    with pytest.raises(MeasurementError):
        offsetmeas.flip_current(currents, bits)


# postamplifier zero
def test_zero_crossing_interpolates():
    current = np.linspace(2e-6, 18e-6, 81)
    output = 25.0 * (current - 9.87e-6) * 1e6
    assert offsetmeas.zero_crossing(current, output) == pytest.approx(9.87e-6)


@pytest.mark.parametrize("output", [
    lambda current: -25.0 * (current - 9.87e-6) * 1e6,              # falls through zero
    lambda current: np.sin(current * 1e6),                          # crosses several times
    lambda current: np.full_like(current, 3.0),                     # never crosses
    lambda current: np.where(current > 1e-5, np.nan, -1.0),         # garbled
])
def test_zero_crossing_rejects(output):
    current = np.linspace(2e-6, 18e-6, 81)
    with pytest.raises(MeasurementError):
        offsetmeas.zero_crossing(current, output(current))


def test_zero_estimate_extrapolates_toward_the_zero():
    level = np.linspace(4.0, 18.0, 81)
    assert offsetmeas.zero_estimate(level, 23.0 * (level - 1.1)) == pytest.approx(1.1)
    # a compressed output still points to the zero, on either side of the sweep
    compressed = 400 * np.tanh(23.0 * (level - 1.1) / 400)
    assert offsetmeas.zero_estimate(level, compressed) == pytest.approx(1.1, abs=0.5)
    compressed = 400 * np.tanh(23.0 * (level - 21.0) / 400)
    assert offsetmeas.zero_estimate(level, compressed) == pytest.approx(21.0, abs=0.5)


@pytest.mark.parametrize("output", [lambda level: -23.0 * level, lambda level: np.full_like(level, 400.0),
                                    lambda level: np.where(level > 10, np.nan, 1.0)])
def test_zero_estimate_rejects(output):
    level = np.linspace(4.0, 18.0, 81)
    with pytest.raises(MeasurementError):
        offsetmeas.zero_estimate(level, output(level))


# the model's frame
def test_model_offsets_sign_and_gain(tmp_path):
    params = offsetmeas.read_params(write_params(tmp_path / "p.txt"))
    # 0.1 mV above the postamplifier's zero is 3 mV into the last stage, 3 mV out of the curve
    offsets = offsetmeas.model_offsets(params, [9.1, 8.9], 9.0)
    assert offsets == pytest.approx([3.0, -3.0])
    # beyond the curve's input range there is no answer
    with pytest.raises(MeasurementError):
        offsetmeas.model_offsets(params, [29.0, 9.0], 9.0)


def test_corrected_dac_shifts_and_tilts(tmp_path):
    params = offsetmeas.read_params(write_params(tmp_path / "p.txt"))
    table = offsetmeas.corrected_dac(params, [72], [10.3])
    assert table[72] == pytest.approx(10.3)
    assert table[73] - table[72] == pytest.approx(0.4)
    # zeros 0.5 mV above and 1.5 mV above the nominal table at codes 60 and 80
    table = offsetmeas.corrected_dac(params, [60, 80], [4.5, 13.5])
    assert table[60] == pytest.approx(4.5)
    assert table[80] == pytest.approx(13.5)
    assert table[70] == pytest.approx(9.0)
    # the same zeros in the other order give the same table
    assert offsetmeas.corrected_dac(params, [80, 60], [13.5, 4.5]) == pytest.approx(table)
    with pytest.raises(MeasurementError):
        offsetmeas.corrected_dac(params, [60, 80], [4.5])
    assert offsetmeas.nearest_code(params["dac_mv"], 8.95) == 72


@pytest.mark.parametrize("changes", [
    {"zt_ohm": None},                                   # missing key
    {"gain_pre": "thirty"},                             # garbled number
    {"dac_mv": "1 2 3"},                                # wrong length
    {"limit_out_mv": "-120 0 120"},                     # curve lengths differ
    {"dac_mv": " ".join(["1"] * 256)},                  # table not rising
])
def test_read_params_rejects(tmp_path, changes):
    with pytest.raises(MeasurementError):
        offsetmeas.read_params(write_params(tmp_path / "p.txt", **changes))


def test_read_params_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        offsetmeas.read_params(tmp_path / "none.txt")


# model output and residual
def test_figures_reads_the_codes():
    text = "locked = 1\ntimeout = 0\ndac_code = 63\ntrim_d0 = 43\ntrim_d1 = 51\n"
    found = offsetmeas.figures(text, ["dac_code", "trim_d0", "trim_d1", "timeout"])
    assert found == {"dac_code": 63, "trim_d0": 43, "trim_d1": 51, "timeout": 0}


@pytest.mark.parametrize("text", ["dac_code = 63\ntrim_d0 = 43\n", "dac_code = 63\ntrim_d0 = x\ntrim_d1 = 5\n",
                                  "dac_code = 63\ndac_code = 64\ntrim_d0 = 4\ntrim_d1 = 5\n"])
def test_figures_rejects_missing_garbled_and_repeated(text):
    with pytest.raises(MeasurementError):
        offsetmeas.figures(text, ["dac_code", "trim_d0", "trim_d1"])


def test_residuals_pick_the_worst_in_both_orders():
    each, worst = offsetmeas.residuals([9.0, 9.5], 9.2)
    assert each == pytest.approx([0.2, 0.3])
    assert worst == pytest.approx(0.3)
    each, worst = offsetmeas.residuals([9.5, 9.0], 9.2)
    assert worst == pytest.approx(0.3)
    _, worst = offsetmeas.residuals([8.6, 9.3], 9.2)
    assert worst == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        offsetmeas.residuals([], 9.2)


# a slicer's threshold from the postamplifier's sweep
def test_crossing_finds_a_level_on_either_side_of_zero():
    current = np.linspace(2e-6, 18e-6, 81)
    output = 27.0 * (current - 9.87e-6) * 1e6
    assert offsetmeas.crossing(current, output, 13.5) == pytest.approx(10.37e-6)
    assert offsetmeas.crossing(current, output, -13.5) == pytest.approx(9.37e-6)


# the same mismatch in every run
DRAW = "@n.xd0.xinp.nsg13_lv_nmos[delvto]"
OTHER = "@n.xd1.xinn.nsg13_lv_nmos[delvto]"


def test_read_draws_takes_printed_device_quantities():
    text = f"Circuit: offset\n{DRAW} = -3.85711999771e-03\n{OTHER} = 4.673499e-03\ncheck_mv = 12.5\n"
    assert offsetmeas.read_draws(text) == {DRAW: pytest.approx(-3.85712e-3), OTHER: pytest.approx(4.673499e-3)}


@pytest.mark.parametrize("text", [f"{DRAW} = nan-ish\n", f"{DRAW} = 1e-3\n{DRAW} = 1e-3\n"])
def test_read_draws_rejects_garbled_and_repeated(text):
    with pytest.raises(MeasurementError):
        offsetmeas.read_draws(text)


def test_same_draws_passes_equal_runs_and_catches_any_difference():
    equal = {"sweep": {DRAW: -3.857e-3, OTHER: 4.67e-3}, "slicers": {DRAW: -3.857e-3, OTHER: 4.67e-3}}
    offsetmeas.same_draws(equal, [DRAW, OTHER])
    for first, second in (("sweep", "slicers"), ("slicers", "sweep")):
        runs = {first: {DRAW: -3.857e-3, OTHER: 4.67e-3}, second: {DRAW: -3.857e-3, OTHER: 4.68e-3}}
        with pytest.raises(MeasurementError):
            offsetmeas.same_draws(runs, [DRAW, OTHER])


@pytest.mark.parametrize("runs", [{}, {"sweep": {DRAW: -3.857e-3}}])
def test_same_draws_rejects_missing_runs_and_quantities(runs):
    with pytest.raises(MeasurementError):
        offsetmeas.same_draws(runs, [DRAW, OTHER])


# start levels for later operating points
def test_start_levels_balance_postamplifier_pairs_and_drop_code_nodes():
    values = {"xpa.o1p": 0.94, "xpa.o1n": 0.92, "sp": 0.90, "sn": 1.00, "xtia.tail": 0.2,
              "xd0.outp": 1.1, "xd0.outn": 1.0, "xpa.xdac.dn3": 1.1, "xpa.xdac.casg": 0.7,
              "xd1.trimp4": 0.6, "xd3.t5b": 0.0, "dac5": 1.2, "td2_4": 0.0}
    levels = offsetmeas.start_levels(values)
    assert levels["xpa.o1p"] == pytest.approx(0.93)
    assert levels["xpa.o1n"] == pytest.approx(0.93)
    assert levels["sp"] == pytest.approx(0.95)
    assert levels["sn"] == pytest.approx(0.95)
    # the slicers' own pairs and nodes outside the postamplifier keep their levels
    assert levels["xd0.outp"] == 1.1
    assert levels["xtia.tail"] == 0.2
    assert levels["xpa.xdac.casg"] == 0.7
    for node in ("xpa.xdac.dn3", "xd1.trimp4", "xd3.t5b", "dac5", "td2_4"):
        assert node not in levels


@pytest.mark.parametrize("values", [{}, {"sp": float("nan")}])
def test_start_levels_reject_a_missing_operating_point(values):
    with pytest.raises(MeasurementError):
        offsetmeas.start_levels(values)


def test_read_nodeset_reads_levels_and_rejects_garbled_lines():
    text = ".nodeset v(vdda) = 1.19882\n.nodeset v(xd0.xneutralp.1) = 0.92\n\n"
    assert offsetmeas.read_nodeset(text) == {"vdda": 1.19882, "xd0.xneutralp.1": 0.92}
    for bad in (".nodeset v(vdda) = high\n", ".ic v(vdda) = 1.2\n", ".nodeset v(vdda)\n"):
        with pytest.raises(MeasurementError):
            offsetmeas.read_nodeset(bad)
