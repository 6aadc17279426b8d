# Wide-line spacing check
"""Metal space beside wide lines, rules M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules.

The kit's KLayout deck checks each metal against its own wide part, whose edges lie on the
metal's edges and shield the pairs, so the sign-off, which runs that deck, reported none of the
M1.e misses that our cells had. This check makes the same separation check without shielding.

usage: spacing.py GDS ...   prints each miss and ends with one summary line a file
"""
import sys

import klayout.db as db

# Rules: layer, width that makes a line wide, parallel run, space (um)
RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
]


def misses(layout, cell, rule):
    """Close pairs beside the wide part of a metal, each once."""
    name, _, (number, datatype), width, run, space = rule
    units = lambda length: round(length / layout.dbu)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    metal.merge()

    # Keep the parts wider than the width
    half = units(width / 2)
    wide = metal.sized(-half).sized(half)

    # Check as the kit's deck does, but unshielded; a pair of two wide lines comes twice
    pairs = metal.separation_check(wide, units(space), False, db.Metrics.Projection, None, units(run) + 1, None,
                                   False)
    places = {pair.bbox(): pair.distance() for pair in pairs.each()}
    return [{"rule": name, "x": box.center().x * layout.dbu, "y": box.center().y * layout.dbu,
             "space": distance * layout.dbu} for box, distance in sorted(places.items(), key=lambda item: (item[0].left, item[0].bottom))]


def cell_misses(layout, cell):
    """Every miss of every rule in one cell."""
    return [miss for rule in RULES for miss in misses(layout, cell, rule)]


def describe(name, miss):
    return f"{name}: {miss['rule']} space {miss['space']:.3f} um at ({miss['x']:.3f}, {miss['y']:.3f})"


def check(path):
    """Every miss in the top cell of one GDS file."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    return cell.name, cell_misses(layout, cell)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    total = 0
    for path in sys.argv[1:]:
        name, found = check(path)
        for miss in found:
            print(describe(name, miss))
        print(f"{name}: {len(found)} misses of {len(RULES)} wide-line spacing rules in {path}")
        total += len(found)
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
