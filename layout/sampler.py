# Drawn bootstrapped sampler

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CONT, M1, M2, M3, M4, M5, NWELL, POLY, TM1, Drawing, command_line  # noqa: E402

PSD = (14, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0)}
UPPER = {M1: M2, M2: M3, M3: M4, M4: M5}

# Rows and rails, bottom to top
VSS_RAIL = (0.0, 0.8)
NMOS_TOP = 9.6
PMOS_BOTTOM = 15.2
VDD_RAIL = (22.9, 23.9)
CAP_BOTTOM = 24.8
CAP_SIZE = 10.0
EDGE = 18.5

# Track heights of the three channels: below the NMOS row, between the rows, above the PMOS row
TRACKS = {
    "below": {"topp": 1.4, "inp": 2.0, "n1p": 2.6, "cbotp": 3.2, "nxp": 3.8, "gp": 4.4},
    "between": {"gp": 10.6, "vdd": 11.2, "hold3": 11.8, "hold2": 12.4, "hold1": 13.0, "track2": 13.6, "nxp": 14.2},
    "above": {"gp": 19.9, "nxp": 20.5, "ctopp": 21.1, "topp": 21.7, "inp": 22.3},
}
RAIL = {"vss": sum(VSS_RAIL) / 2, "vdd": sum(VDD_RAIL) / 2}
SHARED = {"hold1", "track2", "hold2", "hold3"}

# P-side devices, left edge, width, then the nets of left diffusion, gate and right diffusion
NMOS = [
    ("M10", -16.6, 4.0, "inp", "gp", "topp"),
    ("M12", -15.2, 1.0, "inp", "gp", "cbotp"),
    ("M15", -13.8, 2.0, "gp", "vdd", "n1p"),
    ("M19", -12.4, 0.5, "nxp", "gp", "cbotp"),
    ("M18", -11.0, 0.5, "nxp", "track2", "cbotp"),
    ("M16", -9.6, 2.0, "n1p", "hold1", "vss"),
    ("M20", -8.2, 2.0, "cbotp", "hold3", "vss"),
    ("M21", -6.8, 2.0, "cbotp", "hold2", "vss"),
]
PMOS = [
    ("M13", -13.1, 1.0, "vdd", "gp", "ctopp"),
    ("M14", -11.7, 1.0, "ctopp", "nxp", "gp"),
    ("M17", -7.5, 0.5, "vdd", "track2", "nxp"),
    ("M11", -6.1, 4.0, "inp", "hold1", "topp"),
]
WELL_TAP = -14.6

# Vertical Metal3 links between channels
JUMPERS = {"inp": -18.0, "topp": -17.4, "vdd": -13.395, "gp": -12.3, "nxp": -9.9, "cbotp": -8.8}
CTOP_STACK = -11.0

# Phase chain on the axis: NMOS width, PMOS width, length, output
CHAIN = [(0.5, 1.0, 0.13, "track1"), (2.0, 4.0, 0.13, "hold1"), (0.5, 1.0, 0.13, "track2"),
         (0.5, 1.0, 0.13, "hold2"), (0.25, 0.5, 0.25, "track3"), (0.5, 1.0, 0.25, "hold3")]
CHAIN_START = -4.54
CHAIN_PITCH = 1.7
CHAIN_GATE_Y = 10.9


class Side:
    """Draws in P-side coordinates; the N side is the mirror image about x = 0."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign
        self.pads = []

    def name(self, net):
        if self.sign > 0 or not net.endswith("p"):
            return net
        return net[:-1] + "n"

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, self.sign * x1, y1, self.sign * x2, y2)

    def place(self, cell, params, x, y):
        if self.sign > 0:
            self.drawing.place(cell, params, x, y)
        else:
            self.drawing.place(cell, params, -x, y, mirror=True)

    def label(self, layer, net, x, y):
        self.drawing.label(layer, self.name(net), self.sign * x, y)

    def via(self, lower, x, y, size=0.29):
        half = size / 2
        self.box(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - half, y - half, x + half, y + half)
        self.box(UPPER[lower], x - half, y - half, x + half, y + half)


def mos(side, kind, x, width, length):
    """Place one device; return the x of its left stripe, gate and right stripe, then its bottom and top."""
    bottom = NMOS_TOP - width if kind == "nmos" else PMOS_BOTTOM
    side.place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, bottom)
    gate = x + 0.34 + length / 2
    right = x + 0.34 + length + 0.11 + 0.08
    return x + 0.15, gate, right, bottom, bottom + width


def gate_contact(side, gate, edge, direction):
    # contact on a poly pad past the end cap, clear of the diffusion
    y = edge + direction * 0.32
    side.box(POLY, gate - 0.15, edge + direction * 0.15, gate + 0.15, y + direction * 0.15)
    side.box(CONT, gate - 0.08, y - 0.08, gate + 0.08, y + 0.08)
    return y - direction * 0.13


def stub(side, net, channel, x, y_from):
    """Metal1 from a device edge to its net's track, or onto a rail."""
    if net in RAIL:
        y = RAIL[net]
        side.box(M1, x - 0.08, y_from, x + 0.08, y)
        return
    y = TRACKS[channel][net]
    side.box(M1, x - 0.08, y_from, x + 0.08, y)
    side.via(M1, x, y)
    side.pads.append((net, channel, x))


def draw_side(drawing, sign):
    side = Side(drawing, sign)

    # NMOS row, gates up, diffusions down
    for name, x, width, left, gate_net, right in NMOS:
        x_left, gate, x_right, bottom, top = mos(side, "nmos", x, width, 0.13)
        stub(side, left, "below", x_left, bottom)
        stub(side, right, "below", x_right, bottom)
        stub(side, gate_net, "between", gate, gate_contact(side, gate, top, 1))

    # PMOS row, gates down, diffusions up
    for name, x, width, left, gate_net, right in PMOS:
        x_left, gate, x_right, bottom, top = mos(side, "pmos", x, width, 0.13)
        stub(side, left, "above", x_left, top)
        stub(side, right, "above", x_right, top)
        stub(side, gate_net, "between", gate, gate_contact(side, gate, bottom, -1))

    # boosted well on ctop, with its own tap
    side.place("ntap1", {"w": "1.0u", "l": "1.0u"}, WELL_TAP, PMOS_BOTTOM)
    stub(side, "ctopp", "above", WELL_TAP + 0.5, PMOS_BOTTOM + 0.9)
    side.box(NWELL, WELL_TAP - 0.31, PMOS_BOTTOM - 0.31, PMOS[1][1] + 0.81 + 0.31, PMOS_BOTTOM + 1.31)
    side.box(PSD, PMOS[0][1] - 0.18, PMOS_BOTTOM - 0.3, PMOS[1][1] + 0.99, PMOS_BOTTOM + 1.3)

    # bootstrap capacitor above the rows, clear of the switch
    cap_left = -16.5
    side.place("cmim", {"w": f"{CAP_SIZE}u", "l": f"{CAP_SIZE}u"}, cap_left, CAP_BOTTOM)

    # ctop from the top plate down to its track
    y = TRACKS["above"]["ctopp"]
    side.box(TM1, CTOP_STACK - 0.82, y - 0.82, CTOP_STACK + 0.82, CAP_BOTTOM + 0.5)
    side.box((125, 0), CTOP_STACK - 0.21, y - 0.21, CTOP_STACK + 0.21, y + 0.21)
    side.box(M5, CTOP_STACK - 0.31, y - 0.31, CTOP_STACK + 0.31, y + 0.31)
    for lower in (M4, M3, M2):
        side.via(lower, CTOP_STACK, y, 0.44 if lower != M2 else 0.29)
    side.pads.append(("ctopp", "above", CTOP_STACK))

    # links between the channels
    for net, x in JUMPERS.items():
        heights = [TRACKS[channel][net] for channel in TRACKS if net in TRACKS[channel]]
        if net == "vdd":
            heights.append(RAIL["vdd"])
            side.via(M1, x, RAIL["vdd"], 0.44)
            side.via(M2, x, RAIL["vdd"], 0.44)
        if net == "cbotp":
            heights.append(CAP_BOTTOM - 0.3)
            side.via(M3, x, CAP_BOTTOM - 0.3, 0.44)
            side.box(VIA[M4], x - 0.095, CAP_BOTTOM - 0.395, x + 0.095, CAP_BOTTOM - 0.205)
        side.box(M3, x - 0.1, min(heights), x + 0.1, max(heights))
        for channel in TRACKS:
            if net in TRACKS[channel]:
                side.via(M2, x, TRACKS[channel][net])
                side.pads.append((net, channel, x))

    # ports leave at the outer edge
    for net in ("inp", "topp"):
        side.pads.append((net, "below", -EDGE + 0.2))
        side.label(M2, net, -EDGE + 0.3, TRACKS["below"][net])

    # side-local tracks; the shared ones are drawn across the axis
    spans = {}
    for net, channel, x in side.pads:
        low, high = spans.get((net, channel), (x, x))
        spans[net, channel] = (min(low, x), max(high, x))
    for (net, channel), (low, high) in spans.items():
        if net in SHARED:
            continue
        y = TRACKS[channel][net]
        middle = (low + high) / 2
        low, high = min(low, middle - 0.4), max(high, middle + 0.4)
        side.box(M2, low - 0.145, y - 0.145, high + 0.145, y + 0.145)

    # probed inner nets
    for net, channel in (("gp", "between"), ("ctopp", "above"), ("cbotp", "below"), ("nxp", "below"), ("n1p", "below")):
        low, high = spans[net, channel]
        side.label(M2, net, (low + high) / 2, TRACKS[channel][net])
    return spans


def narrow_nmos(drawing, x, width, length):
    """An NMOS narrower than a contact, with its contacts moved out so that the diffusion widens clear of the gate."""
    gate = (x + 0.34, x + 0.34 + length)
    bottom = NMOS_TOP - width
    middle = NMOS_TOP - width / 2
    contacts = (gate[0] - 0.30, gate[1] + 0.30)
    drawing.box((1, 0), contacts[0] - 0.15, bottom, contacts[1] + 0.15, NMOS_TOP)
    drawing.box(POLY, gate[0], bottom - 0.18, gate[1], NMOS_TOP + 0.18)
    for centre in contacts:
        drawing.box((1, 0), centre - 0.15, middle - 0.15, centre + 0.15, middle + 0.15)
        drawing.box(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        drawing.box(M1, centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
    return contacts


def draw_chain(drawing):
    previous = None
    outputs = {}
    for index, (wn, wp, length, net) in enumerate(CHAIN):
        x = CHAIN_START + index * CHAIN_PITCH
        drawing.place("pmos", {"w": f"{wp}u", "l": f"{length}u", "ng": 1}, x, PMOS_BOTTOM)
        drain = x + 0.34 + length + 0.19
        source = x + 0.15
        if wn < 0.3:
            source, far = narrow_nmos(drawing, x, wn, length)
            drawing.box(M1, drain - 0.08, NMOS_TOP - wn / 2 - 0.13, far + 0.08, PMOS_BOTTOM)
        else:
            drawing.place("nmos", {"w": f"{wn}u", "l": f"{length}u", "ng": 1}, x, NMOS_TOP - wn)

        # one gate through the middle channel, contact on the left
        drawing.box(POLY, x + 0.34, NMOS_TOP, x + 0.34 + length, PMOS_BOTTOM)
        drawing.box(POLY, x - 0.35, CHAIN_GATE_Y - 0.15, x + 0.34 + length, CHAIN_GATE_Y + 0.15)
        drawing.box(CONT, x - 0.28, CHAIN_GATE_Y - 0.08, x - 0.12, CHAIN_GATE_Y + 0.08)
        drawing.box(M1, x - 0.35, CHAIN_GATE_Y - 0.15, x - 0.05, CHAIN_GATE_Y + 0.15)

        # sources to the rails, drains joined
        drawing.box(M1, source - 0.08, RAIL["vss"], source + 0.08, NMOS_TOP - wn + 0.1)
        drawing.box(M1, x + 0.07, PMOS_BOTTOM + wp - 0.1, x + 0.23, RAIL["vdd"])
        drawing.box(M1, drain - 0.08, NMOS_TOP - wn, drain + 0.08, PMOS_BOTTOM + wp)
        drawing.label(M1, net, drain, (NMOS_TOP + PMOS_BOTTOM) / 2)
        if previous is None:
            # hold comes in on Metal3 from the bottom edge
            for lower in (M1, M2):
                Side(drawing, 1).via(lower, x - 0.2, CHAIN_GATE_Y, 0.44)
            drawing.box(M3, x - 0.3, VSS_RAIL[0], x - 0.1, CHAIN_GATE_Y)
            drawing.label(M3, "hold", x - 0.2, VSS_RAIL[0] + 0.3)
        else:
            drawing.box(M1, previous, CHAIN_GATE_Y - 0.15, x - 0.2, CHAIN_GATE_Y + 0.15)
        if net in TRACKS["between"]:
            Side(drawing, 1).via(M1, drain, TRACKS["between"][net])
            outputs[net] = drain
        previous = drain - 0.08
    return outputs


def draw_wells_and_rails(drawing):
    # one vdd well for the chain and the PMOS next to it, tapped under the vdd rail
    inner = PMOS[2][1] - 0.31
    drawing.box(NWELL, inner, PMOS_BOTTOM - 0.31, -inner, VDD_RAIL[1] + 0.24)
    top = max(PMOS_BOTTOM + width for _, _, width, *_ in PMOS) + 0.3
    drawing.box(PSD, PMOS[2][1] - 0.18, PMOS_BOTTOM - 0.3, -PMOS[2][1] + 0.18, top)
    for x in (-6.6, -3.0, 2.0, 5.6):
        drawing.place("ntap1", {"w": "1.0u", "l": "1.0u"}, x, VDD_RAIL[0])

    # substrate ties under the vss rail
    x = -EDGE + 0.5
    while x < EDGE - 1.2:
        drawing.place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, VSS_RAIL[0] + 0.01)
        x += 3.0
    drawing.box(M1, -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    drawing.box(M1, -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    drawing.label(M1, "vss", -EDGE + 0.4, RAIL["vss"])
    drawing.label(M1, "vdd", -EDGE + 0.4, RAIL["vdd"])


def main():
    output = command_line("sampler")
    if output is None:
        return
    drawing = Drawing("sampler")
    spans = {sign: draw_side(drawing, sign) for sign in (1, -1)}
    outputs = draw_chain(drawing)
    draw_wells_and_rails(drawing)

    # phase lines shared by both sides and the chain
    for net, drain in outputs.items():
        y = TRACKS["between"][net]
        reach = -spans[1][net, "between"][0]
        drawing.box(M2, -reach - 0.145, y - 0.145, reach + 0.145, y + 0.145)
    print(f"drew {2 * (len(NMOS) + len(PMOS)) + 2 * len(CHAIN)} transistors and 2 capacitors")
    drawing.write(output)


if __name__ == "__main__":
    main()
