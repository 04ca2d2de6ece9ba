# Reference layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

db = kit.db

# Sizes of circuit/reference.sp in um: MOS (W, L), rhigh L at W 0.5, cap_cmim (W, L)
SIZES = {
    "mirror_unit": (2, 10),
    "core_unit": (2, 5),
    "XN2": (16, 5, 4),
    "XPb": (1, 5), "XPd1": (1, 5), "XPd2": (8, 0.45),
    "XPiv": (0.5, 4), "XPi1": (0.5, 4), "XPh1": (0.5, 4), "XPi2": (0.5, 10),
    "XNbs": (4, 1.25), "XNbw": (1, 0.45), "XNal": (0.5, 10), "XNiv": (4, 1), "XNst": (0.5, 38),
    "XNt": (0.5, 1), "XNi1": (0.5, 4), "XNh1": (0.5, 4), "XNi2": (0.5, 0.45),
    "XPdd": (1, 5), "XNdd": (0.5, 10), "XNtd": (0.5, 1),
    "XRa": 6721, "XRb": 4339, "XRa2": 3364, "XRb2": 12258, "XRc": 1700,
    "XCs": (8.3, 8.3), "XCbe": (10, 10), "XCr": (8, 8), "XCr2": (10, 10),
    "XCpb": (10, 10), "XCal": (2, 2), "XCt": (16, 16),
}
RHIGH_SEGMENT = 100
CORE_COPIES = ("XNb", "XNd")

# Mirror legs (drain net, units) and their places
# Row 1 is row 0 turned about the array's centre, so every leg of two or more
# units has its centroid there; ALIVE and TIMER share one such pair of places.
MIRROR_LEGS = {"A": ("NG", 2), "B": ("PG", 2), "Q": ("VBE", 2), "R": ("VREF", 4),
               "S": ("VREF2", 8), "L": ("ALIVE", 1), "T": ("TIMER", 1)}
MIRROR_ROWS = ("SRQSABLSRS", "SRSTBASQRS")

# Core NMOS places, A a unit of XN1 and B a finger of XN2, both rows centred on the array
CORE_ROWS = ("BBABB", "BBABB")

# Other devices in row order: name, kind, drain, gate, source
PMOS_ROW = [
    ("XPb1", "p", "PBIAS", "PBIAS", "VSTORE"), ("XPd1", "p", "DSRC", "PBIAS", "VSTORE"),
    ("XPb2", "p", "PBIAS", "PBIAS", "VSTORE"), ("XPd2", "p", "ROOM", "VREF", "DSRC"),
    ("XPiv", "p", "START", "ALIVE", "VSTORE"), ("XPi1", "p", "RDYB", "TIMER", "VSTORE"),
    ("XPh1", "p", "RDYB", "ROOM", "VSTORE"), ("XPi2", "p", "RDY", "RDYB", "VSTORE"),
    ("XPdd", "p", "DEAD", "PBIAS", "VSTORE"),
]
NMOS_ROW = [
    ("XNb1", "n", "PBIAS", "NG", "VSS"), ("XNb2", "n", "PBIAS", "NG", "VSS"),
    ("XNd", "n", "ROOM", "NG", "VSS"), ("XNb3", "n", "PBIAS", "NG", "VSS"),
    ("XNb4", "n", "PBIAS", "NG", "VSS"), ("XNbs", "n", "PBIAS", "NG", "BOOST"),
    ("XNbw", "n", "BOOST", "RDYB", "VSS"), ("XNal", "n", "ALIVE", "VSS", "VSS"),
    ("XNiv", "n", "START", "ALIVE", "VSS"), ("XNt", "n", "TIMER", "START", "VSS"),
    ("XNi1", "n", "RDYB", "TIMER", "NAND1"), ("XNh1", "n", "NAND1", "ROOM", "VSS"),
    ("XNi2", "n", "RDY", "RDYB", "VSS"), ("XNst", "n", "PG", "START", "VSS"),
    ("XNtd", "n", "TIMER", "DEAD", "VSS"), ("XNdd", "n", "DEAD", "VREF2", "VSS"),
]

# Resistors (first end, second end), capacitors (top plate, bottom plate)
RESISTORS = {"XRa": ("VREF", "VBE"), "XRb": ("VREF", "VSS"), "XRa2": ("VREF2", "VBE"),
             "XRb2": ("VREF2", "VSS"), "XRc": ("RS", "VSS")}
CAPACITORS = {"XCs": ("VSTORE", "RS"), "XCal": ("ALIVE", "VSS"), "XCr": ("VREF", "VSS"),
              "XCbe": ("VBE", "VSS"), "XCr2": ("VREF2", "VSS"), "XCpb": ("VSTORE", "PBIAS"),
              "XCt": ("TIMER", "VSS")}
PORTS = ("VSTORE", "VREF", "VREF2", "PBIAS", "RDY", "VSS")

# Track order, nearest the devices first in a channel and bottom up on the bus
# Nets held to ground (NG, RS, VBE, VREF, VREF2) are kept apart from the nets that
# follow the node (PG, PBIAS, DSRC, ROOM, ALIVE, TIMER, RDY in a burst) by static
# nets or VSS. With NG beside PG on the bus, 40 fF from PG, PBIAS and VSTORE pulled
# NG down as the node fell, and VREF sagged 36 mV through the 20 uA burst at tt.
# RDY sits beside VSS and away from RDYB, and RDYB beside VSTORE. In extracted tt
# and ss_cold runs of the VREF testbench with RDY beside PG, VREF was still 4 mV low
# 25 us after RDY rose, and with RDYB beside VSS, RDY followed the node up to 0.79 V
# in the first us of the ramp.
TRACK_ORDER = ["VREF2", "VREF", "RS", "NG", "START", "NAND1", "BOOST", "VBE", "PG", "DSRC",
               "PBIAS", "RDYB", "ROOM", "ALIVE", "TIMER", "DEAD", "RDY"]
BUS_ORDER = ["RDY", "VSS", "NG", "RS", "VBE", "VREF", "VREF2", "START", "NAND1", "BOOST",
             "RDYB", "VSTORE", "PG", "PBIAS", "DSRC", "ROOM", "ALIVE", "TIMER", "DEAD"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ("m1", "m2", "m3", "m4", "m5")
CUTS = ("via1", "via2", "via3", "via4")
PITCH = 0.8  # channel tracks, drops and resistor segments

arguments = kit.arguments("Draw the reference")

layout, top = kit.new_layout("reference")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def vwire(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def hwire(name, y, x1, x2, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def stack(x, y, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        box(CUTS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for index in range(first, last + 1):
        box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def place(cell, x, y, orientation=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y))) * orientation))


def mos_size(name):
    base = name.rstrip("0123456789")
    if base in CORE_COPIES:
        return SIZES["core_unit"]
    return SIZES[name] if name in SIZES else SIZES[base]


# Drops to the bus
# Every net that leaves its block runs on Metal3 from its exit to its own Metal4
# bus track. Drops are drawn once the bus is placed, and two on different nets
# may never share a column.
drops = []


def drop(net, x, y, low="m2"):
    drops.append((net, snap(x), y, low))


# Routing channels
class Channel:
    """Metal2 tracks beside a device row, reached by Metal1 stubs"""

    def __init__(self, nets, edge, direction, rail=None, tap=None):
        self.tracks = {}
        for index, net in enumerate(nets):
            self.tracks[net] = edge + direction * (0.6 + PITCH * index)
        self.far = edge + direction * (0.6 + PITCH * len(nets))
        self.rail, self.tap = rail, tap
        if rail:
            self.tracks[rail] = self.far + direction * 0.4
            self.far += direction * 1.2
        self.stubs = {net: [] for net in self.tracks}
        self.exits = {}

    def stub(self, net, x, y, width=0.26):
        box("m1", x - width / 2, y, x + width / 2, self.tracks[net])
        stack(x, self.tracks[net], "m1", "m2")
        self.stubs[net].append(x)

    def draw(self):
        for net, y in self.tracks.items():
            xs = self.stubs[net] + ([self.exits[net]] if net in self.exits else [])
            if not xs:
                continue
            if net == self.rail:
                hwire("m2", y, min(xs) - 0.5, max(xs) + 0.5, 0.8)
                tap(min(self.stubs[net]) - 0.5, max(self.stubs[net]) + 0.5, y, self.tap)
            else:
                hwire("m2", y, min(xs) - 0.2, max(xs) + 0.2)
            if net in self.exits:
                stack(self.exits[net], y, "m2", "m2")
                drop(net, self.exits[net], y)


def tap(x1, x2, y, kind):
    """Substrate or well tie strip under a rail"""
    box("activ", x1, y - 0.3, x2, y + 0.3)
    count = int((x2 - x1 - 0.3) / 0.36)
    start = (x1 + x2) / 2 - (count * 0.36 - 0.2) / 2
    for index in range(count):
        cx = start + index * 0.36
        box("cont", cx, y - 0.08, cx + 0.16, y + 0.08)
        if index % 4 == 0:
            box("via1", cx - 0.015, y - 0.095, cx + 0.175, y + 0.095)
    box("m1", x1, y - 0.3, x2, y + 0.3)
    box("m2", x1, y - 0.3, x2, y + 0.3)
    if kind == "p":
        box("psd", x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)


# Transistors
def mos(kind, w, l, x, y, flip=False):
    """One PCell transistor, channel along y, source at the bottom unless flipped"""
    cell = kit.pcell(layout, "pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng="1")
    height = l + 0.68
    if flip:
        place(cell, x + w, y + height, db.DTrans.M135)
    else:
        place(cell, x + w, y, db.DTrans.R90)
    middle = y + height / 2
    box("poly", x + w, middle - 0.15, x + w + 0.53, middle + 0.15)
    box("cont", x + w + 0.30, middle - 0.08, x + w + 0.46, middle + 0.08)
    box("m1", x + w + 0.235, middle - 0.2, x + w + 0.525, middle + 0.2)
    low, high = (y + 0.07, y + 0.23), (y + height - 0.23, y + height - 0.07)
    source, drain = (high, low) if flip else (low, high)
    return {"x": x, "y": y, "w": w, "height": height, "gate": (x + w + 0.38, middle),
            "source": source, "drain": drain, "flip": flip}


def tie(device, drain_too=False):
    """Gate (and drain) tied to the source in Metal1"""
    gx, gy = device["gate"]
    ends = [device["source"]] + ([device["drain"]] if drain_too else [])
    for low, high in ends:
        box("m1", device["x"], low, gx + 0.145, high)
        box("m1", gx - 0.145, min(low, gy), gx + 0.145, max(high, gy))


def connect(device, terminal, channel, net):
    """Metal1 stub from a source, drain or gate to its channel track"""
    x, w = device["x"], device["w"]
    if terminal == "gate":
        gx, gy = device["gate"]
        channel.stub(net, gx, gy, 0.29)
        return
    # start at the strip's far side, so that the stub covers it
    low, high = device[terminal]
    edge = low if channel.tracks[net] > high else high
    if net == channel.rail:
        box("m1", x, edge, x + w, channel.tracks[net])
        channel.stubs[net].append(x + w / 2)
        return
    if w >= 1 and terminal == "drain":
        sx = x + w - 0.35 if device["flip"] else x + 0.35
    else:
        sx = x + w / 2
    channel.stub(net, sx, edge)


def mos_pitch(w):
    return w + 0.95


def exits(x, channels):
    """Give every channel net an exit column right of x, from which it drops to the bus"""
    for channel in channels:
        for net, xs in channel.stubs.items():
            if xs:
                channel.exits[net] = snap(x)
                x += PITCH
    return x


def tie_column(x, y1, y2, kind):
    """Tie strip along y in a 1.6 um slot, joined to the rails in Metal1"""
    box("activ", x + 0.1, y1, x + 0.6, y2)
    for index in range(int((y2 - y1 - 0.6) / 2) + 1):
        cy = y1 + 0.3 + index * 2
        box("cont", x + 0.27, cy, x + 0.43, cy + 0.16)
    box("m1", x + 0.1, y1, x + 0.6, y2)
    if kind == "p":
        box("psd", x, y1 - 0.1, x + 0.7, y2 + 0.1)


def fill_psd(devices):
    """One pSD over a PMOS row, because the PCells' own leave slivers between them"""
    box("psd", min(d["x"] for d in devices) - 0.4, min(d["y"] for d in devices) - 0.18,
        max(d["x"] + d["w"] for d in devices) + 0.4, max(d["y"] + d["height"] for d in devices) + 0.18)


def well(kind, x1, y1, x2, y2):
    box("tgo", x1, y1, x2, y2)
    if kind == "p":
        box("nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


# PMOS mirror array
print("placing the mirror array")
mirror_w, mirror_l = SIZES["mirror_unit"]
for leg, (net, units) in MIRROR_LEGS.items():
    assert sum(row.count(leg) for row in MIRROR_ROWS) == units, leg
mirror_nets = sorted({net for net, _ in MIRROR_LEGS.values()} | {"PG"}, key=TRACK_ORDER.index)
x0, y0 = 0.0, 0.0
bottom = Channel([], y0 + 1.6, -1, rail="VSTORE", tap="n")
row0_y = y0 + 1.6
middle = Channel(mirror_nets, row0_y + mirror_l + 0.68, 1)
row1_y = middle.far + 0.6
top_rail = Channel([], row1_y + mirror_l + 0.68, 1, rail="VSTORE", tap="n")
columns = len(MIRROR_ROWS[0]) + 2

# Tie columns join the rails across the array once a unit is too long for the
# rail ties alone, because no P+ diffusion may lie over 20 um from a well tie.
places = list(range(columns))
if mirror_l + 0.68 + 1.0 > 19:
    places = ["tie"] + places + ["tie"]
    if columns * mos_pitch(mirror_w) > 36:
        places.insert(len(places) // 2, "tie")
for legs, y, flip in ((MIRROR_ROWS[0], row0_y, False), (MIRROR_ROWS[1], row1_y, True)):
    outer = top_rail if flip else bottom
    x = x0 + 1.0
    groups = [[]]
    for column in places:
        if column == "tie":
            if not flip:
                tie_column(x, bottom.tracks["VSTORE"], top_rail.tracks["VSTORE"], "n")
                bottom.stubs["VSTORE"].append(x + 0.35)
            x += 1.6
            groups.append([])
            continue
        device = mos("p", mirror_w, mirror_l, x, y, flip)
        groups[-1].append(device)
        x += mos_pitch(mirror_w)
        connect(device, "source", outer, "VSTORE")
        if column in (0, columns - 1):
            tie(device, drain_too=True)
            continue
        connect(device, "drain", middle, MIRROR_LEGS[legs[column - 1]][0])
        connect(device, "gate", middle, "PG")
    for group in groups:
        if group:
            fill_psd(group)
mirror_right = x
well("p", x0, bottom.far - 0.4, mirror_right, top_rail.far + 0.4)
blocks_top = top_rail.far
# The leg nets leave before the VSTORE rails, so that no VSTORE drop runs beside VREF2's.
# With the bottom rail's exit first, VREF2's drop ran 50 um beside a VSTORE drop, and the
# extraction gave 9.0 fF from VREF2 to VSTORE in place of 5.1 fF with this order.
next_x = exits(mirror_right + 1.0, [middle, bottom, top_rail])
for channel in (bottom, middle, top_rail):
    channel.draw()

# Core NMOS array
print("placing the core array")
# XN2 is drawn finger by finger at the schematic's finger width, because narrower
# fingers shift the weak-inversion ratio and with it the PTAT current. Drawn as
# 2 um units, the extracted core gave a VREF 6.7 mV under the schematic's in an
# ss_cold operating point.
core_w, core_l = SIZES["core_unit"]
xn2_w, xn2_l, xn2_fingers = SIZES["XN2"]
finger_w = xn2_w / xn2_fingers
legs_size = {"A": (core_w, core_l), "B": (finger_w, xn2_l)}
assert sum(row.count("A") for row in CORE_ROWS) == 2
assert sum(row.count("B") for row in CORE_ROWS) == 2 * xn2_fingers
assert CORE_ROWS[1] == CORE_ROWS[0][::-1] == CORE_ROWS[0]
core_height = max(core_l, xn2_l) + 0.68
x0 = next_x + 2.0
bottom = Channel(["RS"], y0 + 2.4, -1, rail="VSS", tap="p")
row0_y = y0 + 2.4
middle = Channel(["NG", "RS", "PG"], row0_y + core_height, 1)
row1_y = middle.far + 0.6
top_rail = Channel(["RS"], row1_y + core_height, 1, rail="VSS", tap="p")
for legs, y, flip in ((CORE_ROWS[0], row0_y, False), (CORE_ROWS[1], row1_y, True)):
    outer = top_rail if flip else bottom
    x = x0 + 1.0
    places = "B" + legs + "B"
    for column, leg in enumerate(places):
        w, l = legs_size[leg]
        device = mos("n", w, l, x, y + (core_height - l - 0.68 if flip else 0), flip)
        x += mos_pitch(w)
        if column in (0, len(places) - 1):
            connect(device, "source", outer, "VSS")
            tie(device, drain_too=True)
            continue
        core = leg == "A"
        connect(device, "source", outer, "VSS" if core else "RS")
        connect(device, "drain", middle, "NG" if core else "PG")
        connect(device, "gate", middle, "NG")
core_right = x
well("n", x0, bottom.far - 0.4, core_right, top_rail.far + 0.4)
blocks_top = max(blocks_top, top_rail.far)
next_x = exits(core_right + 1.0, [bottom, middle, top_rail])
for channel in (bottom, middle, top_rail):
    channel.draw()


# Single rows of the other devices
def single_row(devices, x0, kind, rail):
    sizes = [mos_size(name) for name, *_ in devices]
    tallest = max(l for _, l in sizes) + 0.68
    source_nets = sorted({source for *_, source in devices} - {rail})
    upper_nets = []
    for _, _, drain, gate, source in devices:
        for net in (drain, gate):
            if net not in upper_nets and not (net == source == rail):
                upper_nets.append(net)
    bottom = Channel(source_nets, y0 + 1.6 + 0.8 * len(source_nets), -1, rail=rail, tap="n" if kind == "p" else "p")
    row_y = y0 + 1.6 + 0.8 * len(source_nets)
    upper = Channel(sorted(upper_nets, key=TRACK_ORDER.index), row_y + tallest, 1)
    x = x0 + 1.0
    groups = [[]]
    for (name, _, drain, gate, source), (w, l) in zip(devices, sizes):
        device = mos(kind, w, l, x, row_y)
        groups[-1].append(device)
        connect(device, "source", bottom, source)
        connect(device, "drain", upper, drain)
        if gate == source == rail:
            tie(device)
        else:
            connect(device, "gate", upper, gate)
        x += mos_pitch(w)
        if l + 0.68 > 18:
            tie_column(x, bottom.tracks[rail], row_y + l, "p" if kind == "n" else "n")
            bottom.stubs[rail].append(x + 0.35)
            x += 1.6
            groups.append([])
    right = x
    for group in groups:
        if kind == "p" and group:
            fill_psd(group)
    well(kind, x0, bottom.far - 0.4, right, upper.far + 0.4)
    return bottom, upper, right


print("placing the PBIAS, start-up and ready devices")
bottom, upper, right = single_row(PMOS_ROW, next_x + 2.0, "p", "VSTORE")
blocks_top = max(blocks_top, upper.far)
next_x = exits(right + 1.0, [bottom, upper])
bottom.draw()
upper.draw()

bottom, upper, right = single_row(NMOS_ROW, next_x + 2.4, "n", "VSS")
blocks_top = max(blocks_top, upper.far)
next_x = exits(right + 1.0, [bottom, upper])
bottom.draw()
upper.draw()

# npn13G2 with its substrate tie
print("placing the npn13G2 and the capacitors")
npn = kit.kit_cell(layout, "npn13G2")
qx, qy = next_x + 6.0, y0 + 6.0
place(npn, qx, qy)
box("m1", qx - 1.65, qy - 1.26, qx - 0.5, qy - 1.02)
box("m1", qx - 1.65, qy + 1.01, qx - 0.5, qy + 1.25)
box("m1", qx - 1.65, qy - 1.26, qx - 1.25, qy + 1.8)
stack(qx - 1.45, qy + 1.6, "m1", "m2")
drop("VBE", qx - 1.45, qy + 1.6)
drop("VSS", qx, qy)
tap(qx - 3.0, qx + 3.0, qy - 4.4, "p")
stack(qx + 2.6, qy - 4.4, "m1", "m2")
drop("VSS", qx + 2.6, qy - 4.4)
next_x = qx + 5.0
blocks_top = max(blocks_top, qy + 4.0)

# MIM capacitors
for name, (plus, minus) in CAPACITORS.items():
    w, l = SIZES[name]
    cx, cy = next_x + 2.0, y0 + 1.0
    place(kit.pcell(layout, "cmim", w=f"{w}u", l=f"{l}u"), cx, cy)
    # top plate out through TopMetal1 and TopVia1
    # Cover the whole plate of a small capacitor, whose own TopMetal1 is under 1.64 um wide.
    tm1_bottom = cy + 0.3 if l < 2.5 else cy + l - 1.0
    box("tm1", cx - 0.04, tm1_bottom, cx + w + 0.04, cy + l + 2.6)
    tx, ty = cx + w / 2, cy + l + 1.9
    box("topvia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    box("m5", tx - 0.5, ty - 0.5, tx + 0.5, ty + 0.5)
    stack(tx, ty, "m3", "m5")
    drop(plus, tx, ty, "m3")
    # bottom plate out through Metal5 on its left
    box("m5", cx - 1.8, cy - 0.6, cx - 0.6, cy + l + 0.6)
    stack(cx - 1.2, cy + l, "m3", "m5")
    drop(minus, cx - 1.2, cy + l, "m3")
    next_x = cx + w + 2.6
    blocks_top = max(blocks_top, cy + l + 2.6)

# Bus
bus_nets = [net for net in BUS_ORDER if any(net == other for other, *_ in drops)]
assert {net for net, *_ in drops} <= set(bus_nets)
bus = {}
y = blocks_top + 2.0
for net in bus_nets:
    width = 1.0 if net in ("VSS", "VSTORE") else 0.4
    y += width / 2 + 0.4
    bus[net] = (y, width)
    y += width / 2 + 0.4
bus_top = y

# Resistor array
print("placing the rhigh array")
# Each resistor but XRc is split into two halves placed as mirror images about
# the array's centre, and XRc sits in the middle, so that all five share one centroid.
segments = {}
for name in RESISTORS:
    count = max(2, round(SIZES[name] / RHIGH_SEGMENT))
    segments[name] = (count, snap(SIZES[name] / count))
    assert abs(count * segments[name][1] - SIZES[name]) < 0.01 * SIZES[name]
order = ["XRa", "XRb", "XRa2", "XRb2"]
chunks = [("dummy", 2)]
chunks += [(name, segments[name][0] // 2) for name in order]
chunks += [("XRc", segments["XRc"][0])]
chunks += [(name, segments[name][0] - segments[name][0] // 2) for name in reversed(order)]
chunks += [("dummy", 2)]
junctions = {name: bus_top + 1.4 + index * PITCH for index, name in enumerate(order)}
res_y = bus_top + 1.4 + len(order) * PITCH + 1.2

# Lay out segments and ends, then shift the array clear of the drops below
placed = []
x = 0.0
for name, count in chunks:
    length = RHIGH_SEGMENT if name == "dummy" else segments[name][1]
    placed.append((name, length, [x + index * PITCH for index in range(count)]))
    x = placed[-1][2][-1] + 1.4
ends = []
seen = {}
for name, length, xs in placed:
    if name == "dummy":
        continue
    at_top = len(xs) % 2 == 1
    for ex, top_end in ((xs[0] + 0.25, False), (xs[-1] + 0.25, at_top)):
        seen[name] = seen.get(name, 0) + 1
        first, second = RESISTORS[name]
        if name == "XRc":
            net = first if seen[name] == 1 else second
        else:
            net = {1: first, 4: second}.get(seen[name])
        ends.append((name, net, ex, res_y + length + 1.0 if top_end else res_y - 1.0, top_end))


def clashes(spans):
    for index, (net, x, y1, y2) in enumerate(spans):
        for other, ox, oy1, oy2 in spans[:index]:
            near = abs(ox - x) < PITCH - 0.01 and (other != net or abs(ox - x) > 0.001)
            if near and oy1 < y2 + 0.5 and y1 < oy2 + 0.5:
                return f"drops of {net} ({x}, {y1:.1f} to {y2:.1f}) and {other} ({ox}, {oy1:.1f} to {oy2:.1f}) meet"
    return None


def span(net, x, y):
    return (net, snap(x), min(y, bus[net][0]), max(y, bus[net][0]))


below = [span(net, x, y) for net, x, y, _ in drops]
for step in range(400):
    offset = 1.0 + 0.1 * step
    above = [span(net, offset + ex, ey) for _, net, ex, ey, _ in ends if net]
    above += [span("VSS", offset + xs[0] + 0.25, res_y - 1.0) for name, _, xs in placed if name == "dummy"]
    if not clashes(below + above):
        break
else:
    raise SystemExit("no place for the rhigh array clear of the drops below it")

# Draw segments, jumpers and dummies
for name, length, xs in placed:
    cell = kit.pcell(layout, "rhigh", w="0.5u", l=f"{length}u")
    xs = [offset + sx for sx in xs]
    for index, sx in enumerate(xs):
        place(cell, sx, res_y)
        if index + 1 < len(xs):
            jy = res_y + length + 0.15 if index % 2 == 0 else res_y - 0.41
            box("m1", sx + 0.02, jy, sx + PITCH + 0.48, jy + 0.26)
    if name == "dummy":
        # both ends of both dummies on VSS
        bottom_y, top_y = res_y - 1.0, res_y + length + 1.0
        box("m1", xs[0] + 0.02, res_y - 0.41, xs[1] + 0.48, res_y - 0.15)
        box("m1", xs[0] + 0.02, bottom_y, xs[0] + 0.48, res_y - 0.15)
        box("m1", xs[0] + 0.02, res_y + length + 0.15, xs[0] + 0.48, top_y)
        stack(xs[0] + 0.25, bottom_y, "m1", "m3")
        stack(xs[0] + 0.25, top_y, "m1", "m3")
        vwire("m3", xs[0] + 0.25, bottom_y, top_y)
        drop("VSS", xs[0] + 0.25, bottom_y, "m3")

# Connect the ends
junction_ends = {name: [] for name in order}
for name, net, ex, ey, top_end in ends:
    ex += offset
    terminal = res_y + segments[name][1] + 0.15 if top_end else res_y - 0.41
    box("m1", ex - 0.23, min(ey, terminal), ex + 0.23, max(ey, terminal + 0.26))
    stack(ex, ey, "m1", "m3")
    if net:
        drop(net, ex, ey, "m3")
    else:
        # inner ends of the two halves meet on a Metal2 junction track
        vwire("m3", ex, junctions[name], ey)
        stack(ex, junctions[name], "m2", "m3")
        junction_ends[name].append(ex)
for name, xs in junction_ends.items():
    hwire("m2", junctions[name], min(xs) - 0.2, max(xs) + 0.2)

# Drops and bus tracks
print("routing the bus")
problem = clashes([span(net, x, y) for net, x, y, _ in drops])
assert not problem, problem
for net, x, y, low in drops:
    ty = bus[net][0]
    if low != "m3":
        stack(x, y, low, "m3")
    vwire("m3", x, y, ty)
    stack(x, ty, "m3", "m4")
for net, (y, width) in bus.items():
    xs = [x for n, x, *_ in drops if n == net]
    hwire("m4", y, min(xs) - 0.3, max(xs) + 0.3, width)

# Port labels on the bus
for net in PORTS:
    y, width = bus[net]
    x = min(x for n, x, *_ in drops if n == net)
    top.shapes(layout.layer(50, 2)).insert(db.DBox(snap(x - 0.2), snap(y - 0.15), snap(x + 0.2), snap(y + 0.15)))
    top.shapes(layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

# Write the GDS and the picture
area = top.dbbox()
print(f"reference: {area.width():.1f} x {area.height():.1f} um = {area.area():.0f} um2")
kit.write(layout, top, arguments.gds)
if arguments.png:
    kit.save_image(arguments.gds, arguments.png)
