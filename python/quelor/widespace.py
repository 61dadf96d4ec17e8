"""Space beside wide metal in a drawn cell: the kit's rules M1.e, M1.f and Mn.e, Mn.f.

Each rule asks for a space of at least `value` um between two lines of one metal where at least one
of them is wider than `width` um and they face each other over more than `run` um. The kit's
KLayout deck writes each of them as a separation between the metal and its own wide part. Where
both facing shapes are wide, the near shape's wide part lies on its own edge and shields the pair,
so the deck reports nothing. Here each shape's wide part is measured against the other shapes of
the same metal alone. Spaces inside one shape (notches) are not measured.

    python3 -m quelor.widespace CELL.gds    prints each miss and exits 1 if there is one
"""

import json
import os
import pathlib
import sys

import klayout.db as db

# drawing layers of Metal1 to Metal5 (GDS layer, datatype) and the keys of their rules
METALS = (
    ("M1", (8, 0), "M1"),
    ("M2", (10, 0), "Mn"),
    ("M3", (30, 0), "Mn"),
    ("M4", (50, 0), "Mn"),
    ("M5", (67, 0), "Mn"),
)
RULES = ("e", "f")


class SpaceError(Exception):
    pass


def kit_rules(path=None):
    """{(rule key, letter): (value, width, run)} in um from the kit's technology file."""
    if path is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpaceError(f"no kit technology file at {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise SpaceError(f"{path}: no readable drc_rules ({error})") from error
    rules = {}
    for key in sorted({key for _, _, key in METALS}):
        for letter in RULES:
            name = f"{key}_{letter}"
            try:
                value, width, run = (float(table[name + suffix]) for suffix in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise SpaceError(f"{path}: rule {name} is missing or not a number ({error})") from error
            if not (value > 0 and width > 0 and run > 0):
                raise SpaceError(f"{path}: rule {name} has a value that is not positive")
            rules[key, letter] = (value, width, run)
    return rules


def read_cell(gds):
    """The layout and its one top cell; a missing or unreadable file fails."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise SpaceError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpaceError(f"{gds}: not a readable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpaceError(f"{gds}: {len(tops)} top cells, not one")
    return layout, tops[0]


def misses(layout, cell, rules):
    """Every facing pair closer than its rule: (rule, space um, run um, x um, y um), sorted."""
    dbu = layout.dbu
    found = []
    drawn = 0
    for metal, (number, datatype), key in METALS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        drawn += shapes.count()
        for letter in RULES:
            value, width, run = rules[key, letter]
            half = round(width / 2 / dbu)
            # the parts wider than the rule's width, as the kit's deck takes them
            wide = shapes.sized(-half).sized(half)
            # only the shapes that hold a wide part
            for polygon in shapes.interacting(wide).each():
                own = db.Region(polygon)
                wide_part = wide & own
                if wide_part.is_empty():
                    continue
                # facing edges only (projection), over more than the rule's run
                pairs = wide_part.separation_check(shapes - own, round(value / dbu), metrics=db.Region.Projection,
                                                   min_projection=round(run / dbu) + 1)
                for pair in pairs.each():
                    first, second = pair.first, pair.second
                    space = pair.distance() * dbu
                    overlap = min(first.length(), second.length()) * dbu
                    centre = pair.bbox().center()
                    found.append((f"{metal}.{letter}", round(space, 4), round(overlap, 4),
                                  round(centre.x * dbu, 4), round(centre.y * dbu, 4)))
    if drawn == 0:
        raise SpaceError(f"cell {cell.name} has no shape on Metal1 to Metal5")
    # two wide shapes report their pair once from each side, so the pair is kept once
    return sorted(set(found))


def check(gds, rules_path=None):
    layout, top = read_cell(gds)
    return misses(layout, top, kit_rules(rules_path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m quelor.widespace CELL.gds", file=sys.stderr)
        return 2
    try:
        found = check(argv[0])
    except SpaceError as error:
        print(f"widespace: {error}", file=sys.stderr)
        return 2
    for rule, space, run, x, y in found:
        print(f"{rule}: {space:.3f} um over {run:.3f} um at ({x:.3f}, {y:.3f})")
    print(f"{argv[0]}: {len(found)} wide-metal spacing misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
