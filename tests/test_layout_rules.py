import pathlib
import sys

import pytest

import klayout.db as db
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import rules


def layout_with(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def tie(x):
    return [(rules.ACTIV, (x, 0, x + 0.6, 0.3)), (rules.PSD, (x - 0.03, -0.03, x + 0.63, 0.33))]


@pytest.mark.parametrize("gap, violations", [(5.0, 0), (25.0, 1)])
def test_tie_distance(gap, violations):
    print(f"N+ active {gap} um from the nearest tie")
    layout, cell = layout_with((rules.ACTIV, (0, 0, 0.5, 0.5)), *tie(0.5 + gap))
    assert len(rules.tie_distance(layout, cell)) == violations


def test_tie_distance_counts_every_part():
    print("a long N+ strip that starts next to a tie and ends 30 um away")
    layout, cell = layout_with((rules.ACTIV, (0, 0, 40, 0.5)), *tie(-1.0))
    assert len(rules.tie_distance(layout, cell)) == 1


@pytest.mark.parametrize("metal, wide, space, violations", [
    ("Metal1", 0.5, 0.25, 0),
    ("Metal1", 0.5, 0.20, 1),
    ("Metal1", 0.2, 0.20, 0),
    ("Metal2", 0.5, 0.25, 0),
    ("Metal2", 0.5, 0.22, 1),
])
def test_wide_spacing(metal, wide, space, violations):
    print(f"{metal}: a {wide} um line beside a narrow one at {space} um over a 2 um run")
    layer = rules.METALS[metal]
    layout, cell = layout_with((layer, (0, 0, 2, wide)), (layer, (0, wide + space, 2, wide + space + 0.2)))
    found = [rule for rule, _ in rules.wide_spacing(layout, cell)]
    assert len(found) == violations


def test_wide_spacing_needs_a_long_run():
    print("Metal1: a 0.5 um line beside a narrow one at 0.20 um over a 0.8 um run")
    layer = rules.METALS["Metal1"]
    layout, cell = layout_with((layer, (0, 0, 2, 0.5)), (layer, (0, 0.7, 0.8, 0.9)))
    assert rules.wide_spacing(layout, cell) == []
