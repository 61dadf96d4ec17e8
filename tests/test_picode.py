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
