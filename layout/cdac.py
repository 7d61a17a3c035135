# Drawn capacitor DAC

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CONT, M1, M2, M3, M4, M5, NWELL, POLY, TM1, Drawing, command_line  # noqa: E402

UNIT = 1.15
# a unit's Metal5 bottom plate is 2.35 um wide (0.6 um around the MIM), and the kit's
# M5.e asks 0.24 um beside a line wider than 0.39 um: 2.35 + 0.24 = 2.59
PITCH_X = 2.59
PITCH_Y = 3.28
COLUMNS = 16
ROWS = 16
ATTENUATION = 10.45

# P and N rows in pairs, so that both sets are symmetric about the centre
def side_of_row(row):
    if row in (-1, ROWS):
        return "p" if row < 0 else "n"
    return "p" if row % 4 in (0, 3) else "n"


WIDE_ROWS = {"p": {6: (0, 4, 11, 15), 5: (3, 12)}, "n": {6: (1, 5, 10, 14), 5: (2, 13)}}
SMALL_ROWS = {"p": (7, 8), "n": (6, 9)}

# Small groups share the two central rows of a side, mirrored through the centre
SMALL_LOWER = {4: (0, 1, 2, 3, 12, 13, 14, 15), 3: (4, 5, 10, 11), 2: (6, 9), 1: (7,), 0: (8,)}
SMALL_UPPER = {4: (0, 1, 2, 3, 12, 13, 14, 15), 3: (4, 5, 10, 11), 2: (6, 9), 1: (8,), "dummy": (7,)}

# Bottom-plate tracks in Metal4 below each row: offset from the row centre, and
# where its Via4 sits: at the unit's centre, or in its left margin so that no via is under the MIM
TRACKS = {4: (-0.88, 0.0), 3: (0.88, 0.0), 2: (-0.42, -0.88), 1: (0.0, -0.88), 0: (0.42, -0.88), "dummy": (0.42, -0.88)}
WIDE_TRACK = (-0.88, 0.0)

# Bottom-plate drivers: (NMOS, PMOS) widths of the three stages
CHAINS = {6: ((0.3, 0.6), (1.0, 2.0), (3.0, 6.0)), 5: ((0.3, 0.6), (0.5, 1.0), (1.0, 2.0)),
          4: ((0.3, 0.6), (0.3, 0.6), (0.5, 1.0))}
MINIMUM_CHAIN = ((0.3, 0.6), (0.3, 0.6), (0.3, 0.6))

TM1_WIDTH = 1.64
M4_WIDTH = 0.2
M3_WIDTH = 0.2
M2_WIDTH = 0.2


def centre(column, row):
    return column * PITCH_X, row * PITCH_Y


def assign_units():
    """Return {(column, row): (side, group)} for the switched units and the dummies at vdd."""
    units = {}
    for side in "pn":
        for group, rows in WIDE_ROWS[side].items():
            for row in rows:
                for column in range(COLUMNS):
                    units[column, row] = (side, group)
        lower, upper = SMALL_ROWS[side]
        for group, columns in SMALL_LOWER.items():
            for column in columns:
                units[column, lower] = (side, group)
        for group, columns in SMALL_UPPER.items():
            for column in columns:
                units[column, upper] = (side, group)
    return units


def draw_array(drawing, units):
    unit = {"w": f"{UNIT}u", "l": f"{UNIT}u"}
    half = UNIT / 2
    plate = UNIT / 2 + 0.6
    strap = TM1_WIDTH / 2
    left_end = -PITCH_X - strap
    right_end = COLUMNS * PITCH_X + strap
    spine_p = (left_end - TM1_WIDTH - TM1_WIDTH, left_end - TM1_WIDTH)
    spine_n = (right_end + TM1_WIDTH, right_end + TM1_WIDTH + TM1_WIDTH)

    # place every unit, edge units and ring included
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = centre(column, row)
            drawing.place("cmim", unit, x - half, y - half)

    # join the top plates of each row; the ring rows are attenuation units, one row a side
    for row in range(-1, ROWS + 1):
        y = row * PITCH_Y
        if side_of_row(row) == "p":
            drawing.box(TM1, spine_p[0], y - strap, right_end, y + strap)
        else:
            drawing.box(TM1, left_end, y - strap, spine_n[1], y + strap)

    # tie the bottom plates of the ring and edge units to vss
    for row in (-1, ROWS):
        y = row * PITCH_Y
        drawing.box(M5, -PITCH_X - plate, y - plate, COLUMNS * PITCH_X + plate, y + plate)
    for column in (-1, COLUMNS):
        x = column * PITCH_X
        drawing.box(M5, x - plate, -PITCH_Y - plate, x + plate, ROWS * PITCH_Y + plate)

    # shield the straps on their way to the spines, alike on both sides
    drawing.box(M5, spine_p[0] - 0.44, -PITCH_Y - plate, -PITCH_X, ROWS * PITCH_Y + plate)
    drawing.box(M5, COLUMNS * PITCH_X, -PITCH_Y - plate, spine_n[1] + 0.44, ROWS * PITCH_Y + plate)

    # strap every switched unit to its group's track
    tracks = {}
    for (column, row), (side, group) in units.items():
        x, y = centre(column, row)
        offset, margin = WIDE_TRACK if group in (6, 5) else TRACKS[group]
        drawing.via("Metal4", "Metal5", x + margin, y + offset)
        key = (side, group, row, offset)
        tracks[key] = max(tracks.get(key, x + margin), x + margin)

    # attenuation capacitors above the array, joined to the spines
    top = ROWS * PITCH_Y + 3.5
    attenuation = {"w": f"{ATTENUATION}u", "l": f"{ATTENUATION}u"}
    origin_p = spine_p[0] + 0.56
    origin_n = spine_n[1] - 0.56 - ATTENUATION
    drawing.place("cmim", attenuation, origin_p, top)
    drawing.place("cmim", attenuation, origin_n, top)
    ring_top = ROWS * PITCH_Y + plate
    for origin in (origin_p, origin_n):
        drawing.box(M5, origin + 4, ring_top - 0.2, origin + 8, top - 0.4)
    drawing.box(TM1, spine_p[0], -PITCH_Y - strap, spine_p[1], top + 2)
    drawing.box(TM1, spine_n[0], -PITCH_Y - strap, spine_n[1], top + 2)
    drawing.label(TM1, "topp", sum(spine_p) / 2, ROWS * PITCH_Y / 2)
    drawing.label(TM1, "topn", sum(spine_n) / 2, ROWS * PITCH_Y / 2)
    return tracks, spine_p


def draw_inverter(drawing, x, y_nmos_top, wn, wp, y_vss, y_vdd):
    gap = 1.0
    y_pmos = y_nmos_top + gap
    y_mid = y_nmos_top + gap / 2
    drawing.place("nmos", {"w": f"{wn}u", "l": "0.13u", "ng": 1}, x, y_nmos_top - wn)
    drawing.place("pmos", {"w": f"{wp}u", "l": "0.13u", "ng": 1}, x, y_pmos)

    # gate and its contact on the left
    drawing.box(POLY, x + 0.34, y_nmos_top, x + 0.47, y_pmos)
    drawing.box(POLY, x - 0.35, y_mid - 0.15, x + 0.47, y_mid + 0.15)
    drawing.box(CONT, x - 0.28, y_mid - 0.08, x - 0.12, y_mid + 0.08)
    drawing.box(M1, x - 0.35, y_mid - 0.15, x - 0.05, y_mid + 0.15)

    # sources to the rails, drains joined
    drawing.box(M1, x + 0.07, y_vss, x + 0.23, y_nmos_top - wn + 0.1)
    drawing.box(M1, x + 0.07, y_pmos + wp - 0.1, x + 0.23, y_vdd)
    drawing.box(M1, x + 0.58, y_nmos_top - wn, x + 0.74, y_pmos + wp)
    return (x - 0.2, y_mid), (x + 0.66, y_mid)


def draw_drivers(drawing, spine_p):
    stage_pitch = 1.6
    chain_pitch = 6.0
    y_vss = -48.0
    y_nmos_top = y_vss + 0.5 + 0.4 + 3.0
    y_vdd = y_nmos_top + 1.0 + 6.0 + 0.6
    x_start = spine_p[0] + 1.0

    nets = [(side, group) for side in "pn" for group in range(6, -1, -1)]
    outputs = {}
    for index, (side, group) in enumerate(nets):
        x_chain = x_start + index * chain_pitch
        stages = CHAINS.get(group, MINIMUM_CHAIN)
        previous = None
        for stage, (wn, wp) in enumerate(stages):
            x = x_chain + stage * stage_pitch
            gate, drain = draw_inverter(drawing, x, y_nmos_top, wn, wp, y_vss, y_vdd)
            if previous is None:
                drawing.label(M1, f"d{side}{group}", *gate)
            else:
                drawing.box(M1, previous[0] - 0.08, gate[1] - 0.15, gate[0], gate[1] + 0.15)
            previous = drain
        outputs[side, group] = previous

        # taps for every chain
        drawing.place("ptap1", {"w": "0.78u", "l": "0.78u"}, x_chain, y_vss - 0.9)
        drawing.place("ntap1", {"w": "1.0u", "l": "1.0u"}, x_chain, y_vdd + 0.6)

    x_end = x_start + 14 * chain_pitch
    x_rail = x_end + 2.0
    drawing.box(M1, x_start - 1.0, y_vss - 0.25, x_rail, y_vss + 0.25)
    drawing.box(M1, x_start - 1.0, y_vdd - 0.25, x_rail, y_vdd + 0.25)
    drawing.box(M1, x_start - 1.0, y_vss - 0.9 + 0.09, x_rail, y_vss)
    drawing.box(M1, x_start - 1.0, y_vdd, x_rail, y_vdd + 0.6 + 0.2 + 0.6)
    drawing.box(NWELL, x_start - 1.0, y_nmos_top + 1.0 - 0.31, x_rail, y_vdd + 0.6 + 1.0 + 0.5)
    drawing.label(M1, "vss", x_start - 0.5, y_vss)
    drawing.label(M1, "vdd", x_start - 0.5, y_vdd)
    outputs["p", "dummy"] = outputs["n", "dummy"] = (x_end + 1.0, y_vdd)
    outputs["vss"] = (7.5 * PITCH_X, y_vss)
    return outputs


def draw_bottom_plates(drawing, tracks, outputs, spine_p):
    # one vertical Metal3 bus a net, left of the top-plate spine
    nets = sorted({(side, group) for side, group, _, _ in tracks}, key=str)
    bus_x = {net: spine_p[0] - 1.0 - 1.2 * index for index, net in enumerate(nets)}
    bus_top = {}
    for (side, group, row, offset), x_right in tracks.items():
        y = row * PITCH_Y + offset
        x_bus = bus_x[side, group]
        drawing.box(M4, x_bus - 0.145, y - M4_WIDTH / 2, x_right + 0.145, y + M4_WIDTH / 2)
        drawing.via("Metal3", "Metal4", x_bus, y)
        bus_top[side, group] = max(bus_top.get((side, group), y), y)

    # jog each bus over to its driver in Metal2, then drop in Metal3
    dummies_joined = False
    for index, net in enumerate(nets):
        x_bus = bus_x[net]
        y_jog = -6.0 - 1.2 * index
        x_out, y_out = outputs[net]
        drawing.box(M3, x_bus - M3_WIDTH / 2, y_jog, x_bus + M3_WIDTH / 2, bus_top[net])
        drawing.via("Metal2", "Metal3", x_bus, y_jog)
        drawing.box(M2, x_bus, y_jog - M2_WIDTH / 2, x_out, y_jog + M2_WIDTH / 2)
        drawing.via("Metal2", "Metal3", x_out, y_jog)
        drawing.box(M3, x_out - M3_WIDTH / 2, y_out, x_out + M3_WIDTH / 2, y_jog)
        if net[1] == "dummy":
            if dummies_joined:
                continue
            dummies_joined = True
        drawing.via("Metal1", "Metal3", x_out, y_out)

    # ring and edge units to the vss rail
    x_vss, y_vss = outputs["vss"]
    y_ring = -PITCH_Y
    drawing.via("Metal3", "Metal5", x_vss, y_ring - 0.8)
    drawing.box(M3, x_vss - M3_WIDTH / 2, y_vss, x_vss + M3_WIDTH / 2, y_ring - 0.8)
    drawing.via("Metal1", "Metal3", x_vss, y_vss)


def main():
    output = command_line("cdac", 900)
    if output is None:
        return
    drawing = Drawing("cdac")
    units = assign_units()
    print(f"placing {len(units)} switched units and {(ROWS + 2) * (COLUMNS + 2) - len(units)} rim units")
    tracks, spine_p = draw_array(drawing, units)
    outputs = draw_drivers(drawing, spine_p)
    draw_bottom_plates(drawing, tracks, outputs, spine_p)
    drawing.write(output)


if __name__ == "__main__":
    main()
