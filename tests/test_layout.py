# Layout spacing tests
"""The wide-line spacing check on the drawn cells, and on small drawn cases of its rules."""
import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

# Load the check from the layout folder
_spec = importlib.util.spec_from_file_location("spacing", os.path.join(ROOT, "layout", "spacing.py"))
spacing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spacing)
LAYERS = {layer: number for _, layer, number, *_ in spacing.RULES}


@pytest.mark.parametrize("cell", ["discriminator", "trimdac"])
def test_drawn_cell_meets_wide_line_spacing(cell):
    path = os.path.join(GDS, f"{cell}.gds")
    assert os.path.exists(path), f"{path} is missing: run make layout first"
    name, found = spacing.check(path)
    assert name == cell
    for miss in found:
        print(spacing.describe(cell, miss))
    assert not found


def draw(boxes):
    """A cell of boxes (layer, x1, y1, x2, y2) in um, and the misses of every rule in it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *corners in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))
    return sorted(miss["rule"] for miss in spacing.cell_misses(layout, cell))


RAIL = ("Metal1", 0.0, 1.0, 5.0, 2.0)
CASES = {
    "wide line close to a rail": ([RAIL, ("Metal1", 1.0, 0.48, 4.0, 0.79)], ["M1.e"]),
    "wide line at the space": ([RAIL, ("Metal1", 1.0, 0.47, 4.0, 0.78)], []),
    "two lines of 0.3 um": ([("Metal1", 0.0, 0.0, 3.0, 0.3), ("Metal1", 0.0, 0.5, 3.0, 0.8)], []),
    "run of 1 um": ([("Metal1", 0.0, 0.0, 1.0, 0.31), ("Metal1", 0.0, 0.51, 3.0, 0.67)], []),
    "run of 1.2 um": ([("Metal1", 0.0, 0.0, 1.2, 0.31), ("Metal1", 0.0, 0.51, 3.0, 0.67)], ["M1.e"]),
    "via pad on a narrow wire": ([("Metal1", 1.0, 1.0, 4.0, 1.16), ("Metal1", 1.0, 0.52, 4.0, 0.8),
                                  ("Metal1", 3.69, 0.49, 4.0, 0.8)], []),
    "wide Metal2 line": ([("Metal2", 0.0, 0.0, 2.0, 0.4), ("Metal2", 0.0, 0.63, 2.0, 0.91)], ["M2.e"]),
    "plate of 11 um": ([("Metal1", 0.0, 0.0, 12.0, 11.0), ("Metal1", 0.0, 11.5, 12.0, 11.8)], ["M1.f"]),
}


@pytest.mark.parametrize("case", CASES)
def test_rule_cases(case):
    boxes, expected = CASES[case]
    assert draw(boxes) == expected
