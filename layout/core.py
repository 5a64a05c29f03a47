#!/usr/bin/env python3

import math
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "core.gds"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# LAYERS
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}   # level 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}            # via n joins level n to n+1
ACTIV, PSD, CONT, MIM, VMIM = 1, 14, 6, 36, 129
PIN, TEXT = 2, 25            # datatypes: pin shape, and the label on the same metal

# RULES AND PITCHES
CELL_PITCH = 6.70            # the kit's npn13G2 abuts at this pitch
VIA_METAL = 0.70
VIA_CUT = 0.19
VIA_OFFSET = 0.205
TOP_CUT = 0.42
TOP_METAL = 1.64
TRACK = 0.80
TRACK_PITCH = 1.80
RISER_PITCH = 1.50
PIN_LENGTH = 1.00

# HOLD CAPACITOR ARRAY
UNIT = 9.5
COLUMN_GAP = 4.5             # room for one TopMetal1 strap between columns at TM1.b
ROW_GAP = 1.0
PLATE_INSET = 0.34
BOTTOM_MARGIN = 0.6
STRAP_CLEARANCE = 1.64

# SLOTS
# Offsets from a cell's centre, away from the axis, where each terminal is taken up to Metal3.
# Stubs that share a channel sit in different slots, so they never meet.
BASE_SLOT = -1.75
COLLECTOR_SLOT = 1.75
EMITTER_SLOT = {("A", "down"): 0.55, ("A", "up"): 0.55, ("B", "down"): -0.55, ("B", "up"): 0.55}
TAB_REACH = 2.0              # via centre beyond the cell centre, towards the channel

# NET ROLES
# Per half, in the left half's terms: own is P on the left and N on the right.
SIDES = {-1: ("P", "N"), 1: ("N", "P")}
SHARED = {"VCC", "GND", "VCB", "VCT"}


def net(role, side):
    own, other = SIDES[side]
    if role in SHARED:
        return role
    if role.endswith("*"):
        return role[:-1] + other
    return role + own


# DEVICES
# (instance stem, row, slot from the axis, collector, base, emitter, emitter direction)
# Roles ending in * take the other side's letter: each replica's base is on the opposite B',
# and the opposite dummy stands by the replicas it loads.
DEVICES = [
    ("XQR2", "A", 0, "R", "BR*", "H", "down"),
    ("XQR1", "A", 1, "R", "BR*", "H", "down"),
    ("XQF1", "A", 2, "R", "B", "H", "down"),
    ("XQF2", "A", 3, "R", "B", "H", "down"),
    ("XQCT1", "A", 4, "H", "VCT", "ST", "up"),
    ("XQCT2", "A", 5, "H", "VCT", "ST", "up"),
    ("XQD*", "B", 0, "BR*", "VCB", "VCB", "up"),
    ("XQCH", "B", 1, "B", "VCB", "SH", "up"),
    ("XQCD1", "B", 2, "R", "VCT", "SD", "up"),
    ("XQCD2", "B", 3, "R", "VCT", "SD", "up"),
    ("XQFC1", "B", 4, "VCC", "VCC", "R", "down"),
    ("XQFC2", "B", 5, "VCC", "VCC", "R", "down"),
    ("XQCX", "B", 6, "XD", "VCB", "SX", "up"),
    ("XQXD", "B", 7, "VCC", "VCC", "XD", "down"),
]

# FLOORPLAN
CELL_TOP, CELL_BOTTOM = 3.33, -3.78   # the npn13G2 cell's extent once flipped
CHANNEL_CLEARANCE = 1.0
ARRAY_TOP = 2 * UNIT + ROW_GAP
CHANNEL_0 = ARRAY_TOP + BOTTOM_MARGIN + 1.4
# Hold channel, from the array up: H of this half and of the other half, each between grounds.
TRACKS_0 = ["GND", "H*", "GND", "H", "GND", "R"]
ROW_A = CHANNEL_0 + TRACK_PITCH * (len(TRACKS_0) - 1) + TRACK / 2 + CHANNEL_CLEARANCE - CELL_BOTTOM
# B and B' lie next to quiet nets, away from the switched emitters (ST, XD).
TRACKS_1 = ["BR*", "B", "R", "VCC", "VCT", "XD", "ST"]
CHANNEL_1 = ROW_A + CELL_TOP + CHANNEL_CLEARANCE
ROW_B = CHANNEL_1 + TRACK_PITCH * (len(TRACKS_1) - 1) + TRACK / 2 + CHANNEL_CLEARANCE - CELL_BOTTOM
TRACKS_2 = ["SH", "VCB", "SD", "VCT", "SX", "VCC"]
CHANNEL_2 = ROW_B + CELL_TOP + CHANNEL_CLEARANCE

RISERS = {"R": (0, 0, 1), "VCT": (1, 1, 2), "VCC": (2, 1, 2), "GND": (3, 0, None)}   # order, channels joined
RISER_START = 8 * CELL_PITCH + 1.5
PIN_END = RISER_START + RISER_PITCH * len(RISERS) + 1.0
CROSSOVER = 1.2              # half-width of the H crossover at the axis

# PORTS AND PROBED NETS
# Nets are pinned at their half's outer end, shared ones at both ends to keep the halves alike.
# H, B and B' are pinned where their devices end, so they stay short.
PINNED = {0: ["H", "GND", "R"], 1: ["BR*", "B", "ST", "XD"], 2: ["SH", "VCB", "SD", "VCT", "SX", "VCC"]}
NEAR = {"H", "B", "BR*"}


def channel_y(channel, role):
    base, tracks = [(CHANNEL_0, TRACKS_0), (CHANNEL_1, TRACKS_1), (CHANNEL_2, TRACKS_2)][channel]
    return base + TRACK_PITCH * tracks.index(role)


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("cowhold", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("core")
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, VIA_METAL)
        for level in range(low, high):
            for dx in (-VIA_OFFSET, VIA_OFFSET):
                for dy in (-VIA_OFFSET, VIA_OFFSET):
                    self.square(VIA[level], x + dx, y + dy, VIA_CUT)

    def vertical(self, level, x, y0, y1, width=VIA_METAL):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, level, y, x0, x1, width=VIA_METAL):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def attach(self, key, x):
        self.tracks.setdefault(key, []).append(x)

    def label(self, name, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1, datatype=PIN)
        self.top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[level], texttype=TEXT))


# Tracks are keyed by channel, role, height, half (None where one track serves both) and net.
def track_key(channel, role, side):
    name = net(role, side)
    through = name == "GND" or (channel == 2 and name in SHARED)
    return (channel, role if channel == 0 else name, channel_y(channel, role), None if through else side, name)


def place_transistors(drawing, npn, side):
    for _, row, slot, collector, base, emitter, direction in DEVICES:
        centre_y = ROW_A if row == "A" else ROW_B
        centre_u = (slot + 0.5) * CELL_PITCH
        x = side * centre_u
        # Left cells are flipped top to bottom, right cells are their mirror image.
        if side < 0:
            drawing.top.add(gdstk.Reference(npn, (x, centre_y), x_reflection=True))
        else:
            drawing.top.add(gdstk.Reference(npn, (x, centre_y), rotation=math.pi))

        lower_channel, upper_channel = (0, 1) if row == "A" else (1, 2)

        # base strip on top, collector strip below
        base_x = side * (centre_u + BASE_SLOT)
        tab_y = centre_y + TAB_REACH
        drawing.box(METAL[1], min(x - 0.975, base_x - 0.35), centre_y + 1.02,
                    max(x + 0.975, base_x + 0.35), tab_y + 0.35)
        drawing.stack(base_x, tab_y, 1, 3)
        base_y = channel_y(upper_channel, base)
        drawing.vertical(3, base_x, tab_y, base_y)
        drawing.stack(base_x, base_y, 3, 4)
        drawing.attach(track_key(upper_channel, base, side), base_x)

        collector_x = side * (centre_u + COLLECTOR_SLOT)
        tab_y = centre_y - TAB_REACH
        drawing.box(METAL[1], min(x - 0.925, collector_x - 0.35), centre_y - 1.01,
                    max(x + 0.925, collector_x + 0.35), tab_y - 0.35)
        drawing.stack(collector_x, tab_y, 1, 3)
        collector_y = channel_y(lower_channel, collector)
        drawing.vertical(3, collector_x, collector_y, tab_y)
        drawing.stack(collector_x, collector_y, 3, 4)
        drawing.attach(track_key(lower_channel, collector, side), collector_x)

        # emitter pad is on Metal2
        emitter_x = side * (centre_u + EMITTER_SLOT[(row, direction)])
        drawing.stack(emitter_x, centre_y, 2, 3)
        channel = upper_channel if direction == "up" else lower_channel
        emitter_y = channel_y(channel, emitter)
        drawing.vertical(3, emitter_x, centre_y, emitter_y)
        drawing.stack(emitter_x, emitter_y, 3, 4)
        drawing.attach(track_key(channel, emitter, side), emitter_x)


def hold_capacitors(drawing):
    """2 x 4 units in a checkerboard: each side holds both diagonals, so the centroids coincide."""
    width = 4 * UNIT + 3 * COLUMN_GAP
    lefts = [-width / 2 + column * (UNIT + COLUMN_GAP) for column in range(4)]
    bottoms = [0.0, UNIT + ROW_GAP]
    drawing.box(METAL[5], lefts[0] - BOTTOM_MARGIN, -BOTTOM_MARGIN,
                lefts[-1] + UNIT + BOTTOM_MARGIN, ARRAY_TOP + BOTTOM_MARGIN)

    taps = []
    for row, bottom in enumerate(bottoms):
        for column, left in enumerate(lefts):
            drawing.box(MIM, left, bottom, left + UNIT, bottom + UNIT)
            drawing.box(METAL[6], left + PLATE_INSET, bottom + PLATE_INSET,
                        left + UNIT - PLATE_INSET, bottom + UNIT - PLATE_INSET)
            for i in range(7):
                for j in range(7):
                    x, y = left + 0.76 + 1.26 * i, bottom + 0.76 + 1.26 * j
                    drawing.box(VMIM, x, y, x + 0.42, y + 0.42)

            side_letter = "P" if (row + column) % 2 else "N"
            if row == 1:
                taps.append((left + UNIT / 2, bottom + UNIT - PLATE_INSET, side_letter))
                continue

            # Bottom-row units reach the channel up a strap beside their own column,
            # outboard for the end columns and in the inner gaps for the others.
            outboard = column in (0, 3)
            if column < 2:
                edge = left + PLATE_INSET
                strap = (edge - STRAP_CLEARANCE - TOP_METAL / 2) if outboard else left - COLUMN_GAP / 2
            else:
                edge = left + UNIT - PLATE_INSET
                strap = (edge + STRAP_CLEARANCE + TOP_METAL / 2) if outboard else left + UNIT + COLUMN_GAP / 2
            drawing.box(METAL[6], strap, bottom + PLATE_INSET, edge, bottom + UNIT - PLATE_INSET)
            taps.append((strap, bottom + PLATE_INSET, side_letter))

    for x, y, side_letter in taps:
        side = -1 if x < 0 else 1
        own = SIDES[side][0]
        role = "H" if side_letter == own else "H*"
        track_y = channel_y(0, role)
        drawing.vertical(6, x, y, track_y + TOP_METAL / 2, width=TOP_METAL)
        drawing.square(VIA[5], x, track_y, TOP_CUT)
        drawing.stack(x, track_y, 4, 5)
        drawing.attach(track_key(0, role, side), x)

    # bottom plate to the lowest shield
    for side in (-1, 1):
        x = side * (width / 2 - 1.5)
        shield_y = channel_y(0, "GND")
        drawing.vertical(5, x, ARRAY_TOP, shield_y)
        drawing.stack(x, shield_y, 4, 5)


def hold_crossover(drawing):
    """The two H nets change tracks at the axis, P under the middle shield on Metal3, N over it on Metal5."""
    own_y, other_y = channel_y(0, "H"), channel_y(0, "H*")
    middle_y = (own_y + other_y) / 2
    for side, level in ((-1, 3), (1, 5)):
        start, end = side * CROSSOVER, -side * CROSSOVER
        low, high = (3, 4) if level == 3 else (4, 5)
        drawing.stack(start, own_y, low, high)
        drawing.vertical(level, start, middle_y, own_y)
        drawing.horizontal(level, middle_y, min(start, end) - VIA_METAL / 2, max(start, end) + VIA_METAL / 2)
        drawing.vertical(level, end, other_y, middle_y)
        drawing.stack(end, other_y, low, high)
        drawing.attach(track_key(0, "H", side), start)
        drawing.attach(track_key(0, "H*", -side), end)


def substrate_tie(drawing, x, y):
    drawing.square(ACTIV, x, y, 1.0)
    drawing.square(PSD, x, y, 1.06)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            drawing.square(CONT, x + dx, y + dy, 0.16)
    drawing.square(METAL[1], x, y, 0.8)
    drawing.stack(x, y, 1, 3)


def risers(drawing, side):
    for role, (index, low, high) in RISERS.items():
        x = side * (RISER_START + RISER_PITCH * index)
        ends = [channel_y(low, role)]
        if role == "GND":
            ends += [channel_y(0, "GND") + TRACK_PITCH * 2 * k for k in (1, 2)]
            for row_y in (ROW_A, ROW_B):
                substrate_tie(drawing, x, row_y)
            ends.append(ROW_B)
        else:
            ends.append(channel_y(high, role))
        drawing.vertical(3, x, min(ends), max(ends))
        for y in ends:
            if role != "GND" or y != ROW_B:
                drawing.stack(x, y, 3, 4)
        if role == "GND":
            for k in range(3):
                drawing.attach((0, "GND", channel_y(0, "GND") + TRACK_PITCH * 2 * k, None, "GND"), x)
        else:
            drawing.attach(track_key(low, role, side), x)
            drawing.attach(track_key(high, role, side), x)


def pins(drawing):
    for side in (-1, 1):
        for channel, roles in PINNED.items():
            for role in roles:
                key = track_key(channel, role, side)
                if channel == 0 and role == "GND":
                    key = (0, "GND", channel_y(0, "GND") + TRACK_PITCH * 4, None, "GND")
                if role in NEAR:
                    x = side * (max(abs(x) for x in drawing.tracks[key]) + TRACK / 2)
                else:
                    x = side * PIN_END
                    drawing.attach(key, x)
                y = key[2]
                drawing.label(net(role, side), 4, x, y - TRACK / 2, x - side * PIN_LENGTH, y + TRACK / 2)


def draw_tracks(drawing):
    for (channel, role, y, side, name), xs in drawing.tracks.items():
        drawing.horizontal(4, y, min(xs) - TRACK / 2, max(xs) + TRACK / 2, width=TRACK)


def main():
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    drawing = Drawing()
    for cell in [npn] + npn.dependencies(True):
        drawing.library.add(cell)

    for side in (-1, 1):
        place_transistors(drawing, npn, side)
        risers(drawing, side)
    hold_capacitors(drawing)
    hold_crossover(drawing)
    pins(drawing)
    draw_tracks(drawing)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
