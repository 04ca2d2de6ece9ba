"""Comparator input pair layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

db = kit.db

# schematic devices (circuit/input_pair.sp), all sg13_hv_pmos with source and body on S
SCHEMATIC = {
    "XM1a": ("A", 16.0, 0.45, 4),
    "XM1b": ("A", 16.0, 0.45, 4),
    "XM2a": ("B", 16.0, 0.45, 4),
    "XM2b": ("B", 16.0, 0.45, 4),
}
SIDE_NETS = {"A": ("G1", "D1"), "B": ("G2", "D2")}

# drawn pieces, each a source-drain-source pair of fingers
PIECE_W = 8.0
PIECE_NG = 2
LENGTH = 0.45
DUMMY_W = 4.0
DUMMY_NG = 1

# common centroid, the second row mirrored below the first across the gate channel
ROWS = [("A", "B", "B", "A"), ("B", "A", "A", "B")]

# geometry of the kit's pmosHV cell, in um
FINGER_W = PIECE_W / PIECE_NG
COLUMN_PITCH = 0.83
COLUMN_X = 0.15
PIECE_PITCH = PIECE_NG * COLUMN_PITCH
DUMMY_PITCH = DUMMY_NG * COLUMN_PITCH
ROW_LENGTH = DUMMY_PITCH * 2 + PIECE_PITCH * len(ROWS[0]) + 0.30

# gate channel between the rows
CHANNEL = 2.8

# tracks, as heights from the channel edge of a row's diffusion
DRAIN_NEAR = 0.8
SOURCE_TRACK = 2.0
DRAIN_FAR = 3.2
GATE_NEAR = -1.05
GATE_FAR = -1.75
TAP_BOTTOM = 4.8
# The kit's ntap1 carries nBuLay, which passes NBL.a only on a tap 1 um wide.
TAP_WIDTH = 1.0
STRAP_OFFSET = 1.0

TRACK = 0.36
VIA = 0.19
STUB = 0.26

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "NWell": (31, 0), "ThickGateOx": (44, 0),
}


def check_totals():
    """Make sure that the drawn width and fingers of each side equal the schematic's"""
    for side in "AB":
        schematic_w = sum(w for s, w, _, _ in SCHEMATIC.values() if s == side)
        schematic_ng = sum(ng for s, _, _, ng in SCHEMATIC.values() if s == side)
        pieces = sum(row.count(side) for row in ROWS)
        lengths = {l for s, _, l, _ in SCHEMATIC.values() if s == side}
        if (pieces * PIECE_W, pieces * PIECE_NG) != (schematic_w, schematic_ng) or lengths != {LENGTH}:
            raise SystemExit(f"side {side}: drawn pieces do not add up to the schematic")


class Row:
    """Draws in a row's own frame, where y runs from the channel into the diffusion"""

    def __init__(self, top, index):
        self.top = top
        self.layout = top.layout()
        self.base = 0.0 if index == 0 else -CHANNEL
        self.sign = 1 if index == 0 else -1

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = sorted((self.y(y1), self.y(y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def place(self, cell, x):
        transform = db.DTrans(x, self.base) if self.sign > 0 else db.DTrans(db.DTrans.M0, db.DVector(x, self.base))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def via1(self, x, track):
        self.box("Metal1", x - 0.105, track - 0.145, x + 0.105, track + 0.145)
        self.box("Via1", x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2)

    def gate(self, x1, x2, contacts):
        """Join fingers x1..x2 with a poly bar in the channel and contact it to a Metal1 stripe"""
        self.box("GatPoly", x1, -0.53, x2, -0.18)
        for x in contacts:
            self.box("Cont", x - 0.08, -0.46, x + 0.08, -0.30)
        self.box("Metal1", contacts[0] - 0.13, -0.51, contacts[-1] + 0.13, -0.25)


def box(top, layer, x1, y1, x2, y2):
    top.shapes(top.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(top, layer, name, x, y):
    box(top, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(top.layout().layer(*LAYERS[layer])).insert(db.DText(name, db.DTrans(x, y)))


def build(gds_path):
    check_totals()
    layout, top = kit.new_layout("input_pair")
    piece = kit.pcell(layout, "pmosHV", w=f"{PIECE_W}u", l=f"{LENGTH}u", ng=PIECE_NG)
    dummy = kit.pcell(layout, "pmosHV", w=f"{DUMMY_W}u", l=f"{LENGTH}u", ng=DUMMY_NG)
    tap = kit.pcell(layout, "ntap1", w=f"{TAP_WIDTH}u", l=f"{ROW_LENGTH}u")

    finger_offsets = [0.565 + COLUMN_PITCH * k for k in range(PIECE_NG)]
    tail_x = ROW_LENGTH - COLUMN_X
    strap_x = {"A": -STRAP_OFFSET, "B": ROW_LENGTH + STRAP_OFFSET}
    gate_track_x = (DUMMY_PITCH + finger_offsets[0] - 0.25, ROW_LENGTH - DUMMY_PITCH - finger_offsets[0] + 0.25)
    drain_reach = {"A": [], "B": []}

    # Near and far tracks change sides from one row to the other. A half turn then maps
    # the block onto itself with D1 and G1 exchanged for D2 and G2, so both sides get
    # the same wiring.
    for index, sides in enumerate(ROWS):
        row = Row(top, index)
        near_gate, near_drain = ("A", "B") if index == 0 else ("B", "A")

        # place dummies and pieces on one shared diffusion
        row.place(dummy, 0.0)
        row.place(dummy, ROW_LENGTH - DUMMY_PITCH - 0.30)
        for position, side in enumerate(sides):
            row.place(piece, DUMMY_PITCH + position * PIECE_PITCH)

        # tie the dummy gates to their outer source columns
        for origin, outer in ((0.0, COLUMN_X), (ROW_LENGTH - DUMMY_PITCH - 0.30, tail_x)):
            contact = origin + 0.565
            row.gate(origin + 0.34, origin + 0.79, [contact])
            row.box("Metal1", min(outer, contact) - 0.08, -0.51, max(outer, contact) + 0.08, -0.25)
            row.box("Metal1", outer - 0.08, -0.51, outer + 0.08, 0.0)

        # strap each piece's gates and drop a stub to its gate track
        # The stubs of the two rows sit on opposite fingers so that they never overlap.
        for position, side in enumerate(sides):
            origin = DUMMY_PITCH + position * PIECE_PITCH
            contacts = [origin + offset for offset in finger_offsets]
            row.gate(origin + 0.34, origin + PIECE_PITCH - 0.04, contacts)
            stub_x = contacts[0] if index == 0 else contacts[-1]
            track = GATE_NEAR if side == near_gate else GATE_FAR
            row.box("Metal1", stub_x - STUB / 2, track - 0.145, stub_x + STUB / 2, -0.25)
            row.box("Via1", stub_x - VIA / 2, track - VIA / 2, stub_x + VIA / 2, track + VIA / 2)

        # connect sources to the source track
        sources = [COLUMN_X + DUMMY_PITCH + k * PIECE_PITCH for k in range(len(sides) + 1)]
        for x in [COLUMN_X] + sources + [tail_x]:
            row.via1(x, SOURCE_TRACK)
        row.box("Metal2", COLUMN_X - 0.2, SOURCE_TRACK - TRACK / 2, tail_x + 0.2, SOURCE_TRACK + TRACK / 2)

        # connect drains to the drain tracks of their sides
        for position, side in enumerate(sides):
            drain_x = DUMMY_PITCH + position * PIECE_PITCH + COLUMN_X + COLUMN_PITCH
            track = DRAIN_NEAR if side == near_drain else DRAIN_FAR
            row.via1(drain_x, track)
            drain_reach[side].append((row, track, drain_x))

        # lay a well tap along the row and tie it to the outer dummy columns
        tap_y = min(row.y(TAP_BOTTOM), row.y(TAP_BOTTOM + TAP_WIDTH))
        transform = db.DTrans(db.DTrans.R90, db.DVector(ROW_LENGTH, tap_y))
        top.insert(db.DCellInstArray(tap.cell_index(), transform))
        for x in (COLUMN_X, tail_x):
            row.box("Metal1", x - 0.08, FINGER_W, x + 0.08, TAP_BOTTOM + 0.3)

    # run each side's drain tracks out to its own Metal3 strap
    for side, reach in drain_reach.items():
        x = strap_x[side]
        ends = {}
        for row, track, drain_x in reach:
            known = ends.get((row, track), x)
            ends[(row, track)] = drain_x if abs(drain_x - x) > abs(known - x) else known
        heights = []
        for (row, track), drain_x in ends.items():
            x1, x2 = sorted((x, drain_x))
            row.box("Metal2", x1 - 0.2, track - TRACK / 2, x2 + 0.2, track + TRACK / 2)
            row.box("Via2", x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2)
            heights.append(row.y(track))
        box(top, "Metal3", x - TRACK / 2, min(heights) - 0.2, x + TRACK / 2, max(heights) + 0.2)
        label(top, "Metal3.pin", SIDE_NETS[side][1], x, sum(heights) / 2)

    # run the gate tracks across the channel
    for side, local in (("A", GATE_NEAR), ("B", -CHANNEL - GATE_NEAR)):
        x1, x2 = gate_track_x
        box(top, "Metal2", x1, local - TRACK / 2, x2, local + TRACK / 2)
        label(top, "Metal2.pin", SIDE_NETS[side][0], (x1 + x2) / 2, local)

    # join the two rows' sources through the dummy columns
    for x in (COLUMN_X, tail_x):
        box(top, "Metal1", x - 0.08, -CHANNEL, x + 0.08, 0.0)
    label(top, "Metal2.pin", "S", ROW_LENGTH / 2, SOURCE_TRACK)

    # cover the whole pair with one well, one thick-oxide region and one p+ implant
    bottom = -CHANNEL - TAP_BOTTOM - TAP_WIDTH
    height = TAP_BOTTOM + TAP_WIDTH
    box(top, "NWell", -0.62, bottom - 0.62, ROW_LENGTH + 0.62, height + 0.62)
    box(top, "ThickGateOx", -0.62, bottom - 0.62, ROW_LENGTH + 0.62, height + 0.62)
    box(top, "pSD", -0.18, -CHANNEL - FINGER_W - 0.4, ROW_LENGTH + 0.18, FINGER_W + 0.4)

    kit.write(layout, top, gds_path)
    bbox = top.dbbox()
    print(f"input_pair: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.1f} um2")


if __name__ == "__main__":
    kit.run(build, "Draw the comparator input pair")
