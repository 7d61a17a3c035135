# Drawn clock generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CONT, M1, M2, NWELL, POLY, Drawing, command_line  # noqa: E402

PITCH = 1.6
GAP = 2.0
CLKB_TRACK = 0.55
GATED_TRACK = 1.15
STRIP = 0.16

# Columns from left to right: gate net, NMOS (width, left, right) and PMOS (width, left, right).
# The NAND's two columns share the gated drain, and MGC's source meets MGD's drain below the row.
COLUMNS = [
    ("clkb", (0.5, "vss", "clk_logic"), (1.0, "vdd", "clk_logic")),
    ("clk", (1.5, "vss", "clkb"), (3.0, "vdd", "clkb")),
    ("clkb", (3.0, "stack", "gated"), (3.0, "vdd", "gated")),
    ("cmp_en", (3.0, "stack", "vss"), (3.0, "vdd", "gated")),
    ("gated", (4.0, "vss", "clk_cmp"), (8.0, "vdd", "clk_cmp")),
]
TRACKS = {"clkb": CLKB_TRACK, "gated": GATED_TRACK}

# clk and cmp_en are contacted where no Metal2 track passes overhead, so that the channel can reach them in Metal2
CONTACT_HEIGHT = {**TRACKS, "clk": GATED_TRACK, "cmp_en": CLKB_TRACK}


def gate_contact(drawing, x, y, gate_x):
    drawing.box(POLY, x - 0.15, y - 0.15, gate_x, y + 0.15)
    drawing.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def draw_row(drawing):
    nmos_bottom = -max(nmos[0] for _, nmos, _ in COLUMNS)
    pmos_top = GAP + max(pmos[0] for _, _, pmos in COLUMNS)
    vss_top = nmos_bottom - 0.6
    vdd_bottom = pmos_top + 0.6
    left = -0.8
    right = (len(COLUMNS) - 1) * PITCH + 1.2
    pins = {}
    spans = {}

    for index, (gate, nmos, pmos) in enumerate(COLUMNS):
        x = index * PITCH
        width_n, left_n, right_n = nmos
        width_p, left_p, right_p = pmos
        drawing.place("nmos", {"w": f"{width_n}u", "l": "0.13u", "ng": 1}, x, -width_n)
        drawing.place("pmos", {"w": f"{width_p}u", "l": "0.13u", "ng": 1}, x, GAP)

        # run the gate across the gap and contact it on the left
        drawing.box(POLY, x + 0.34, 0, x + 0.47, GAP)
        gate_y = CONTACT_HEIGHT[gate]
        gate_contact(drawing, x - 0.2, gate_y, x + 0.47)
        pins.setdefault(gate, (x - 0.2, gate_y))
        if gate in TRACKS:
            drawing.via("Metal1", "Metal2", x - 0.2, gate_y)
            spans.setdefault(gate, []).append(x - 0.2)

        # take source and drain strips to the rails or into the gap
        for strip_x, net, bottom, top in [(x + 0.07, left_n, -width_n, 0), (x + 0.58, right_n, -width_n, 0),
                                          (x + 0.07, left_p, GAP, GAP + width_p), (x + 0.58, right_p, GAP, GAP + width_p)]:
            centre = strip_x + STRIP / 2
            if net == "vss":
                drawing.box(M1, strip_x, vss_top, strip_x + STRIP, bottom)
            elif net == "vdd":
                drawing.box(M1, strip_x, top, strip_x + STRIP, vdd_bottom)
            elif net in TRACKS:
                track = TRACKS[net]
                if top <= 0:
                    drawing.box(M1, strip_x, bottom, strip_x + STRIP, track + 0.1)
                else:
                    drawing.box(M1, strip_x, track - 0.1, strip_x + STRIP, top)
                drawing.via("Metal1", "Metal2", centre, track)
                spans.setdefault(net, []).append(centre)
                pins.setdefault(net, (centre, track))
            elif net in ("clk_logic", "clk_cmp"):
                drawing.box(M1, strip_x, 0, strip_x + STRIP, GAP)
                pins[net] = (centre, GAP / 2)

    # join the stack node under the NAND's NMOS pair
    stack_left = 2 * PITCH + 0.07
    stack_right = 3 * PITCH + 0.07 + STRIP
    nand_bottom = -COLUMNS[2][1][0]
    stack_bottom = nand_bottom - 0.55
    drawing.box(M1, stack_left, stack_bottom, stack_left + STRIP, nand_bottom)
    drawing.box(M1, stack_right - STRIP, stack_bottom, stack_right, nand_bottom)
    drawing.box(M1, stack_left, stack_bottom, stack_right, stack_bottom + 0.2)
    pins["stack"] = ((stack_left + stack_right) / 2, stack_bottom + 0.1)

    # run clkb and gated in Metal2 across the gap
    for net, positions in spans.items():
        track = TRACKS[net]
        drawing.box(M2, min(positions) - 0.145, track - 0.1, max(positions) + 0.145, track + 0.1)

    # lay each rail on one long tap
    # A single ntap1 keeps its buried-layer shape in one piece, because taps side by side break NBL.b.
    tap = f"{right - left - 0.8:.2f}u"
    drawing.box(M1, left, vss_top - 0.9, right, vss_top)
    drawing.box(M1, left, vdd_bottom, right, vdd_bottom + 1.3)
    drawing.box(NWELL, left, GAP - 0.31, right, vdd_bottom + 1.55)
    drawing.place("ptap1", {"w": tap, "l": "0.78u"}, left + 0.4, vss_top - 0.84)
    drawing.place("ntap1", {"w": tap, "l": "1.0u"}, left + 0.4, vdd_bottom + 0.15)
    pins["vss"] = (left + 0.3, vss_top - 0.45)
    pins["vdd"] = (left + 0.3, vdd_bottom + 0.65)
    return pins


def main():
    output = command_line("clkgen")
    if output is None:
        return
    drawing = Drawing("clkgen")
    pins = draw_row(drawing)

    # label ports and probed inner nets
    for net in ["vdd", "vss", "clk", "cmp_en", "clk_logic", "clk_cmp", "clkb", "gated", "stack"]:
        drawing.label(M1, net, *pins[net])
    drawing.write(output)


if __name__ == "__main__":
    main()
