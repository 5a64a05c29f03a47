#!/usr/bin/env python3

import math
import os
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "out_buffer.gds"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")

# LAYERS
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}            # via n joins level n to n+1
ACTIV, GATE, PSD, CONT, THICK_OXIDE = 1, 5, 14, 6, 44
PIN, TEXT = 2, 25            # datatypes: pin shape, and the label on the same metal

# RULES
VIA_METAL = 0.70
VIA_CUT = 0.19
VIA_OFFSET = 0.205
ARRAY_PITCH = 0.48           # 0.29 between cuts, clear of the array spacing rules
ARRAY_ENCLOSURE = 0.06
CONT_SIZE = 0.16

# NPN ROWS
CELL_PITCH = 6.70            # the kit's npn13G2 abuts at this pitch
CELL_TOP, CELL_BOTTOM = 3.33, -3.78   # the cell's extent once flipped, base up
CELLS_PER_ROW = 3
TAB_REACH = 2.0              # via centre beyond the cell centre, towards the channel
SLOT = 1.75                  # tab offset from the cell centre
EMITTER_PAD = 1.30
RISER = 1.00                 # risers that carry a follower's current
SIGNAL_RISER = 0.70

# SINKS
# Each sink is an array of the bias block's unit, so that it mirrors the reference exactly. A
# half has three columns of units with their fingers along x. A column's drains meet on a Metal3
# bus down its middle, its sources on a ground stripe at one end, and its gates on two gate lines
# at the other end.
UNIT = {"w": "10u", "l": "0.5u", "ng": 2}
UNIT_LENGTH = 5.0            # finger length
UNIT_SPAN = 2.06             # Activ across the fingers
FINGERS = ((0.34, 0.84), (1.22, 1.72))   # across the unit, in the PCell's frame
SOURCE_STRIPS = ((0.07, 0.23), (1.83, 1.99))
DRAIN_STRIP = (0.95, 1.11)
UNIT_PITCH = 2.50
UNITS_PER_COLUMN = 20        # and a dummy at each end, all on GND
ARRAY_BOTTOM = 3.4
ARRAY_TOP = ARRAY_BOTTOM + (UNITS_PER_COLUMN + 1) * UNIT_PITCH + UNIT_SPAN
POLY_BAR = (-0.90, -0.50)    # along the fingers from the gate end
GATE_CONTACT = -0.70
GATE_STRIP = 0.30
GATE_LINE = 0.40
DRAIN_PAD = (2.05, 2.95, 0.88, 1.18)
DRAIN_VIAS = (2.2, 2.8)
DRAIN_BUS = 1.0
GROUND_REACH = 5.45          # source strips out to the ground stripe
STRIPE = 0.6                 # substrate tie under each ground stripe
STRIPE_METAL = 0.7
# Right half, from the axis out. The two inner columns share their gate lines, so their gate
# contacts sit across from each other. The VGN units are spread through all three columns.
Column = namedtuple("Column", "gate_end direction contact lines vgn")
COLUMNS = [
    Column(5.75, -1, 0.59, {"VGN": 7.15, "VGF": 7.95}, (2, 7, 12, 17)),
    Column(9.05, 1, 1.47, {"VGN": 7.15, "VGF": 7.95}, (4, 15)),
    Column(20.55, -1, 0.59, {"VGN": 21.95, "VGF": 22.75}, (2, 7, 12, 17)),
]
GROUND_STRIPES = (0.0, 14.8)
# One ThickGateOx box spans every unit and stripe of both halves, because units this close fail
# TGO.e on their own boxes. Its edge is the outer columns' PCell box.
THICK_OXIDE_EDGE = 21.07
GATE_TRACKS = {"VGN": (0.4, 0.8), "VGF": (2.2, 0.8)}   # below the sinks, centre and width
COLLECTOR = ARRAY_TOP - UNIT_SPAN / 2                   # over the top dummies
GND_BAR = (ARRAY_TOP + 0.55, ARRAY_TOP + 3.55)

# OUTPUT WIRING
TRUNK = 3.0
EMITTER_BAR = 2.0

# CHANNELS
# From the sinks up: each channel's tracks, bottom first, with their widths.
CHANNEL_CLEARANCE = 0.8
TRACK_GAP = 1.0
CHANNELS = [
    [("VCC", 3.0)],
    [("DB", 1.2)],
    [("VBC", 0.8), ("CB", 1.2)],
    [("H", 0.8)],
]
OWN = {"H", "CB", "DB"}      # nets with one copy a side; the rest run across both halves
TIE_RISER = 21.6
EDGE = 23.0
PIN_LENGTH = 1.0


def net(role, side):
    return role + ("P" if side < 0 else "N") if role in OWN else role


class Floorplan:
    """Heights of the channel tracks and of the three npn13G2 rows."""

    def __init__(self):
        self.tracks = dict(GATE_TRACKS)
        self.rows = {}
        y = GND_BAR[1]
        for channel, row in zip(CHANNELS, ["D", "C", "F", None]):
            y += CHANNEL_CLEARANCE
            for index, (role, width) in enumerate(channel):
                if index:
                    y += TRACK_GAP
                self.tracks[role] = (y + width / 2, width)
                y += width
            if row:
                y += CHANNEL_CLEARANCE - CELL_BOTTOM
                self.rows[row] = y
                y += CELL_TOP

    def track_y(self, role):
        return self.tracks[role][0]


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("cowhold", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("out_buffer")
        self.attached = {}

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

    def via_array(self, x, y, width, height, low, high):
        """Metal on every level from low to high over the rectangle, and as many cuts as fit."""
        for level in range(low, high + 1):
            self.box(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        columns = int((width - 2 * ARRAY_ENCLOSURE - VIA_CUT) / ARRAY_PITCH + 1e-9) + 1
        rows = int((height - 2 * ARRAY_ENCLOSURE - VIA_CUT) / ARRAY_PITCH + 1e-9) + 1
        for level in range(low, high):
            for i in range(columns):
                for j in range(rows):
                    self.square(VIA[level], x + (i - (columns - 1) / 2) * ARRAY_PITCH,
                                y + (j - (rows - 1) / 2) * ARRAY_PITCH, VIA_CUT)

    def vertical(self, level, x, y0, y1, width=VIA_METAL):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, level, y, x0, x1, width=VIA_METAL):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def attach(self, name, x, width):
        self.attached.setdefault(name, []).append((x, width))

    def label(self, name, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1, datatype=PIN)
        self.top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[level], texttype=TEXT))


def make_unit():
    """The sink unit from the kit's nmosHV PCell, made by KLayout's Python."""
    script = (
        "import os, sys\n"
        "root = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/python')\n"
        "sys.path[:0] = [root, os.path.join(root, 'pycell4klayout-api/source/python')]\n"
        "import pya\n"
        "import sg13g2_pycell_lib\n"
        "w, l, ng, path = sys.argv[1:5]\n"
        "layout = pya.Layout()\n"
        "layout.dbu = 0.001\n"
        "layout.create_cell('nmosHV', 'SG13_dev', {'w': w, 'l': l, 'ng': int(ng)})\n"
        "options = pya.SaveLayoutOptions()\n"
        "options.write_context_info = False\n"
        "layout.write(path, options)\n"
    )
    path = OUTPUT.parent / "out_buffer_unit.gds"
    # A temporary folder of its own, because the kit's PCell library writes and deletes one fixed
    # file there.
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([KLAYOUT_PYTHON, "-c", script, UNIT["w"], UNIT["l"], str(UNIT["ng"]), str(path)],
                       check=True, env={**os.environ, "PDK_ROOT": str(PDK.parent), "TMPDIR": scratch})
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = "out_buffer_unit"
    return cell


def riser(drawing, side, u, y0, y1, width):
    drawing.vertical(3, side * u, min(y0, y1), max(y0, y1), width)


def land(drawing, plan, side, u, role, width):
    """Riser end on its track, with the cuts from Metal3 to Metal4."""
    y, track = plan.tracks[role]
    if width > VIA_METAL:
        drawing.via_array(side * u, y, width, track, 3, 4)
    else:
        drawing.stack(side * u, y, 3, 4)
    drawing.attach(net(role, side), side * u, width)


def base_tab(drawing, x, y, tab_x):
    """Base strip, which is above the emitter once flipped, out to a via tab."""
    drawing.box(METAL[1], min(x - 0.975, tab_x - 0.35), y + 1.02, max(x + 0.975, tab_x + 0.35), y + TAB_REACH + 0.35)
    drawing.stack(tab_x, y + TAB_REACH, 1, 3)


def collector_tab(drawing, x, y, tab_x):
    drawing.box(METAL[1], min(x - 0.925, tab_x - 0.35), y - 1.01, max(x + 0.925, tab_x + 0.35), y - TAB_REACH - 0.35)
    drawing.stack(tab_x, y - TAB_REACH, 1, 3)


def place_transistors(drawing, plan, npn, side):
    for slot in range(CELLS_PER_ROW):
        u = (slot + 0.5) * CELL_PITCH
        x = side * u
        inward, outward = side * (u - SLOT), side * (u + SLOT)
        for row, y in plan.rows.items():
            # Left cells are flipped top to bottom, right cells are their mirror image.
            if side < 0:
                drawing.top.add(gdstk.Reference(npn, (x, y), x_reflection=True))
            else:
                drawing.top.add(gdstk.Reference(npn, (x, y), rotation=math.pi))

            if row == "F":
                # follower: H above, CB below, emitter up to the Metal5 output bar
                base_tab(drawing, x, y, inward)
                riser(drawing, side, u - SLOT, y + TAB_REACH, plan.track_y("H"), SIGNAL_RISER)
                land(drawing, plan, side, u - SLOT, "H", SIGNAL_RISER)
                collector_tab(drawing, x, y, outward)
                riser(drawing, side, u + SLOT, y - TAB_REACH, plan.track_y("CB"), RISER)
                land(drawing, plan, side, u + SLOT, "CB", RISER)
                drawing.via_array(x, y, EMITTER_PAD, EMITTER_PAD, 2, 5)
            elif row == "C":
                # cascode: VBC and CB above, DB below
                base_tab(drawing, x, y, inward)
                riser(drawing, side, u - SLOT, y + TAB_REACH, plan.track_y("VBC"), SIGNAL_RISER)
                land(drawing, plan, side, u - SLOT, "VBC", SIGNAL_RISER)
                drawing.via_array(x, y, EMITTER_PAD, EMITTER_PAD, 2, 3)
                riser(drawing, side, u, y, plan.track_y("CB"), RISER)
                land(drawing, plan, side, u, "CB", RISER)
                collector_tab(drawing, x, y, outward)
                riser(drawing, side, u + SLOT, y - TAB_REACH, plan.track_y("DB"), RISER)
                land(drawing, plan, side, u + SLOT, "DB", RISER)
            else:
                # diode: base and collector joined on one riser down to VCC, emitter up to DB
                base_tab(drawing, x, y, outward)
                collector_tab(drawing, x, y, outward)
                riser(drawing, side, u + SLOT, y + TAB_REACH, plan.track_y("VCC"), RISER)
                land(drawing, plan, side, u + SLOT, "VCC", RISER)
                drawing.via_array(x, y, EMITTER_PAD, EMITTER_PAD, 2, 3)
                riser(drawing, side, u, y, plan.track_y("DB"), RISER)
                land(drawing, plan, side, u, "DB", RISER)


def output_wiring(drawing, plan, side):
    """The followers' emitters on a Metal5 bar, and a trunk down the middle column to the sinks and the pin."""
    y = plan.rows["F"]
    first, middle, last = (0.5 * CELL_PITCH, 1.5 * CELL_PITCH, 2.5 * CELL_PITCH)
    drawing.horizontal(5, y, side * (first - EMITTER_PAD / 2), side * (last + EMITTER_PAD / 2), EMITTER_BAR)
    drawing.vertical(5, side * middle, 0.0, y + EMITTER_BAR / 2, TRUNK)
    drawing.via_array(side * middle, COLLECTOR, TRUNK - 0.4, DRAIN_BUS, 4, 5)


def substrate_tie(drawing, x, y):
    drawing.square(ACTIV, x, y, 1.0)
    drawing.square(PSD, x, y, 1.06)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            drawing.square(CONT, x + dx, y + dy, CONT_SIZE)
    drawing.square(METAL[1], x, y, 0.8)
    drawing.stack(x, y, 1, 3)


def unit_y(index):
    return ARRAY_BOTTOM + index * UNIT_PITCH


def unit_x(side, column, u):
    return side * (column.gate_end + column.direction * u)


def unit_box(drawing, side, column, index, layer, u0, v0, u1, v1):
    """A rectangle in a unit's frame: u along the fingers from the gate end, v across them."""
    y = unit_y(index)
    drawing.box(layer, unit_x(side, column, u0), y + v0, unit_x(side, column, u1), y + v1)


def unit_square(drawing, side, column, index, layer, u, v, size):
    drawing.square(layer, unit_x(side, column, u), unit_y(index) + v, size)


def place_unit(drawing, unit, side, column, index):
    contact = column.contact
    dummy = index in (0, UNITS_PER_COLUMN + 1)
    # the PCell's fingers run along its y, which is turned onto x towards the ground end
    origin = (side * column.gate_end, unit_y(index))
    drawing.top.add(gdstk.Reference(unit, origin, rotation=math.pi / 2, x_reflection=side * column.direction > 0))

    # gate
    for v0, v1 in FINGERS:
        unit_box(drawing, side, column, index, GATE, POLY_BAR[0], v0, -0.1, v1)
    unit_box(drawing, side, column, index, GATE, POLY_BAR[0], FINGERS[0][0], POLY_BAR[1], FINGERS[1][1])
    unit_square(drawing, side, column, index, CONT, GATE_CONTACT, contact, CONT_SIZE)
    pad = (GATE_CONTACT - GATE_STRIP / 2, GATE_CONTACT + GATE_STRIP / 2)
    if dummy:
        # gate onto the outer source strip, drain out to the ground stripe
        outer = SOURCE_STRIPS[0] if index == 0 else SOURCE_STRIPS[1]
        unit_box(drawing, side, column, index, METAL[1], pad[0], min(outer[0], contact - GATE_STRIP / 2),
                 pad[1], max(outer[1], contact + GATE_STRIP / 2))
        unit_box(drawing, side, column, index, METAL[1], pad[0], outer[0], 0.1, outer[1])
        unit_box(drawing, side, column, index, METAL[1], UNIT_LENGTH - 0.1, DRAIN_STRIP[0], GROUND_REACH, DRAIN_STRIP[1])
    else:
        # gate strip across both gate lines, with its via on its own
        net = "VGN" if index - 1 in column.vgn else "VGF"
        reach = {role: (x - column.gate_end) / column.direction for role, x in column.lines.items()}
        unit_box(drawing, side, column, index, METAL[1], min(reach.values()) - 0.25, contact - GATE_STRIP / 2,
                 pad[1], contact + GATE_STRIP / 2)
        unit_square(drawing, side, column, index, VIA[1], reach[net], contact, VIA_CUT)

        # drain up to the column's bus
        u0, u1, v0, v1 = DRAIN_PAD
        for level in (1, 2):
            unit_box(drawing, side, column, index, METAL[level], u0, v0, u1, v1)
        for u in DRAIN_VIAS:
            for level in (1, 2):
                unit_square(drawing, side, column, index, VIA[level], u, (v0 + v1) / 2, VIA_CUT)

    # sources out to the ground stripe
    for v0, v1 in SOURCE_STRIPS:
        unit_box(drawing, side, column, index, METAL[1], UNIT_LENGTH - 0.1, v0, GROUND_REACH, v1)


def narrow_stack(drawing, x, y, low, high, height):
    """Via stack on a gate line's own width, with two cuts along it."""
    for level in range(low, high + 1):
        drawing.box(METAL[level], x - GATE_LINE / 2, y - height / 2, x + GATE_LINE / 2, y + height / 2)
    for level in range(low, high):
        for dy in (-VIA_OFFSET, VIA_OFFSET):
            drawing.square(VIA[level], x, y + dy, VIA_CUT)


def place_sinks(drawing, unit, side):
    for column in COLUMNS:
        for index in range(UNITS_PER_COLUMN + 2):
            place_unit(drawing, unit, side, column, index)

        bus = unit_x(side, column, UNIT_LENGTH / 2)
        drawing.vertical(3, bus, unit_y(1), COLLECTOR + DRAIN_BUS / 2, DRAIN_BUS)
        drawing.via_array(bus, COLLECTOR, DRAIN_BUS, DRAIN_BUS, 3, 4)

    buses = [unit_x(side, column, UNIT_LENGTH / 2) for column in COLUMNS]
    drawing.horizontal(4, COLLECTOR, min(buses) - DRAIN_BUS / 2, max(buses) + DRAIN_BUS / 2, DRAIN_BUS)

    # gate lines down to their tracks
    top = unit_y(UNITS_PER_COLUMN) + UNIT_SPAN
    for role, position in sorted({line for column in COLUMNS for line in column.lines.items()}):
        y, width = GATE_TRACKS[role]
        drawing.vertical(2, side * position, y - width / 2, top, GATE_LINE)
        narrow_stack(drawing, side * position, y, 2, 4, width)
        drawing.attach(role, side * position, GATE_LINE)


def ground_stripe(drawing, x):
    """Substrate tie under a column's ground end, with its Metal1 up into the ground bar."""
    y0, y1 = ARRAY_BOTTOM, ARRAY_TOP
    drawing.box(ACTIV, x - STRIPE / 2, y0, x + STRIPE / 2, y1)
    drawing.box(PSD, x - STRIPE / 2 - 0.03, y0 - 0.03, x + STRIPE / 2 + 0.03, y1 + 0.03)
    y = y0 + 0.25
    while y < y1 - 0.2:
        drawing.square(CONT, x, y, CONT_SIZE)
        y += 0.5
    drawing.box(METAL[1], x - STRIPE_METAL / 2, y0, x + STRIPE_METAL / 2, GND_BAR[0] + 0.5)


def ground(drawing, plan):
    drawing.box(METAL[1], -EDGE, GND_BAR[0], EDGE, GND_BAR[1])
    drawing.box(THICK_OXIDE, -THICK_OXIDE_EDGE, ARRAY_BOTTOM - 0.27, THICK_OXIDE_EDGE, ARRAY_TOP + 0.27)
    middle = sum(GND_BAR) / 2
    for x in GROUND_STRIPES:
        for side in ((1,) if x == 0 else (-1, 1)):
            ground_stripe(drawing, side * x)
    height = GND_BAR[1] - GND_BAR[0] - 0.4
    inner = TIE_RISER - RISER / 2
    for side in (-1, 1):
        x = side * TIE_RISER
        drawing.vertical(3, x, middle, plan.rows["F"], RISER)
        for y in plan.rows.values():
            substrate_tie(drawing, x, y)
        drawing.via_array(side * (inner + EDGE) / 2, middle, EDGE - inner, height, 1, 4)
        drawing.label("GND", 4, side * (EDGE - PIN_LENGTH), middle - height / 2, side * EDGE, middle + height / 2)


def tracks_and_pins(drawing, plan):
    for side in (-1, 1):
        for role in ("VBC", "VCC", "VGN", "VGF"):
            y, width = plan.tracks[role]
            drawing.attach(role, side * EDGE, 0)
            drawing.label(role, 4, side * (EDGE - PIN_LENGTH), y - width / 2, side * EDGE, y + width / 2)

    for name, ends in drawing.attached.items():
        role = name[:-1] if name[:-1] in OWN else name
        y, width = plan.tracks[role]
        x0 = min(x - w / 2 for x, w in ends)
        x1 = max(x + w / 2 for x, w in ends)
        drawing.horizontal(4, y, x0, x1, width)
        if role in ("CB", "DB"):
            outer = x0 if x0 < 0 else x1
            drawing.label(name, 4, outer, y - width / 2, outer - math.copysign(PIN_LENGTH, outer), y + width / 2)
        elif role == "H":
            # H enters at the top edge over the middle follower, so its three bases are fed alike
            centre = (x0 + x1) / 2
            drawing.label(name, 4, centre - PIN_LENGTH / 2, y - width / 2, centre + PIN_LENGTH / 2, y + width / 2)

    for side in (-1, 1):
        x = side * 1.5 * CELL_PITCH
        drawing.label("OUTP" if side < 0 else "OUTN", 5, x - TRUNK / 2, 0.0, x + TRUNK / 2, PIN_LENGTH)


def main():
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    unit = make_unit()
    drawing = Drawing()
    for cell in [npn] + npn.dependencies(True) + [unit]:
        drawing.library.add(cell)

    plan = Floorplan()
    for side in (-1, 1):
        place_transistors(drawing, plan, npn, side)
        place_sinks(drawing, unit, side)
        output_wiring(drawing, plan, side)
    ground(drawing, plan)
    tracks_and_pins(drawing, plan)

    drawing.library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
