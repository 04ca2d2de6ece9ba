"""Threshold divider layout"""

import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

db = kit.db

# Device sizes as in circuit/divider.sp, um
SLEEP_UNIT_L = 525.0
BURST_UNIT_L = 31.0
UNIT_W = 0.5
UNITS = 12

# String nodes that leave the array, by node number counted from the ground end
SLEEP_TAPS = {0: "VSS", 3: "TAPH", 6: "s6", 9: "s9", 12: "VSTORE"}
BURST_TAPS = {0: "bot", 4: "TAPL", 8: "b8", 12: "VSTORE"}

# name, top plate, bottom plate, side
CAPS = [
    ("XCt", "VSTORE", "TAPL", 4.9),
    ("XCb2", "b8", "TAPL", 6.0),
    ("XCb3", "VSTORE", "b8", 7.0),
    ("XCs2", "s6", "TAPH", 10.5),
    ("XCs3", "s9", "s6", 18.0),
    ("XCs4", "VSTORE", "s9", 23.0),
]

# name, PCell, drain, gate, source, w, l, fingers
MOS = [
    ("XMb", "nmosHV", "bot", "EN", "VSS", 10.0, 0.45, 2),
    ("XMie", "nmosHV", "enl", "EN", "VSS", 0.5, 0.45, 1),
    ("XMl", "nmosHV", "SENSE", "EN", "TAPL", 4.0, 0.45, 1),
    ("XMh", "nmosHV", "SENSE", "enl", "TAPH", 2.0, 0.45, 1),
    ("XMip", "pmosHV", "enl", "EN", "VSTORE", 0.5, 0.4, 1),
]

PORTS = ["VSTORE", "EN", "SENSE", "VSS"]

# Channel buses, left to right
BUSES = ["VSS", "VSTORE", "TAPH", "s6", "s9", "TAPL", "b8", "bot", "EN", "enl", "SENSE"]

# Pitches and widths, um
BAR_PITCH = 1.4
TRACK_PITCH = 0.7
TRACK_W = 0.3
BUS_PITCH = 0.8
PAD = 0.4
CUT = 0.19

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Via4": (66, 0), "TopVia1": (125, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


class Drawing:
    def __init__(self, name):
        self.layout, self.top = kit.new_layout(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.stubs = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(self, x, y, lower, upper, pad=PAD):
        """Cuts and pads from metal lower up to metal upper, centred on x, y"""
        first, last = STACK.index(lower), STACK.index(upper)
        for position in range(first, last + 1):
            layer = STACK[position]
            size = CUT if layer.startswith("Via") else pad
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x1, x2, y, width=TRACK_W):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK_W):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def stub(self, net, x, y, lower="Metal1"):
        """Metal2 from a via at x, y west to the net's bus"""
        bus = self.bus_x[net]
        if lower != "Metal2":
            self.via(x, y, lower, "Metal2")
        self.hline("Metal2", bus - PAD / 2, x, y)
        self.via(bus, y, "Metal2", "Metal3")
        self.stubs.setdefault(net, []).append(y)

    def label(self, net, x, y):
        self.box("Metal3.pin", x - TRACK_W / 2, y - TRACK_W / 2, x + TRACK_W / 2, y + TRACK_W / 2)
        for layer in ("Metal3.pin", "Metal3.text"):
            self.top.shapes(self.index[layer]).insert(db.DText(net, db.DTrans(x, y)))


def string_nets(taps, prefix):
    """Net of every node of a string, the taps named and the rest numbered"""
    return [taps.get(node, f"{prefix}{node}") for node in range(UNITS + 1)]


def draw_string(drawing, x0, y0, unit_l, taps, prefix, exported):
    """Draw a string of UNITS units, each split into two straight halves in series.

    Unit k (from the ground end) has its halves in slots k and 2 * UNITS + 1 - k,
    so every unit, and with it every group of units, is centred on the array.
    Slots 0 and 2 * UNITS + 1 hold dummies shorted to VSS. The halves put both
    ends of every unit at the bottom, where the taps leave, and LVS merges them.
    """
    half_l = unit_l / 2
    cell = kit.pcell(drawing.layout, "rhigh", w=f"{UNIT_W}u", l=f"{half_l}u")
    slots = 2 * UNITS + 2
    nets = string_nets(taps, prefix)

    # place the bars
    for slot in range(slots):
        drawing.place(cell, x0 + slot * BAR_PITCH, y0)

    # collect the bar ends by net
    bottom, top = {}, {}
    for unit in range(1, UNITS + 1):
        first, second = unit, slots - 1 - unit
        bottom.setdefault(nets[unit - 1], []).append(first)
        bottom.setdefault(nets[unit], []).append(second)
        top.setdefault(f"{prefix}{unit}m", []).extend([first, second])
    bottom.setdefault("VSS", []).extend([0, slots - 1])

    # short the dummies
    for slot in (0, slots - 1):
        x = x0 + slot * BAR_PITCH
        drawing.box("Metal1", x + 0.02, y0 - 0.41, x + UNIT_W - 0.02, y0 + half_l + 0.41)

    # run the tracks under and over the array
    for side, ends in (("bottom", bottom), ("top", top)):
        for level, (net, members) in enumerate(ends.items()):
            if side == "bottom":
                y, head = y0 - 1.0 - level * TRACK_PITCH, y0 - 0.15
            else:
                y, head = y0 + half_l + 1.0 + level * TRACK_PITCH, y0 + half_l + 0.15
            xs = [x0 + slot * BAR_PITCH + UNIT_W / 2 for slot in members]
            reach = y + 0.15 if side == "top" else y - 0.15
            for x in xs:
                drawing.box("Metal1", x - 0.23, head, x + 0.23, reach)
                drawing.via(x, y, "Metal1", "Metal2", pad=0.3)
            low, high = min(xs) - PAD / 2, max(xs) + PAD / 2
            if side == "bottom" and net in exported:
                bus = drawing.bus_x[net]
                low, high = min(low, bus - PAD / 2), max(high, bus + PAD / 2)
                drawing.via(bus, y, "Metal2", "Metal3")
                drawing.stubs.setdefault(net, []).append(y)
            drawing.hline("Metal2", low, high, y)


def draw_mos(drawing, name, pcell, drain, gate, source, w, l, fingers, x0, y0, levels):
    """Place one transistor and drop each terminal to its own stub level below"""
    cell = kit.pcell(drawing.layout, pcell, w=f"{w}u", l=f"{l}u", ng=str(fingers))
    drawing.place(cell, x0, y0)
    metal = drawing.index["Metal1"]
    poly = drawing.index["GatPoly"]
    strips = sorted({(box.left, box.right) for box in (shape.dbbox() for shape in cell.shapes(metal).each())})
    gates = sorted({(box.left, box.right) for box in (shape.dbbox() for shape in cell.shapes(poly).each())})
    active_right = max(right for _, right in strips) + 0.07
    finger_w = w / fingers

    # bring the sources and drains down
    for position, (left, right) in enumerate(strips):
        x = x0 + (left + right) / 2
        net = source if position % 2 == 0 else drain
        y = next(levels)
        drawing.box("Metal1", x0 + left, y0, x0 + right, y0 + 0.3)
        drawing.vline("Metal1", x, y - 0.2, y0 + 0.3, width=0.16)
        drawing.stub(net, x, y)

    # strap the gates and contact them beside the device
    contact_x = x0 + active_right + 0.45
    strap_low = y0 + finger_w + 0.1
    drawing.box("GatPoly", x0 + gates[0][0], strap_low, contact_x + 0.15, strap_low + 0.4)
    drawing.box("Cont", contact_x - 0.08, strap_low + 0.12, contact_x + 0.08, strap_low + 0.28)
    y = next(levels)
    drawing.box("Metal1", contact_x - 0.13, strap_low + 0.07, contact_x + 0.13, strap_low + 0.33)
    drawing.vline("Metal1", contact_x, y - 0.2, strap_low + 0.33, width=0.26)
    drawing.stub(gate, contact_x, y)
    return contact_x + 0.13


def draw_tap(drawing, pcell, net, x0, y0, levels):
    """Place a 1 um substrate or well tap and drop it to its stub level"""
    cell = kit.pcell(drawing.layout, pcell, w="1u", l="1u")
    drawing.place(cell, x0, y0)
    y = next(levels)
    drawing.vline("Metal1", x0 + 0.5, y - 0.2, y0 + 0.5, width=0.4)
    drawing.stub(net, x0 + 0.5, y)
    return x0 + 1.0


def draw_cap(drawing, name, top_net, bottom_net, side, x0, y0):
    """Place one MIM capacitor with both plates brought out on its west side"""
    cell = kit.pcell(drawing.layout, "cmim", w=f"{side}u", l=f"{side}u")
    drawing.place(cell, x0, y0)

    # bring out the bottom plate
    tab_y = y0 + 0.5
    drawing.box("Metal5", x0 - 1.6, tab_y - 0.5, x0, tab_y + 0.5)
    drawing.via(x0 - 1.2, tab_y, "Metal2", "Metal5")
    drawing.stub(bottom_net, x0 - 1.2, tab_y, lower="Metal2")

    # bring out the top plate
    # TopVia1 joins TopMetal1 to Metal5, so the tab lands on a Metal5 island clear of the bottom plate.
    top_y = y0 + max(side / 2, 2.5)
    island_x = x0 - 3.2
    drawing.box("TopMetal1", island_x - 0.82, top_y - 0.82, x0 + 1.5, top_y + 0.82)
    drawing.box("Metal5", island_x - 0.82, top_y - 0.82, island_x + 0.82, top_y + 0.82)
    drawing.box("TopVia1", island_x - 0.21, top_y - 0.21, island_x + 0.21, top_y + 0.21)
    drawing.via(island_x, top_y, "Metal2", "Metal5")
    drawing.stub(top_net, island_x, top_y, lower="Metal2")
    return y0 + side + 0.6


def build(gds_path):
    drawing = Drawing("divider")

    # draw the sleep string west of the channel
    print("drawing the sleep string")
    sleep_width = (2 * UNITS + 1) * BAR_PITCH + UNIT_W
    channel_x = sleep_width + 2.0
    drawing.bus_x = {net: channel_x + index * BUS_PITCH for index, net in enumerate(BUSES)}
    column_x = channel_x + len(BUSES) * BUS_PITCH + 6.0
    draw_string(drawing, 0.0, 0.0, SLEEP_UNIT_L, SLEEP_TAPS, "s", set(SLEEP_TAPS.values()))

    # place the transistors and taps over their stub levels
    print("drawing the switches and the enable inverter")
    mos_y = 17.5
    levels = (mos_y - 1.5 - level * TRACK_PITCH for level in itertools.count())
    x = draw_tap(drawing, "ptap1", "VSS", column_x, mos_y, levels) + 2.5
    for entry in MOS:
        if entry[0] == "XMl":
            x = draw_tap(drawing, "ptap1", "VSS", x, mos_y, levels) + 2.5
        well_x = x
        x = draw_mos(drawing, *entry, x, mos_y, levels) + 2.5
    row_right = draw_tap(drawing, "ntap1", "VSTORE", x, mos_y, levels)

    # cover the row with one well and one thick oxide
    # The well encloses its tap by 0.62 um, as a tap inside thick oxide needs (NW.e1).
    drawing.box("NWell", well_x - 0.62, mos_y - 0.62, row_right + 0.62, mos_y + 1.7)
    drawing.box("ThickGateOx", column_x - 1.0, mos_y - 1.0, row_right + 1.0, mos_y + 6.5)

    # draw the burst string over the row
    print("drawing the burst string")
    burst_y = mos_y + 20.0
    draw_string(drawing, column_x, burst_y, BURST_UNIT_L, BURST_TAPS, "b", set(BURST_TAPS.values()) | {"VSS"})

    # stack the capacitors over the burst string
    print("drawing the capacitors")
    y = burst_y + BURST_UNIT_L / 2 + 12.0
    for entry in CAPS:
        y = draw_cap(drawing, *entry, column_x + 6.0, y) + 4.0

    # run the channel buses and label the ports
    for net, x in drawing.bus_x.items():
        ys = drawing.stubs.get(net, [])
        if ys:
            drawing.vline("Metal3", x, min(ys) - PAD / 2, max(ys) + PAD / 2)
    for net in PORTS:
        drawing.label(net, drawing.bus_x[net], max(drawing.stubs[net]))

    kit.write(drawing.layout, drawing.top, gds_path)


if __name__ == "__main__":
    kit.run(build, "Draw the threshold divider")
