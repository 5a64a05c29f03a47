#!/usr/bin/env python3

import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "input_stage.gds"
DEVICE_FOLDER = ROOT / "build" / "layout" / "input_stage_devices"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# LAYERS
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}   # level 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}            # via n joins level n to n+1
ACTIV, GATPOLY, PSD, CONT, THICK_OXIDE = 1, 5, 14, 6, 44
PIN, TEXT = 2, 25

# RULES
VIA_METAL = 0.70
VIA_CUT = 0.19
VIA_OFFSET = 0.205
CONTACT = 0.16
TRACK = 0.80
TRACK_PITCH = 1.80
STRAP = 0.50                 # widened source and drain strips of the tail switches
PIN_LENGTH = 1.00

# KIT DEVICES
# Each PCell is made by KLayout's Python, one per process, and read back here.
PCELLS = {
    "tail_resistor": ("rppd", {"w": "4u", "l": "9.88u"}),
    "load_resistor": ("rppd", {"w": "4u", "l": "8.35u"}),
    "common_resistor": ("rppd", {"w": "4u", "l": "4.33u"}),
    "tail_switch": ("nmosHV", {"w": "70u", "l": "0.45u", "ng": 2}),
    "trickle": ("nmosHV", {"w": "0.5u", "l": "80u", "ng": 1}),
    "trickle_switch": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}),
}
PCELL_SCRIPT = """
import json, os, sys
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib
device, params, path = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3]
layout = pya.Layout()
layout.dbu = 0.001
layout.create_cell(device, "SG13_dev", params)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(path, options)
"""
TAIL_LENGTH = 9.88
LOAD_LENGTH = 8.35
COMMON_LENGTH = 4.33
RESISTOR_WIDTH = 4.0
TERMINAL = 0.28              # centre of a resistor's terminal strip beyond its body
PAD_REACH = 0.75             # via stack centre beyond a resistor's body
SWITCH_HALF = 17.5           # half a tail switch finger
SWITCH_STRIPS = {"source": (0.15, 1.81), "drain": (0.98,)}   # across the fingers, in the PCell's frame
SWITCH_FINGERS = ((0.34, 0.79), (1.17, 1.62))
SWITCH_GATE = -19.4          # contact joining both fingers past the left end
TRICKLE_LENGTH = 80.68       # trickle device diffusion, end to end

# COLUMNS
# Offsets from the axis. Each half holds the replica of the other input inboard and the main
# device of its own input outboard, so that B and B' leave each half in the core's order.
CELL_PITCH = 6.70
INNER, OUTER, DUMMY = 0.5 * CELL_PITCH, 1.5 * CELL_PITCH, 2.5 * CELL_PITCH

# SLOTS
# Offsets from a column's centre, outboard positive, where each wire leaves its device.
EMITTER_SLOT = -0.55
CASCODE_SLOT = 0.55          # Q1 collector up to the cascode emitter
BASE_SLOT = 1.75
B_SLOT = 2.45
SUPPLY_SLOT = -1.20          # supply end of the loads
TAIL_SLOT = 0.0
SWITCH_ORIGIN = -0.90        # trickle switch, drain towards the cascode line
GATE_SLOT = -0.90
SOURCE_SLOT = -1.32
TIE_SLOT = -2.00
COMMON_SLOTS = (2.25, 3.20)  # common resistor's VRC and VCC ends, short of the ground riser

# FLOORPLAN
# Rows from the bottom edge up. The trickle devices run the full height at the sides, so the
# spare height sits in the cascode line, where it costs least.
GND_RAIL = 0.5
SWITCH_TIE = 1.5             # substrate tie between the rail and the lower tail switch, on the axis
TRICKLE_BOTTOM = 2.0
LOWER_SWITCH = 2.6
UPPER_SWITCH = 5.6
TAIL_ROW = 9.5
INPUT_LOW = 21.6
INPUT_HIGH = INPUT_LOW + TRACK_PITCH
INPUT_MIDDLE = (INPUT_LOW + INPUT_HIGH) / 2
CROSSOVER = 1.2
Q1_ROW = 26.6
INNER_K = Q1_ROW + 4.3
OUTER_K = INNER_K + 1.0
TRICKLE_SWITCH_ROW = OUTER_K + 0.8
ENB_TRACK = TRICKLE_SWITCH_ROW + 1.6
GROUND_TRACK = ENB_TRACK + TRACK_PITCH
TRICKLE_SOURCE = TRICKLE_BOTTOM + TRICKLE_LENGTH + 0.45
TOP = TRICKLE_SOURCE + VIA_METAL / 2 + 0.15
LOAD_ROW = TOP - 6.7 - LOAD_LENGTH
VCC_TRACK = LOAD_ROW - 2.0
VRC_TRACK = VCC_TRACK - TRACK_PITCH
Q2_ROW = VRC_TRACK - 4.3
VCBR_TRACK = Q2_ROW - 3.5
VCB_TRACK = VCBR_TRACK - TRACK_PITCH
COMMON_ROW = LOAD_ROW + LOAD_LENGTH + 1.6   # the common resistor stands above the right dummy load
GROUND_STRIP = TOP - 2.15

# SIDE REGION
GND_RISER = 21.0
K_LINES = (22.2, 23.0)       # inner K, outer K
TRICKLE_X = (27.5, 25.0)     # device for inner K, device for outer K
EDGE = 28.8
ROW_END_TIE = 14.8
RISER_TIES = (4.0, 14.0, 45.0, 72.0)
BIAS_RISERS = {"VCB": -0.8, "VCBR": 0.8}
INPUT_RISER = CELL_PITCH


def other(letter):
    return "N" if letter == "P" else "P"


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("cowhold", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("input_stage")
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

    def attach(self, name, y, x):
        self.tracks.setdefault((name, y), []).append(x)

    def label(self, name, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1, datatype=PIN)
        self.top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[level], texttype=TEXT))

    def tie(self, x, y, high=1):
        self.square(ACTIV, x, y, 1.0)
        self.square(PSD, x, y, 1.06)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                self.square(CONT, x + dx, y + dy, CONTACT)
        self.square(METAL[1], x, y, 0.8)
        if high > 1:
            self.stack(x, y, 1, high)


class Frame:
    """A placement: an origin and a turn or mirror, mapping a device's or a column's own
    coordinates to the top cell the way gdstk places a reference."""

    def __init__(self, drawing, origin, matrix=((1, 0), (0, 1))):
        self.drawing = drawing
        self.origin = origin
        self.matrix = matrix

    def point(self, x, y):
        (a, b), (c, d) = self.matrix
        return self.origin[0] + a * x + b * y, self.origin[1] + c * x + d * y

    def inner(self, origin, matrix=((1, 0), (0, 1))):
        (a, b), (c, d) = self.matrix
        (e, f), (g, h) = matrix
        return Frame(self.drawing, self.point(*origin),
                     ((a * e + b * g, a * f + b * h), (c * e + d * g, c * f + d * h)))

    def place(self, cell, origin=(0, 0)):
        frame = self.inner(origin)
        (a, b), (c, d) = frame.matrix
        mirrored = a * d - b * c < 0
        rotation = math.atan2(c, a)   # gdstk mirrors y first, then turns
        self.drawing.top.add(gdstk.Reference(cell, frame.origin, rotation=rotation, x_reflection=mirrored))
        return frame

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.drawing.box(layer, *self.point(x0, y0), *self.point(x1, y1), datatype=datatype)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        self.drawing.stack(*self.point(x, y), low, high)

    def vertical(self, level, x, y0, y1, width=VIA_METAL):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, level, y, x0, x1, width=VIA_METAL):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def x(self, x):
        return self.point(x, 0)[0]


def mirror(side):
    return ((side, 0), (0, 1))


TURN = ((0, -1), (1, 0))     # a quarter turn anticlockwise


def kit_devices(library):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("PYTHON_EXE must name a Python that has KLayout's module, for the kit's PCells")
    DEVICE_FOLDER.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, (device, params) in PCELLS.items():
        path = DEVICE_FOLDER / f"{name}.gds"
        # The kit's PCell library writes and deletes one fixed file in the temporary folder, so two
        # builds at once (the planted faults) break each other unless each PCell run has its own.
        with tempfile.TemporaryDirectory() as scratch:
            subprocess.run([python, "-c", PCELL_SCRIPT, device, json.dumps(params), str(path)],
                           check=True, stdout=subprocess.DEVNULL, env={**os.environ, "TMPDIR": scratch})
        cell = gdstk.read_gds(str(path)).top_level()[0]
        cell.name = name
        library.add(cell)
        cells[name] = cell
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    for cell in [npn] + npn.dependencies(True):
        library.add(cell)
    cells["npn"] = npn
    return cells


def columns(side):
    """Nets of the two columns of one half, inner (replica) first."""
    own = "N" if side < 0 else "P"
    far = other(own)
    replica = {
        "offset": INNER, "input": "IN" + far, "track": INPUT_HIGH,
        "e1": "E1R" + far, "c1": "C1R" + far, "k": "KR" + far, "b": "BR" + own,
        "tail": "TR", "bias": ("VCBR", VCBR_TRACK), "supply": ("VRC", VRC_TRACK),
    }
    main = {
        "offset": OUTER, "input": "IN" + own, "track": INPUT_LOW,
        "e1": "E1" + own, "c1": "C1" + own, "k": "K" + own, "b": "B" + far,
        "tail": "TP", "bias": ("VCB", VCB_TRACK), "supply": ("VCC", VCC_TRACK),
    }
    return [replica, main]


def column(drawing, cells, side, nets, switch_drain):
    frame = Frame(drawing, (side * nets["offset"], 0), mirror(side))
    top_of_tail = TAIL_ROW + TAIL_LENGTH
    top_of_load = LOAD_ROW + LOAD_LENGTH

    # INPUT PAIR DEVICE
    frame.place(cells["npn"], (0, Q1_ROW))
    frame.box(METAL[1], -0.975, Q1_ROW - 2.35, BASE_SLOT + 0.35, Q1_ROW - 1.02)
    frame.stack(BASE_SLOT, Q1_ROW - 2.0, 1, 3)
    frame.vertical(3, BASE_SLOT, nets["track"], Q1_ROW - 2.0)
    frame.stack(BASE_SLOT, nets["track"], 3, 4)
    drawing.attach(nets["input"], nets["track"], frame.x(BASE_SLOT))

    frame.stack(EMITTER_SLOT, Q1_ROW, 2, 3)
    frame.vertical(3, EMITTER_SLOT, top_of_tail + PAD_REACH, Q1_ROW)
    frame.box(METAL[1], EMITTER_SLOT - 0.35, top_of_tail + 0.13, EMITTER_SLOT + 0.35, top_of_tail + PAD_REACH + 0.35)
    frame.stack(EMITTER_SLOT, top_of_tail + PAD_REACH, 1, 3)
    label_on(frame, nets["e1"], 3, EMITTER_SLOT, top_of_tail + 1.2)

    # CASCODE
    frame.box(METAL[1], -0.925, Q1_ROW + 1.01, 0.925, Q1_ROW + 2.35)
    frame.stack(CASCODE_SLOT, Q1_ROW + 2.0, 1, 3)
    frame.vertical(3, CASCODE_SLOT, Q1_ROW + 2.0, Q2_ROW)
    frame.place(cells["npn"], (0, Q2_ROW))
    frame.stack(CASCODE_SLOT, Q2_ROW, 2, 3)
    label_on(frame, nets["c1"], 3, CASCODE_SLOT, (GROUND_TRACK + VCB_TRACK) / 2)

    bias, bias_y = nets["bias"]
    frame.box(METAL[1], -0.975, Q2_ROW - 2.35, BASE_SLOT + 0.35, Q2_ROW - 1.02)
    frame.stack(BASE_SLOT, Q2_ROW - 2.0, 1, 3)
    frame.vertical(3, BASE_SLOT, bias_y, Q2_ROW - 2.0)
    frame.stack(BASE_SLOT, bias_y, 3, 4)
    drawing.attach(bias, bias_y, frame.x(BASE_SLOT))

    # B LINE
    # One straight line from the cascode collector past the load to the pin.
    frame.box(METAL[1], -0.925, Q2_ROW + 1.01, B_SLOT + 0.35, Q2_ROW + 2.35)
    frame.stack(B_SLOT, Q2_ROW + 2.0, 1, 3)
    frame.vertical(3, B_SLOT, Q2_ROW + 2.0, TOP)
    frame.box(METAL[1], 1.5, top_of_load + 0.13, B_SLOT + 0.35, top_of_load + PAD_REACH + 0.35)
    frame.stack(B_SLOT, top_of_load + PAD_REACH, 1, 3)
    label_on(frame, nets["b"], 3, B_SLOT, TOP - PIN_LENGTH / 2, edge=True)

    # TAIL RESISTOR
    frame.place(cells["tail_resistor"], (-RESISTOR_WIDTH / 2, TAIL_ROW))
    frame.box(METAL[1], TAIL_SLOT - 0.35, TAIL_ROW - PAD_REACH - 0.35, TAIL_SLOT + 0.35, TAIL_ROW - 0.13)
    frame.stack(TAIL_SLOT, TAIL_ROW - PAD_REACH, 1, 3)
    frame.vertical(3, TAIL_SLOT, switch_drain - VIA_METAL / 2, TAIL_ROW - PAD_REACH)
    for dx in (-VIA_OFFSET, VIA_OFFSET):
        frame.square(VIA[2], TAIL_SLOT + dx, switch_drain, VIA_CUT)

    # LOAD
    supply, supply_y = nets["supply"]
    frame.place(cells["load_resistor"], (-RESISTOR_WIDTH / 2, LOAD_ROW))
    frame.box(METAL[1], SUPPLY_SLOT - 0.35, LOAD_ROW - PAD_REACH - 0.35, SUPPLY_SLOT + 0.35, LOAD_ROW - 0.13)
    frame.stack(SUPPLY_SLOT, LOAD_ROW - PAD_REACH, 1, 3)
    frame.vertical(3, SUPPLY_SLOT, supply_y, LOAD_ROW - PAD_REACH)
    frame.stack(SUPPLY_SLOT, supply_y, 3, 4)
    drawing.attach(supply, supply_y, frame.x(SUPPLY_SLOT))

    # TRICKLE SWITCH
    device = frame.place(cells["trickle_switch"], (SWITCH_ORIGIN, TRICKLE_SWITCH_ROW))
    device.box(GATPOLY, 0.34, 0.68, 0.79, 1.9)
    device.box(GATPOLY, GATE_SLOT - SWITCH_ORIGIN - 0.25, 1.3, 0.79, 1.9)
    device.square(CONT, GATE_SLOT - SWITCH_ORIGIN, 1.6, CONTACT)
    frame.stack(GATE_SLOT, ENB_TRACK, 1, 4)
    drawing.attach("ENB", ENB_TRACK, frame.x(GATE_SLOT))
    frame.box(METAL[1], 0.0, TRICKLE_SWITCH_ROW - 0.1, CASCODE_SLOT + 0.35, TRICKLE_SWITCH_ROW + 0.6)
    frame.stack(CASCODE_SLOT, TRICKLE_SWITCH_ROW + 0.25, 1, 3)
    frame.box(METAL[1], SOURCE_SLOT - 0.35, TRICKLE_SWITCH_ROW - 0.1, -0.67, TRICKLE_SWITCH_ROW + 0.6)
    frame.stack(SOURCE_SLOT, TRICKLE_SWITCH_ROW + 0.25, 1, 2)

    # SUBSTRATE TIE
    drawing.tie(frame.x(TIE_SLOT), GROUND_TRACK, 4)
    drawing.attach("GND", GROUND_TRACK, frame.x(TIE_SLOT))


def label_on(frame, name, level, x, y, edge=False):
    """A pin shape over a vertical wire: at the top edge for ports, across the wire elsewhere."""
    if edge:
        frame.box(METAL[level], x - VIA_METAL / 2, y - PIN_LENGTH / 2, x + VIA_METAL / 2, y + PIN_LENGTH / 2, datatype=PIN)
    else:
        frame.box(METAL[level], x - VIA_METAL / 2, y - 0.3, x + VIA_METAL / 2, y + 0.3, datatype=PIN)
    px, py = frame.point(x, y)
    frame.drawing.top.add(gdstk.Label(name, (px, py), layer=METAL[level], texttype=TEXT))


def trickle_wiring(drawing, side, nets):
    """K from each trickle switch out to the side and down to its long device."""
    for index, k_y in enumerate((INNER_K, OUTER_K)):
        source_x = side * (nets[index]["offset"] + SOURCE_SLOT)
        line_x = side * K_LINES[index]
        drawing.vertical(2, source_x, k_y - VIA_METAL / 2, TRICKLE_SWITCH_ROW + 0.25)
        drawing.horizontal(2, k_y, source_x - side * VIA_METAL / 2, line_x + side * STRAP / 2)
        drain_y = TRICKLE_BOTTOM - 0.45
        drain_x = side * (TRICKLE_X[index] - 0.25)
        low = drain_y if index == 1 else TRICKLE_BOTTOM - 1.5
        drawing.vertical(2, line_x, low - VIA_METAL / 2, k_y + VIA_METAL / 2, width=STRAP)
        drawing.vertical(2, drain_x, low - VIA_METAL / 2, drain_y)
        drawing.horizontal(2, low, line_x, drain_x, width=STRAP)
        drawing.label(nets[index]["k"], 2, side * (K_LINES[index] - STRAP / 2), k_y - 0.25,
                      side * (K_LINES[index] + STRAP / 2), k_y + 0.25)


def trickle_devices(drawing, cells, side):
    for x in TRICKLE_X:
        device = Frame(drawing, (0, 0), mirror(side)).inner((x, TRICKLE_BOTTOM), TURN)
        device.place(cells["trickle"])
        gate = VCC_TRACK - TRICKLE_BOTTOM
        device.box(GATPOLY, gate - 0.2, -0.83, gate + 0.2, -0.18)
        device.square(CONT, gate, -0.5, CONTACT)
        device.stack(gate, -0.5, 1, 4)
        drawing.attach("VCC", VCC_TRACK, device.point(gate, -0.5)[0])
        device.box(METAL[1], -0.8, -0.1, 0.23, 0.6)
        device.stack(-0.45, 0.25, 1, 2)
        device.box(METAL[1], TRICKLE_LENGTH - 0.23, -0.1, TRICKLE_LENGTH + 0.8, 0.6)
        device.stack(TRICKLE_LENGTH + 0.45, 0.25, 1, 3)
    drawing.horizontal(3, TRICKLE_SOURCE, side * GND_RISER, side * (max(TRICKLE_X) + 0.1))


def tail_switches(drawing, cells):
    """Both tail switches lie along the tail row, fingers horizontal, gates joined at the left end."""
    drains = {}
    for name, y0 in (("TR", LOWER_SWITCH), ("TP", UPPER_SWITCH)):
        drawing.top.add(gdstk.Reference(cells["tail_switch"], (SWITCH_HALF, y0), rotation=math.pi / 2))
        for kind, centres in SWITCH_STRIPS.items():
            for centre in centres:
                y = y0 + centre
                reach = SWITCH_HALF + 1.2 if kind == "source" else SWITCH_HALF - 0.2
                drawing.horizontal(1, y, -SWITCH_HALF, SWITCH_HALF, width=STRAP)
                drawing.horizontal(2, y, -reach, reach, width=STRAP)
                for step in range(35):
                    drawing.square(VIA[1], -17.0 + step, y, VIA_CUT)
        drains[name] = y0 + SWITCH_STRIPS["drain"][0]

        # gates
        for low, high in SWITCH_FINGERS:
            drawing.box(GATPOLY, -SWITCH_HALF - 0.18, y0 + low, SWITCH_GATE - 0.35, y0 + high)
        drawing.box(GATPOLY, SWITCH_GATE - 0.35, y0 + SWITCH_FINGERS[0][0], SWITCH_GATE + 0.35, y0 + SWITCH_FINGERS[1][1])
        drawing.square(CONT, SWITCH_GATE, drains[name], CONTACT)
        drawing.stack(SWITCH_GATE, drains[name], 1, 3)

    # one thick-oxide box over both, since they sit closer than its spacing
    drawing.box(THICK_OXIDE, -SWITCH_HALF - 0.52, LOWER_SWITCH - 0.27, SWITCH_HALF + 0.52, UPPER_SWITCH + 2.23)
    drawing.vertical(3, SWITCH_GATE, drains["TR"], drains["TP"])
    drawing.horizontal(4, drains["TP"], -EDGE, SWITCH_GATE + VIA_METAL / 2, width=TRACK)
    drawing.stack(SWITCH_GATE, drains["TP"], 3, 4)
    drawing.label("VTS", 4, -EDGE, drains["TP"] - TRACK / 2, -EDGE + PIN_LENGTH, drains["TP"] + TRACK / 2)

    # sources to the ground rail at both ends
    for side in (-1, 1):
        drawing.vertical(2, side * (SWITCH_HALF + 0.85), GND_RAIL - 0.5, UPPER_SWITCH + 2.06)

    # The risers' ties are over 20 um from the middle of the switches (LU.b): one more on the axis.
    drawing.tie(0, SWITCH_TIE, 2)
    drawing.vertical(2, 0, GND_RAIL, SWITCH_TIE)
    return drains


def inputs(drawing):
    """Each input runs on the low track in its own half and the high track in the other, and
    the two change tracks at the axis, INP under on Metal3 and INN over on Metal5."""
    for net, level, start, end in (("INP", 3, INPUT_HIGH, INPUT_LOW), ("INN", 5, INPUT_LOW, INPUT_HIGH)):
        low, high = (3, 4) if level == 3 else (4, 5)
        drawing.stack(-CROSSOVER, start, low, high)
        drawing.vertical(level, -CROSSOVER, min(start, INPUT_MIDDLE), max(start, INPUT_MIDDLE))
        drawing.horizontal(level, INPUT_MIDDLE, -CROSSOVER - VIA_METAL / 2, CROSSOVER + VIA_METAL / 2)
        drawing.vertical(level, CROSSOVER, min(end, INPUT_MIDDLE), max(end, INPUT_MIDDLE))
        drawing.stack(CROSSOVER, end, low, high)
        drawing.attach(net, start, -CROSSOVER)
        drawing.attach(net, end, CROSSOVER)

    # pins on the bottom edge, each under the low track of its own half
    for net, side in (("INN", -1), ("INP", 1)):
        x = side * INPUT_RISER
        drawing.vertical(3, x, 0, INPUT_LOW)
        drawing.stack(x, INPUT_LOW, 3, 4)
        drawing.attach(net, INPUT_LOW, x)
        drawing.label(net, 3, x - VIA_METAL / 2, 0, x + VIA_METAL / 2, PIN_LENGTH)


def dummies(drawing, cells, side):
    frame = Frame(drawing, (side * DUMMY, 0), mirror(side))
    reach = GND_RISER - DUMMY
    for cell, row, length in (("tail_resistor", TAIL_ROW, TAIL_LENGTH), ("load_resistor", LOAD_ROW, LOAD_LENGTH)):
        frame.place(cells[cell], (-RESISTOR_WIDTH / 2, row))
        for y in (row - TERMINAL, row + length + TERMINAL):
            frame.box(METAL[1], 1.5, y - 0.15, reach, y + 0.15)
            frame.stack(reach, y, 1, 3)


def common_resistor(drawing, cells):
    """VCC to VRC, above the right dummy load. Both ends are taken out on the far side, away
    from the B line of the outer column."""
    frame = Frame(drawing, (DUMMY, 0))
    frame.place(cells["common_resistor"], (-RESISTOR_WIDTH / 2, COMMON_ROW))
    for y, x, track, name in ((COMMON_ROW - TERMINAL, COMMON_SLOTS[0], VRC_TRACK, "VRC"),
                              (COMMON_ROW + COMMON_LENGTH + TERMINAL, COMMON_SLOTS[1], VCC_TRACK, "VCC")):
        frame.box(METAL[1], 1.5, y - 0.15, x + VIA_METAL / 2, y + 0.15)
        frame.stack(x, y, 1, 3)
        frame.vertical(3, x, track, y)
        frame.stack(x, track, 3, 4)
        drawing.attach(name, track, frame.x(x))

    # VRC runs out to the left as far, so every B line crosses it once
    drawing.attach("VRC", VRC_TRACK, -frame.x(COMMON_SLOTS[0]))


def ground(drawing):
    # Pins on the rail let the tail current leave at the bottom edge rather than up the risers.
    drawing.horizontal(2, GND_RAIL, -GND_RISER - VIA_METAL / 2, GND_RISER + VIA_METAL / 2, width=1.0)
    for side in (-1, 1):
        x = side * GND_RISER
        inboard = side * (GND_RISER - VIA_METAL / 2)
        drawing.label("GND", 2, inboard, GND_RAIL - 0.5, inboard - side * PIN_LENGTH, GND_RAIL + 0.5)
        drawing.stack(x, GND_RAIL, 2, 3)
        drawing.vertical(3, x, GND_RAIL, TRICKLE_SOURCE + VIA_METAL / 2)
        drawing.stack(x, GROUND_STRIP, 3, 5)
        drawing.stack(x, GROUND_TRACK, 3, 4)
        drawing.attach("GND", GROUND_TRACK, x)
        for y in RISER_TIES:
            drawing.tie(x, y, 3)
        for y in (Q1_ROW, Q2_ROW):
            drawing.tie(side * ROW_END_TIE, y, 3)
            drawing.horizontal(3, y, side * ROW_END_TIE, x)
        drawing.label("GND", 5, side * EDGE, GROUND_STRIP - 0.4, side * (EDGE - PIN_LENGTH), GROUND_STRIP + 0.4)

    # ground strip across the top, with its pins at both ends
    drawing.horizontal(5, GROUND_STRIP, -EDGE, EDGE, width=1.0)


def bias_and_supply_pins(drawing):
    for net, x in BIAS_RISERS.items():
        y = VCB_TRACK if net == "VCB" else VCBR_TRACK
        drawing.stack(x, y, 3, 4)
        drawing.attach(net, y, x)
        drawing.vertical(3, x, y, TOP)
        drawing.label(net, 3, x - VIA_METAL / 2, TOP - PIN_LENGTH, x + VIA_METAL / 2, TOP)
    for side in (-1, 1):
        drawing.attach("VCC", VCC_TRACK, side * EDGE)
        drawing.label("VCC", 4, side * EDGE, VCC_TRACK - TRACK / 2, side * (EDGE - PIN_LENGTH), VCC_TRACK + TRACK / 2)
        drawing.attach("ENB", ENB_TRACK, side * EDGE)
        drawing.label("ENB", 4, side * EDGE, ENB_TRACK - TRACK / 2, side * (EDGE - PIN_LENGTH), ENB_TRACK + TRACK / 2)


def draw_tracks(drawing):
    for (name, y), xs in drawing.tracks.items():
        low = max(min(xs) - TRACK / 2, -EDGE)
        high = min(max(xs) + TRACK / 2, EDGE)
        drawing.horizontal(4, y, low, high, width=TRACK)


def main():
    drawing = Drawing()
    cells = kit_devices(drawing.library)

    drains = tail_switches(drawing, cells)
    for side in (-1, 1):
        nets = columns(side)
        for entry in nets:
            column(drawing, cells, side, entry, drains[entry["tail"]])
        dummies(drawing, cells, side)
        trickle_devices(drawing, cells, side)
        trickle_wiring(drawing, side, nets)
    common_resistor(drawing, cells)
    inputs(drawing)
    ground(drawing)
    bias_and_supply_pins(drawing)
    draw_tracks(drawing)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
