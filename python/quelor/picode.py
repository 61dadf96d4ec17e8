"""Interpolator code to the select and sign pins of the pi (16 units) and pi32 (32 units) cells."""

UNITS = 16
CODES = 4 * UNITS


def pin_order(units=UNITS):
    return [f"s{unit}" for unit in range(units)] + ["si", "sq"]


PIN_ORDER = pin_order()


def pins(code, units=UNITS):
    """Pin levels (0 or 1) for code 0..4*units-1, keyed as in pin_order(units).

    Each quadrant walks the units over in the same order, from unit 0 up, so a
    step moves exactly one unit. A sign is 1 for a negative pair, and it changes
    only at the quadrant boundary where its own pair has just been emptied.
    """
    if units not in (16, 32):
        raise ValueError(f"no interpolator has {units!r} units")
    codes = 4 * units
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < codes:
        raise ValueError(f"interpolator code must be an integer 0..{codes - 1}, not {code!r}")
    quadrant, count = divmod(code, units)
    if quadrant % 2 == 0:
        on_q = [unit < count for unit in range(units)]
    else:
        on_q = [unit >= count for unit in range(units)]
    levels = {f"s{unit}": int(on_q[unit]) for unit in range(units)}
    levels["si"] = int(quadrant in (1, 2))
    levels["sq"] = int(quadrant in (2, 3))
    return levels


def select_word(code, units=UNITS):
    """The s pins of a code as one integer, s0 as bit 0."""
    levels = pins(code, units)
    return sum(levels[f"s{unit}"] << unit for unit in range(units))
