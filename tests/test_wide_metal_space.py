"""Wide-metal spacing of the drawn blocks"""

from functools import lru_cache
from pathlib import Path

import pytest

GDS = Path(__file__).parent.parent / "build" / "gds"
BLOCKS = ["cdac", "comparator", "sampler", "clkgen"]

# SG13G2 Layout Rules, 5.16 Metal1 and 5.17 Metal(n): (layer, width, parallel run, space) in um
RULES = {
    "M1.e": ((8, 0), 0.3, 1.0, 0.22),
    "M1.f": ((8, 0), 10.0, 10.0, 0.6),
    "M2.e": ((10, 0), 0.39, 1.0, 0.24),
    "M2.f": ((10, 0), 10.0, 10.0, 0.6),
    "M3.e": ((30, 0), 0.39, 1.0, 0.24),
    "M3.f": ((30, 0), 10.0, 10.0, 0.6),
    "M4.e": ((50, 0), 0.39, 1.0, 0.24),
    "M4.f": ((50, 0), 10.0, 10.0, 0.6),
    "M5.e": ((67, 0), 0.39, 1.0, 0.24),
    "M5.f": ((67, 0), 10.0, 10.0, 0.6),
}


@lru_cache
def read(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout


def violations(layout, layer, width, run, space):
    """Places where metal faces a part wider than width closer than space along more than run."""
    import klayout.db as db

    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    metal.merge()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Check without shielding: the wide part is a copy of the metal itself, and a
    # shielded check hides the gap between two wide lines behind that copy
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                   round(run / layout.dbu) + 1, None, False)
    return sorted({(round(pair.bbox().left * layout.dbu, 3), round(pair.bbox().bottom * layout.dbu, 3))
                   for pair in pairs.each()})


def synthetic(boxes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    metal5 = layout.layer(67, 0)
    for box in boxes:
        cell.shapes(metal5).insert(db.DBox(*box))
    return layout


@pytest.mark.parametrize("boxes, found", [
    ([(0, 0, 2.35, 2.35), (2.56, 0, 4.91, 2.35)], 1),   # two unit plates at 2.56 um pitch
    ([(0, 0, 2.35, 2.35), (2.59, 0, 4.94, 2.35)], 0),   # the same at 2.59 um
    ([(0, 0, 2.35, 2.35), (2.57, 0, 2.77, 2.35)], 1),   # a narrow line beside a plate
    ([(0, 0, 2.35, 2.35), (2.57, 0, 2.77, 0.9)], 0),    # the same along 0.9 um only
    ([(0, 0, 0.2, 2.35), (0.41, 0, 0.61, 2.35)], 0),    # two narrow lines at the plain minimum
])
def test_known_answers(boxes, found):
    layer, width, run, space = RULES["M5.e"]
    assert len(violations(synthetic(boxes), layer, width, run, space)) == found


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("rule", RULES)
def test_drawn_block(block, rule):
    path = GDS / f"{block}.gds"
    assert path.exists(), f"{path} is missing; make layout draws it"
    found = violations(read(path), *RULES[rule])
    assert not found, f"{block}: {len(found)} of {rule}, first at {found[:3]}"
