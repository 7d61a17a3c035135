"""Known answers of the placement check of the drawn DAC"""

import pytest

from diosar import placement
from diosar.placement import PlacementError, Unit

PX, PY = placement.PITCH_X, placement.PITCH_Y


def grid(rows=16, columns=16, ring=True):
    """A full array of P and N rows in pairs, groups mirrored through the centre."""
    units = []
    sides = ["topp" if row % 4 in (0, 3) else "topn" for row in range(rows)]
    slots = {"topp": [], "topn": []}
    for row in range(rows):
        for column in range(columns):
            slots[sides[row]].append((column, row))
    for top, positions in slots.items():
        # pair each slot with its mirror, and hand pairs to groups from 64 down
        pairs = []
        seen = set()
        for column, row in positions:
            mirror = (columns - 1 - column, rows - 1 - row)
            if (column, row) not in seen:
                seen |= {(column, row), mirror}
                pairs.append(((column, row), mirror))
        pairs.sort(key=lambda pair: -abs(pair[0][1] - (rows - 1) / 2))
        names = [f"b{top}{group}" for group in range(6, 0, -1) for _ in range(2 ** (group - 1))]
        for (first, second), name in zip(pairs, names + ["lsb"]):
            if name == "lsb":
                units.append(Unit(first[0] * PX, first[1] * PY, top, f"b{top}0"))
                units.append(Unit(second[0] * PX, second[1] * PY, top, "vdd"))
            else:
                units += [Unit(c * PX, r * PY, top, name) for c, r in (first, second)]
    if ring:
        for row in range(-1, rows + 1):
            for column in range(-1, columns + 1):
                if row in (-1, rows) or column in (-1, columns):
                    units.append(Unit(column * PX, row * PY, "topp", "vss"))
    return units


def test_mirrored_groups_sit_on_the_centre():
    units = grid()
    _, distances, lonely = placement.evaluate(units, placement.groups(units))
    assert max(value for (side, group), value in distances.items() if group not in (0, "dummy")) < 1e-9
    assert lonely == 0


def test_missing_ring_is_counted():
    units = grid(ring=False)
    _, _, lonely = placement.evaluate(units, placement.groups(units))
    # every unit on the rim of a 16 by 16 grid lacks a neighbour
    assert lonely == 4 * 16 - 4


def test_one_ring_unit_removed_leaves_one_unit_short():
    units = grid()
    units = [unit for unit in units if not (unit.bottom == "vss" and unit.x == -PX and unit.y == 5 * PY)]
    _, _, lonely = placement.evaluate(units, placement.groups(units))
    assert lonely == 1


def test_moved_unit_shifts_its_group_centroid():
    units = grid()
    found = placement.groups(units)
    member = found["p"][3][0]
    other = next(unit for unit in units if unit.bottom == "vss" and unit.y == member.y)
    # swap a group-3 unit with a ring unit in its own row: the group of 8 moves by dx / 8
    # and the centre of the 256 switched units by dx / 256
    dx = other.x - member.x
    member.x, other.x = other.x, member.x
    _, distances, _ = placement.evaluate(units, placement.groups(units))
    assert distances["p", 3] == pytest.approx(abs(dx) / 8 - abs(dx) / 256, rel=1e-6)
    assert distances["n", 3] == pytest.approx(abs(dx) / 256, rel=1e-6)


def test_unit_on_the_wrong_group_fails():
    units = grid()
    victim = next(unit for unit in units if unit.bottom == "btopp5")
    victim.bottom = "btopp6"
    with pytest.raises(PlacementError):
        placement.groups(units)


def test_missing_dummy_fails():
    units = [unit for unit in grid() if unit.bottom != "vdd"]
    with pytest.raises(PlacementError):
        placement.groups(units)


def test_gds_nets_and_sizes(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cdac")
    mim, m5, tm1, label = (layout.layer(*key) for key in ((36, 0), (67, 0), (126, 0), (126, 25)))
    for index, x in enumerate((0, 2560, 5120)):
        cell.shapes(mim).insert(db.Box(x, 0, x + 1150, 1150))
        cell.shapes(m5).insert(db.Box(x - 600, -600, x + 1750, 1750))
    cell.shapes(m5).insert(db.Box(2000, 0, 5200, 500))
    cell.shapes(tm1).insert(db.Box(-100, -245, 6400, 1395))
    cell.shapes(label).insert(db.Text("topp", db.Trans(3000, 500)))
    path = tmp_path / "cdac.gds"
    layout.write(str(path))
    units = placement.read_units(path)
    assert [unit.top for unit in units] == ["topp"] * 3
    assert units[1].bottom == units[2].bottom != units[0].bottom
    assert sorted(round(unit.x, 3) for unit in units) == [0.575, 3.135, 5.695]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PlacementError):
        placement.read_units(tmp_path / "none.gds")
    assert placement.main([str(tmp_path / "none.gds")]) == 1


def netlist_of(units):
    lines = [".subckt cdac vdd vss topp topn"]
    lines += [f"X{index} {unit.top} {unit.bottom} cap_cmim w=1.15u l=1.15u" for index, unit in enumerate(units)]
    return "\n".join(lines + [".ends"]) + "\n"


def test_netlist_that_matches_the_drawing_passes(tmp_path):
    units = grid()
    path = tmp_path / "cells.spice"
    path.write_text(netlist_of(units))
    placement.agree(units, placement.groups(units), placement.netlist_groups(path))


def test_netlist_with_a_unit_on_another_group_fails(tmp_path):
    units = grid()
    found = placement.groups(units)
    listed = [Unit(unit.x, unit.y, unit.top, unit.bottom) for unit in units]
    next(unit for unit in listed if unit.bottom == "btopn2").bottom = "btopn3"
    path = tmp_path / "cells.spice"
    path.write_text(netlist_of(listed))
    with pytest.raises(PlacementError):
        placement.agree(units, found, placement.netlist_groups(path))


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(PlacementError):
        placement.netlist_groups(path)
