# Wide-line spacing check
"""Metal space beside wide lines, rules M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules.

The kit's KLayout deck checks each metal against its own wide part, whose edges lie on the
metal's edges and shield the pairs, so the sign-off, which runs that deck, reported none of the
M1.e misses that our cells had. This check measures each close pair directly.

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


def overlap(edge, other):
    """Length over which two parallel edges face each other, in database units."""
    if edge.dy() == 0:
        low, high = sorted((edge.p1.x, edge.p2.x)), sorted((other.p1.x, other.p2.x))
    else:
        low, high = sorted((edge.p1.y, edge.p2.y)), sorted((other.p1.y, other.p2.y))
    return min(low[1], high[1]) - max(low[0], high[0])


def misses(layout, cell, rule):
    """Close pairs whose wide side faces the other over more than the run."""
    name, _, (number, datatype), width, run, space = rule
    units = lambda length: round(length / layout.dbu)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    metal.merge()

    # Keep the parts wider than the width
    half = units(width / 2)
    wide_edges = metal.sized(-half).sized(half).edges()

    # Measure every close pair, then keep those with a long enough wide side
    found = []
    close = metal.space_check(units(space), False, db.Metrics.Projection, None, units(run) + 1, None)
    for pair in close.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([edge]) & wide_edges
            if any(overlap(part, other) > units(run) for part in parts.each()):
                centre = pair.bbox().center()
                found.append({"rule": name, "x": centre.x * layout.dbu, "y": centre.y * layout.dbu,
                              "space": pair.distance() * layout.dbu})
                break
    return found


def check(path):
    """Every miss in the top cell of one GDS file."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    found = []
    for rule in RULES:
        found += misses(layout, cell, rule)
    return cell.name, found


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    total = 0
    for path in sys.argv[1:]:
        name, found = check(path)
        for miss in found:
            print(f"{name}: {miss['rule']} space {miss['space']:.3f} um at ({miss['x']:.3f}, {miss['y']:.3f})")
        print(f"{name}: {len(found)} misses of {len(RULES)} wide-line spacing rules in {path}")
        total += len(found)
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
