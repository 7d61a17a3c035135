"""Centroids and neighbours of the drawn DAC units"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

GROUPS = 7
SIDES = {"topp": "p", "topn": "n"}
PITCH_X = 2.59
PITCH_Y = 3.28
ALIGNED = 0.1

# layers that carry the plates and the bottom-plate lines: (layer, datatype)
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELS = {(8, 25): (8, 0), (126, 25): (126, 0)}
MIM = (36, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)


class PlacementError(RuntimeError):
    """The drawn cell cannot be read as a DAC array."""


@dataclass
class Unit:
    x: float
    y: float
    top: str
    bottom: str


def read_units(path, cell="cdac"):
    """Every MIM of the cell with its centre and the nets of its two plates."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} was not written")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise PlacementError(f"{path} has no cell {cell}")

    # connect the metals and vias, and name nets from the port labels
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {key: extractor.make_layer(layout.layer(*key), f"layer_{key[0]}") for key in METALS}
    for lower, upper in zip(METALS, METALS[1:]):
        extractor.connect(regions[lower])
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions[METALS[-1]])
    for text_key, metal_key in LABELS.items():
        texts = extractor.make_text_layer(layout.layer(*text_key), f"text_{text_key[0]}")
        extractor.connect(regions[metal_key], texts)
    extractor.extract_netlist()

    units = []
    scale = layout.dbu
    for box in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().each():
        middle = box.bbox().center()
        point = db.DPoint(middle.x * scale, middle.y * scale)
        top_net = extractor.probe_net(regions[TOPMETAL1], point)
        bottom_net = extractor.probe_net(regions[METAL5], point)
        if top_net is None or bottom_net is None:
            raise PlacementError(f"the MIM at {point} lacks a plate")
        width = box.bbox().width() * scale
        units.append((width, Unit(point.x, point.y, top_net.expanded_name(), bottom_net.expanded_name())))
    if not units:
        raise PlacementError(f"{path} holds no MIM")
    smallest = min(width for width, _ in units)
    return [unit for width, unit in units if width < smallest + 0.01]


def groups(units):
    """Switched units of each side by group, found from the size of each bottom-plate net."""
    found = {}
    for side in SIDES.values():
        nets = {}
        for unit in units:
            if SIDES.get(unit.top) == side and unit.bottom != "vss":
                nets.setdefault(unit.bottom, []).append(unit)
        dummies = nets.pop("vdd", [])
        by_size = {}
        for members in nets.values():
            group = int(math.log2(len(members)))
            if 2**group != len(members) or group in by_size:
                sizes = sorted(len(members) for members in nets.values())
                raise PlacementError(f"side {side} has bottom-plate nets of {sizes} units, not 64 to 1")
            by_size[group] = members
        if sorted(by_size) != list(range(GROUPS)) or len(dummies) != 1:
            raise PlacementError(f"side {side} has groups {sorted(by_size)} and {len(dummies)} dummy units at vdd")
        found[side] = by_size | {"dummy": dummies}
    return found


def netlist_groups(path, cell="cdac"):
    """Unit count on each (top plate, bottom plate) pair of nets in the simulated netlist."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} was not written")
    counts, inside = {}, False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 3 and words[0].startswith("x") and words[3] == "cap_cmim":
            counts[words[1], words[2]] = counts.get((words[1], words[2]), 0) + 1
    if not counts:
        raise PlacementError(f"{path} has no cap_cmim in subcircuit {cell}")
    return counts


def agree(units, found, counts):
    """Raise unless the netlist holds, for each side, groups of the sizes that the drawn cell holds."""
    for top, side in SIDES.items():
        drawn = sorted(len(members) for members in found[side].values())
        listed = sorted(count for (plate, bottom), count in counts.items() if plate == top and bottom != "vss")
        rim_drawn = sum(1 for unit in units if unit.top == top and unit.bottom == "vss")
        if drawn != listed or counts.get((top, "vss"), 0) < rim_drawn:
            raise PlacementError(f"side {side}: the netlist has groups of {listed} units, the drawn cell {drawn}")


def centroid(members):
    return sum(unit.x for unit in members) / len(members), sum(unit.y for unit in members) / len(members)


def has_neighbour(unit, others, dx, dy):
    for other in others:
        along_x = abs(other.y - unit.y) < ALIGNED and 0 < (other.x - unit.x) * dx <= 1.1 * PITCH_X
        along_y = abs(other.x - unit.x) < ALIGNED and 0 < (other.y - unit.y) * dy <= 1.1 * PITCH_Y
        if (dx and along_x) or (dy and along_y):
            return True
    return False


def evaluate(units, found):
    """Distance of each group's centroid from the array centre, and units short of a full ring."""
    switched = [unit for side in found.values() for members in side.values() for unit in members]
    centre = centroid(switched)
    distances = {}
    for side, by_group in found.items():
        for group, members in by_group.items():
            x, y = centroid(members)
            distances[side, group] = math.hypot(x - centre[0], y - centre[1])
    lonely = sum(
        1 for unit in switched
        if not all(has_neighbour(unit, units, dx, dy) for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))))
    return centre, distances, lonely


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/cdac.gds")
    parser.add_argument("--netlist", help="the simulated netlist, whose groups must agree with the drawn cell")
    arguments = parser.parse_args(argv)
    try:
        units = read_units(arguments.gds)
        found = groups(units)
        if arguments.netlist:
            agree(units, found, netlist_groups(arguments.netlist))
            print(f"the groups of {arguments.netlist} agree with the drawn cell")
    except PlacementError as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1
    print(f"read {len(units)} units from {arguments.gds}")
    centre, distances, lonely = evaluate(units, found)
    print(f"array centre at {centre[0]:.3f}, {centre[1]:.3f} um")
    for side in SIDES.values():
        for group in range(GROUPS - 1, -1, -1):
            print(f"centroid_{side}{group}_um = {distances[side, group]:.3f}")
    print(f"centroid_um = {max(value for (side, group), value in distances.items() if group not in (0, 'dummy')):.3f}")
    print(f"centroid_lsb_um = {max(distances['p', 0], distances['n', 0]):.3f}")
    print(f"units_without_ring = {lonely}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
