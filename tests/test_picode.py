import math

import pytest

from quelor import picode


def on_q(code):
    levels = picode.pins(code)
    return [levels[f"s{unit}"] for unit in range(16)]


def phase_deg(code):
    """Phase of the weighted I/Q sum with equal unit weights, in degrees after I."""
    levels = picode.pins(code)
    q_units = sum(on_q(code))
    i_part = (16 - q_units) * (-1 if levels["si"] else 1)
    q_part = q_units * (-1 if levels["sq"] else 1)
    return math.degrees(math.atan2(q_part, i_part)) % 360


def test_pin_names_follow_the_cell():
    assert picode.PIN_ORDER == [f"s{unit}" for unit in range(16)] + ["si", "sq"]
    assert list(picode.pins(5)) == picode.PIN_ORDER


@pytest.mark.parametrize("code, word, si, sq", [(0, 0, 0, 0), (1, 1, 0, 0), (15, 0x7FFF, 0, 0),
                                                (16, 0xFFFF, 1, 0), (17, 0xFFFE, 1, 0), (32, 0, 1, 1),
                                                (40, 0xFF, 1, 1), (48, 0xFFFF, 0, 1), (63, 0x8000, 0, 1)])
def test_known_codes(code, word, si, sq):
    levels = picode.pins(code)
    assert picode.select_word(code) == word
    assert (levels["si"], levels["sq"]) == (si, sq)


@pytest.mark.parametrize("code", range(64))
def test_each_step_moves_one_unit(code):
    after = (code + 1) % 64
    moved = [unit for unit in range(16) if on_q(code)[unit] != on_q(after)[unit]]
    assert len(moved) == 1


@pytest.mark.parametrize("code", range(64))
def test_signs_change_only_on_an_empty_pair(code):
    after = (code + 1) % 64
    before_levels, after_levels = picode.pins(code), picode.pins(after)
    if before_levels["si"] != after_levels["si"]:
        assert all(on_q(code)) or all(on_q(after))
    if before_levels["sq"] != after_levels["sq"]:
        assert not any(on_q(code)) or not any(on_q(after))


def test_quadrant_codes_sit_on_the_axes():
    assert [phase_deg(code) for code in (0, 16, 32, 48)] == [0, 90, 180, 270]


def test_phase_turns_once_forward():
    total = 0.0
    for code in range(64):
        step = (phase_deg((code + 1) % 64) - phase_deg(code)) % 360
        assert 0 < step < 11.25
        total += step
    assert total == pytest.approx(360)
    for code in range(64):
        assert abs((phase_deg(code) - code * 5.625 + 180) % 360 - 180) < 5


@pytest.mark.parametrize("code", [-1, 64, 2.0, "3"])
def test_rejects_codes_outside_the_range(code):
    with pytest.raises(ValueError):
        picode.pins(code)


def on_q32(code):
    levels = picode.pins(code, 32)
    return [levels[f"s{unit}"] for unit in range(32)]


def phase32_deg(code):
    levels = picode.pins(code, 32)
    q_units = sum(on_q32(code))
    i_part = (32 - q_units) * (-1 if levels["si"] else 1)
    q_part = q_units * (-1 if levels["sq"] else 1)
    return math.degrees(math.atan2(q_part, i_part)) % 360


def test_pin_names_of_pi32():
    assert picode.pin_order(32) == [f"s{unit}" for unit in range(32)] + ["si", "sq"]
    assert list(picode.pins(77, 32)) == picode.pin_order(32)


@pytest.mark.parametrize("code, word, si, sq", [(0, 0, 0, 0), (1, 1, 0, 0), (31, 0x7FFFFFFF, 0, 0),
                                                (32, 0xFFFFFFFF, 1, 0), (33, 0xFFFFFFFE, 1, 0), (64, 0, 1, 1),
                                                (80, 0xFFFF, 1, 1), (96, 0xFFFFFFFF, 0, 1), (127, 0x80000000, 0, 1)])
def test_known_codes_of_pi32(code, word, si, sq):
    levels = picode.pins(code, 32)
    assert picode.select_word(code, 32) == word
    assert (levels["si"], levels["sq"]) == (si, sq)


def test_pi32_turns_once_forward_one_unit_a_step():
    total = 0.0
    for code in range(128):
        after = (code + 1) % 128
        assert sum(a != b for a, b in zip(on_q32(code), on_q32(after))) == 1
        step = (phase32_deg(after) - phase32_deg(code)) % 360
        assert 0 < step < 5.625
        total += step
    assert total == pytest.approx(360)
    assert [phase32_deg(code) for code in (0, 32, 64, 96)] == [0, 90, 180, 270]


def test_the_default_is_still_pi():
    assert picode.pins(40) == picode.pins(40, 16)
    assert picode.select_word(40) == picode.select_word(40, 16)


@pytest.mark.parametrize("code, units", [(128, 32), (-1, 32), (64, 16), (3, 8), (3, 64), (True, 32)])
def test_rejects_codes_and_cells_that_do_not_exist(code, units):
    with pytest.raises(ValueError):
        picode.pins(code, units)
