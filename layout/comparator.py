# Drawn double-tail comparator

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CONT, M1, M2, M3, M4, NWELL, POLY, Drawing, command_line, um  # noqa: E402

VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)

# Every row lies on the x axis, the P side above it and the N side below. The lower
# half is the upper one mirrored, with every sided net exchanged for its twin.
TWIN = {"drainp": "drainn", "latchp": "latchn", "inp": "inn", "outp": "outn"}
TWIN.update({value: key for key, value in TWIN.items()})

WIRE = 0.26
DRAIN_TRACKS = (0.6, 1.6)
GATE_PITCH = 1.0
COLUMN_PITCH = 0.6
DEVICE_GAP = 0.7
GROUP_GAP = 1.6
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 1.2

# Trunks above the rail, from the rows outward; vdd and vss share a height and part
# the drain trunk from the output trunk
TRUNKS = {"drainp": 0, "vdd": 1, "vss": 1, "outp": 2}

# Run the latch trunk over the rows instead of above the rail. Its columns up past the
# rails and its run beside the supply trunks added 7.5 fF to each latch node, and the
# latch node's capacitance raises the offset.
LATCH_TRUNK = 3.3
LATCH_TRUNK_WIDTH = 0.2


def twin(net):
    return TWIN.get(net, net)


class Device:
    def __init__(self, kind, width, length, fingers=1):
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}
        self.pitch = length + 0.38
        self.active = fingers * self.pitch + 0.3

    def strips(self, x):
        return [x + 0.15 + index * self.pitch for index in range(self.fingers + 1)]

    def gates(self, x):
        return [x + 0.34 + index * self.pitch for index in range(self.fingers)]


class Comparator:
    def __init__(self):
        self.drawing = Drawing("comparator")
        self.lines = []
        self.columns = []
        self.rows = []
        self.axis = []
        self.cursor = 0.0
        self.rail = 0.0

    # shapes in one half: sign +1 above the axis, -1 below it
    def box(self, layer, x1, y1, x2, y2, sign=1):
        self.drawing.box(layer, x1, sign * y1, x2, sign * y2)

    def cut(self, layer, x, y):
        self.drawing.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def line(self, layer, net, x1, x2, y, width=WIRE):
        self.drawing.box(layer, x1, y - width / 2, x2, y + width / 2)
        self.lines.append((layer, net, min(x1, x2), max(x1, x2), y))

    def place(self, device, x, y, sign):
        cell = self.drawing.variant(device.kind, device.params)
        mirror = db.Trans.M0 if sign < 0 else db.Trans.R0
        self.drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(mirror, um(x), um(sign * y))))

    # one contact head on a gate or a bar of gates, its M1 centred at y_head
    def gate_head(self, device, x, y_edge, sign):
        gates = device.gates(x)
        left, right = gates[0], gates[-1] + device.length
        middle = (left + right) / 2
        y_head = y_edge + 0.33
        for gate in gates:
            self.box(POLY, gate, y_edge, gate + device.length, y_edge + 0.48, sign)
        self.box(POLY, min(left, middle - 0.15), y_edge + 0.18, max(right, middle + 0.15), y_edge + 0.48, sign)
        contacts = [gate + device.length / 2 for gate in gates] if device.fingers > 1 else [middle]
        for contact in contacts:
            self.box(CONT, contact - 0.08, y_edge + 0.25, contact + 0.08, y_edge + 0.41, sign)
        self.box(M1, min(left, middle - 0.25), y_edge + 0.2, max(right, middle + 0.25), y_edge + 0.46, sign)
        return middle, y_head

    # track heights of a group's upper row: drains on the axis side, source over the fingers
    def row_tracks(self, group):
        device = group["device"]
        tracks = {net: DRAIN_TRACKS[index] for index, net in enumerate(group["drains"])}
        y0 = DRAIN_TRACKS[len(group["drains"]) - 1] + 0.8
        tracks[group["source"]] = y0 + device.width / 2
        top = y0 + device.width
        gates = {net: top + 0.33 + GATE_PITCH * index for index, net in enumerate(group["gates"])}
        return y0, top, tracks, gates

    # a row of devices in the upper half; the lower half draws it again as its twin
    def draw_row(self, group, sign):
        name = (lambda net: net) if sign > 0 else twin
        device = group["device"]
        y0, top, tracks, gates = self.row_tracks(group)
        first_gate = min(gates.values())
        for index, role in enumerate(group["pattern"]):
            x = group["x"][index]
            self.place(device, x, y0, sign)
            middle, _ = self.gate_head(device, x, top, sign)

            # tie a dummy's every terminal to the rail
            if role == "d":
                self.box(M1, x + 0.07, y0, x + device.active - 0.07, self.rail + 0.5, sign)
                continue

            # take sources and drains down to their tracks, the gate up to its own
            gate, drain = group["roles"][role]
            for number, strip in enumerate(device.strips(x)):
                y = tracks[group["source"] if number % 2 == 0 else drain]
                self.box(M1, strip - 0.08, min(y, y0), strip + 0.08, y0, sign)
                self.box(M1, strip - 0.105, y - 0.145, strip + 0.105, y + 0.145, sign)
                self.cut(VIA1, strip, sign * y)
            if gates[gate] > first_gate:
                self.box(M1, middle - 0.105, first_gate, middle + 0.105, gates[gate] + 0.145, sign)
            self.cut(VIA1, middle, sign * gates[gate])

        # run the tracks across the group and its columns
        x1, x2 = group["span"]
        for net, y in list(tracks.items()) + list(gates.items()):
            self.line(M2, name(net), x1, x2, sign * y, WIRE if net == group["source"] else 0.2)

    def columns_at(self, entries):
        for entry in entries:
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.columns.append((self.cursor, net))
            self.cursor += COLUMN_PITCH

    # a group of rows with its columns: crossings at both ends, each end the other's rotation
    def group(self, device, pattern, roles, source, drains, gates, left, right):
        start = self.cursor
        self.columns_at(left)
        self.cursor += 1.0 - COLUMN_PITCH
        positions = []
        for role in pattern:
            positions.append(self.cursor)
            self.cursor += device.active + DEVICE_GAP
        self.cursor += 1.0 - DEVICE_GAP
        self.columns_at(right)
        end = self.cursor - COLUMN_PITCH
        self.cursor += GROUP_GAP
        self.rows.append({"device": device, "pattern": pattern, "roles": roles, "source": source, "drains": drains,
                          "gates": gates, "x": positions, "span": (start - 0.2, end + 0.2)})

    # a lone device centred on the axis; its strips reach the nearest column of their net by stubs
    def lone(self, device, gate, left, right, stubs=(1.0, 1.0), own=(True, True)):
        if own[0]:
            self.columns.append((self.cursor, left))
        x = self.cursor + 0.8
        self.cursor = x + device.active + 0.8
        if own[1]:
            self.columns.append((self.cursor, right))
        self.cursor += GROUP_GAP
        middle = device.gates(x)[0] + device.length / 2
        self.columns.append((middle, gate))
        self.axis.append({"device": device, "x": x, "nets": (left, right), "stubs": stubs})
        return x

    def draw_lone(self, lone):
        device, x = lone["device"], lone["x"]
        half = device.width / 2
        self.place(device, x, -half, 1)

        # take the gate out at both ends and join the heads in Metal3
        for sign in (1, -1):
            middle, y_head = self.gate_head(device, x, half, sign)
            self.cut(VIA1, middle, sign * y_head)
            self.drawing.box(M2, middle - 0.145, sign * y_head - 0.26, middle + 0.145, sign * y_head + 0.26)
            self.cut(VIA2, middle, sign * y_head)
        self.drawing.box(M3, middle - WIRE / 2, -half - 0.33 - 0.145, middle + WIRE / 2, half + 0.33 + 0.145)

        # stub each strip out to the nearest column of its net, left strip leftward
        for side, (strip, net, y) in enumerate(zip(device.strips(x), lone["nets"], lone["stubs"])):
            targets = [column for column, name in self.columns if name == net and (column > strip) == (side == 1)]
            column = min(targets, key=lambda column: abs(column - strip))
            outward = 1 if side == 1 else -1
            for sign in ((1,) if y == 0 else (1, -1)):
                self.drawing.box(M1, strip - 0.105, sign * y - 0.145, strip + 0.105, sign * y + 0.145)
                self.cut(VIA1, strip, sign * y)
                self.line(M2, net, strip - outward * 0.145, column + outward * 0.145, sign * y)

    # a Metal3 column joining every wire of its net that it passes
    def draw_column(self, x, net):
        hits = [(layer, y) for layer, name, x1, x2, y in self.lines if name == net and x1 <= x <= x2]
        if not hits:
            raise ValueError(f"column {net} at {x:.2f} meets no wire of its net")
        low = min(y for _, y in hits) - 0.145
        high = max(y for _, y in hits) + 0.145
        self.drawing.box(M3, x - WIRE / 2, low, x + WIRE / 2, high)
        for layer, y in hits:
            if layer == M4:
                self.cut(VIA3, x, y)
            elif layer == M2:
                self.cut(VIA2, x, y)
            elif layer == M1:
                self.cut(VIA2, x, y)
                self.drawing.box(M2, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
                self.cut(VIA1, x, y)

    def row_top(self, group):
        return max(self.row_tracks(group)[3].values()) + 0.145

    def draw(self, pmos, nmos):
        tops = [self.row_top(group) for group in self.rows]
        tops += [lone["device"].width / 2 + 0.6 for lone in self.axis]
        self.rail = max(tops) + 0.5
        rail = self.rail

        # place the devices and draw their row wires
        for group in self.rows:
            for sign in (1, -1):
                self.draw_row(group, sign)
        for lone in self.axis:
            self.draw_lone(lone)

        # draw the well, the taps and the supply rails
        self.drawing.box(NWELL, pmos[0], -rail - 1.4, pmos[1], rail + 1.4)
        for (x1, x2), tap, net in ((pmos, "ntap1", "vdd"), (nmos, "ptap1", "vss")):
            x1, x2 = (x1 + 0.4, x2 - 0.4) if tap == "ntap1" else (x1, x2)
            variant = {"w": f"{x2 - x1:.2f}u", "l": "1.0u"}
            for sign in (1, -1):
                cell = self.drawing.variant(tap, variant)
                mirror = db.Trans.M0 if sign < 0 else db.Trans.R0
                self.drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(mirror, um(x1), um(sign * rail))))
                self.line(M1, net, x1 + 0.3, x2 - 0.3, sign * (rail + 0.5))

        # draw the trunks, twinned below the axis, and the clock lines on the axis
        trunks = [(net, rail + 1.6 + TRUNK_PITCH * level, TRUNK_WIDTH) for net, level in TRUNKS.items()]
        for net, y, width in trunks + [("latchp", LATCH_TRUNK, LATCH_TRUNK_WIDTH)]:
            placed = [x for x, name in self.columns if name in (net, twin(net))]
            for sign in (1, -1):
                self.line(M4, net if sign > 0 else twin(net), min(placed) - 0.3, max(placed) + 0.3, sign * y, width)
        for net, layer in (("clkb", M4), ("clk", M2), ("ltail", M4)):
            placed = [x for x, name in self.columns if name == net]
            self.line(layer, net, min(placed) - 0.145, max(placed) + 0.145, 0.0)

        # join every net's wires with its columns
        for x, net in self.columns:
            self.draw_column(x, net)
        self.label_nets()

    # labels on one wire of every port and probed net
    def label_nets(self):
        done = set()
        for layer, net, x1, x2, y in self.lines:
            if layer == M4 and net not in done:
                self.drawing.label(M4, net, (x1 + x2) / 2, y)
                done.add(net)
        for layer, net, x1, x2, y in self.lines:
            if net == "clk" and net not in done:
                self.drawing.label(layer, net, (x1 + x2) / 2, y)
                done.add(net)
        for x, net in self.columns:
            if net in ("inp", "inn", "tail", "ltail") and net not in done:
                self.drawing.label(M3, net, x, 0.0)
                done.add(net)


def floorplan(comparator):
    pair = Device("pmos", 1.5, 0.5, 4)
    pull_up = Device("pmos", 3.0, 0.13)
    latch = Device("nmos", 1.0, 0.2)
    c = comparator

    # PMOS region: pair, first-stage tail, pull-ups, latch PMOS, output PMOS, clock inverter PMOS
    pmos_start = c.cursor - 0.8
    c.group(pair, "dABBAABBAd", {"A": ("inp", "drainp"), "B": ("inn", "drainn")}, "tail",
            ["drainp", "drainn"], ["inp", "inn"], ["tail", "inp", "drainp"], ["drainn", "inn", "tail"])
    c.lone(Device("pmos", 3.0, 0.13), "clkb", "tail", "vdd", stubs=(0.0, 0.0), own=(False, False))
    c.group(pull_up, "dABBAd", {"A": ("drainn", "latchp"), "B": ("drainp", "latchn")}, "vdd",
            ["latchp", "latchn"], ["drainn", "drainp"], ["vdd", "drainp", "latchp"], ["latchn", "drainn", "vdd"])
    c.group(Device("pmos", 2.0, 0.13), "A", {"A": ("latchn", "latchp")}, "vdd",
            ["latchp"], ["latchn"], ["vdd", "latchp"], ["latchn", "vdd"])
    c.group(Device("pmos", 2.0, 0.13), "A", {"A": ("latchp", "outp")}, "vdd",
            ["outp"], ["latchp"], [("latchp", "latchn"), "vdd"], [("outp", "outn")])
    clock_pmos = Device("pmos", 6.0, 0.13)
    x = c.lone(clock_pmos, "clk", "vdd", "clkb")
    pmos_end = x + clock_pmos.active + 0.6

    # NMOS region: clock inverter NMOS, drain resets, latch tail, latch NMOS, output NMOS
    x = c.lone(Device("nmos", 3.0, 0.13), "clk", "clkb", "vss", own=(False, True))
    nmos_start = x - 0.6
    c.group(Device("nmos", 0.5, 0.13), "A", {"A": ("clkb", "drainp")}, "vss",
            ["drainp"], ["clkb"], ["vss", "clkb"], [("drainp", "drainn")])
    c.lone(Device("nmos", 2.0, 0.13), "clk", "vss", "ltail", stubs=(0.6, 0.6))
    c.group(latch, "dABd", {"A": ("latchn", "latchp"), "B": ("latchp", "latchn")}, "ltail",
            ["latchp", "latchn"], ["latchn", "latchp"], ["ltail", "latchp"], ["latchn", "ltail"])
    c.group(Device("nmos", 1.0, 0.13), "A", {"A": ("latchp", "outp")}, "vss",
            ["outp"], ["latchp"], [("latchp", "latchn"), "vss"], [("outp", "outn")])
    nmos_end = c.cursor - GROUP_GAP + 0.6
    return (pmos_start, pmos_end), (nmos_start, nmos_end)


def main():
    output = command_line("comparator")
    if output is None:
        return
    comparator = Comparator()
    pmos, nmos = floorplan(comparator)
    devices = sum(len(group["pattern"]) for group in comparator.rows) * 2 + len(comparator.axis)
    print(f"placing {devices} devices, dummies included, with {len(comparator.columns)} columns")
    comparator.draw(pmos, nmos)
    comparator.drawing.write(output)


if __name__ == "__main__":
    main()
