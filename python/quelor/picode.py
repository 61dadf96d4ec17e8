"""Interpolator code to the select and sign pins of the pi cell."""

CODES = 64
UNITS = 16
PIN_ORDER = [f"s{unit}" for unit in range(UNITS)] + ["si", "sq"]


def pins(code):
    """Pin levels (0 or 1) for code 0..63, keyed as in PIN_ORDER.

    Each quadrant walks the units over in the same order, from unit 0 up, so a
    step moves exactly one unit. A sign is 1 for a negative pair, and it changes
    only at the quadrant boundary where its own pair has just been emptied.
    """
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code must be an integer 0..{CODES - 1}, not {code!r}")
    quadrant, count = divmod(code, UNITS)
    if quadrant % 2 == 0:
        on_q = [unit < count for unit in range(UNITS)]
    else:
        on_q = [unit >= count for unit in range(UNITS)]
    levels = {f"s{unit}": int(on_q[unit]) for unit in range(UNITS)}
    levels["si"] = int(quadrant in (1, 2))
    levels["sq"] = int(quadrant in (2, 3))
    return levels


def select_word(code):
    """The s pins of a code as one integer, s0 as bit 0."""
    levels = pins(code)
    return sum(levels[f"s{unit}"] << unit for unit in range(UNITS))
