"""Drawing of lo_core: the polyphase filter in the middle, the four drivers around it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

from layers import LABEL_DATATYPE, LAYERS, METALS, VIAS

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# element sizes of ip/ppf2.sp, um
UNIT = {"w": 1.0, "l": 27.8}
SERIES = {1: 4.2, 2: 8.2}
CAP = {1: 7.895, 2: 5.685}

# Resistor array: two rows of vertical units about the channel at y = 0,
# row T above it and row B below, slots 2 um apart. Each phase is one path
# of ten units, its R1 and then its R2, listed for phase 0 by slot and row
# from the filter input. The other phases are its mirror images: 180 about
# x = 0, 90 about the channel and 270 about both, so all four resistors of
# a section carry the same wiring. The units of each section of a phase
# lie on both sides of both axes. Their centroid is 0.2 um off x = 0 and,
# with five units a resistor, a tenth of a row (3.4 um) off the channel:
# below it for the I pair and above it for the Q pair.
PITCH = 2.0
PATH = ((-7.5, "T"), (-2.5, "T"), (-0.5, "B"), (4.5, "B"), (5.5, "B"),
        (8.5, "B"), (6.5, "B"), (-1.5, "B"), (-3.5, "T"), (-9.5, "T"))
DUMMY_SLOT = 10.5
PHASES = {0: (1, 1), 180: (-1, 1), 90: (1, -1), 270: (-1, -1)}

# Links between successive units. Edge links run on tracks beyond the
# outer heads, given for phase 0 and for its x mirror: the mirror of a
# link across x = 0 cannot share its track. Odd tracks are Metal2, even
# ones Metal3, 1 um apart: with all of them on Metal2 0.7 um apart, the
# links of neighbouring phases coupled enough to move the filter 0.8 deg
# off quadrature. Crossings pass through the channel at the given
# height, on Metal2 for the I pair and on Metal3 for the Q pair where they
# cross; a bar joins adjacent heads, a skip hops one head on Metal2. The
# link after R1 is the mid node.
LINKS = (("edge", (1, 2)), ("cross", 0.8), ("edge", (1, 2)), ("bar", None), ("edge", (1, 2)),
         ("skip", -1.4), ("edge", (4, 3)), ("cross", -1.6), ("edge", (4, 3)))
MID = 4
TRACK = 1.0

# heights in the upper half; the lower half mirrors them
HEAD = 0.2
CHANNEL = 3.0
LOW = CHANNEL - HEAD
HIGH = CHANNEL + UNIT["l"] + HEAD
SERIES2_Y = HIGH + 5.2
SHIELDS = (HIGH + 6.0, HIGH + 9.6)
LANES = (HIGH + 7.4, HIGH + 8.2, HIGH + 10.6, HIGH + 11.4)
SERIES1_Y = HIGH + 12.6
CAP1_Y = HIGH + 13.8
TOP = CAP1_Y + CAP[1] + 1.4
OUT_Y = 1.0

# columns: substrate ties, capacitors, feeds, pins
TIE = 23.0
CAP1_X = 21.8
SERIES1_X = 26.9
CAP2_X = 28.6
CAP2_Y = 2.8
CAP2_TAP = 10.6
FEED = 33.0
EDGE = 34.0

def repeated(name, count, device):
    return {f"{name}_{k}": device for k in range(1, count + 1)}


# Devices of ip/lo_driver.sp, one entry for each instance. MOS: model,
# drain, gate, source, w, l and fingers. cap_cmim: top plate, bottom plate,
# side. rhigh: its two ends and l, at w = 0.5 um.
MOS = {
    **repeated("mp1", 12, ("pmos", "stage1", "pgate1", "vdd", 1.0, 0.2, 2)),
    **repeated("mn1", 2, ("nmos", "stage1", "ngate1", "vss", 3.0, 0.13, 2)),
    **repeated("mp2", 12, ("pmos", "stage2", "pgate2", "vdd", 1.0, 0.2, 2)),
    **repeated("mn2", 2, ("nmos", "stage2", "ngate2", "vss", 3.0, 0.13, 2)),
    **repeated("mp3", 9, ("pmos", "stage3", "pgate3", "vdd", 2.0, 0.2, 2)),
    "mn3": ("nmos", "stage3", "ngate3", "vss", 9.0, 0.13, 6),
    "pd_p": ("pmos", "pdb", "pd", "vdd", 1.0, 0.13, 1),
    "pd_n": ("nmos", "pdb", "pd", "vss", 2.0, 0.13, 1),
    "sleep1": ("nmos", "stage1", "pd", "vss", 0.5, 0.13, 1),
    "sleep2": ("nmos", "stage2", "pd", "vss", 0.5, 0.13, 1),
    "sleep3": ("nmos", "stage3", "pd", "vss", 0.5, 0.13, 1),
    "sleep_square": ("pmos", "square", "pdb", "vdd", 4.0, 0.13, 2),
    "trip_p": ("pmos", "trip", "trip", "vdd", 1.0, 0.13, 1),
    "trip_n": ("nmos", "trip", "trip", "footer", 0.625, 0.16, 1),
    "footer": ("nmos", "footer", "pdb", "vss", 4.0, 0.13, 2),
    "pullup": ("pmos", "trip", "pdb", "vdd", 1.0, 0.13, 1),
    **repeated("inv1_p", 12, ("pmos", "inverted1", "square", "vdd", 1.0, 0.13, 2)),
    "inv1_n": ("nmos", "inverted1", "square", "vss", 7.5, 0.16, 4),
    **repeated("inv2_p", 8, ("pmos", "inverted2", "inverted1", "vdd", 2.0, 0.13, 2)),
    "inv2_n": ("nmos", "inverted2", "inverted1", "vss", 8.0, 0.13, 4),
    **repeated("inv3_p", 11, ("pmos", "out", "inverted2", "vdd", 4.0, 0.13, 2)),
    "inv3_n": ("nmos", "out", "inverted2", "vss", 16.0, 0.13, 8),
}
CAPS = {
    "couple_n1": ("in", "ngate1", 6.32),
    "couple_p1": ("in", "pgate1", 6.32),
    "couple_n2": ("stage1", "ngate2", 6.32),
    "couple_p2": ("stage1", "pgate2", 6.32),
    "couple_n3": ("stage2", "ngate3", 8.16),
    "couple_p3": ("stage2", "pgate3", 8.16),
    "couple_trip": ("stage3", "square", 10.0),
}
RESISTORS = {
    "bias_p1": ("vbp", "pgate1", 33.8),
    "bias_n1": ("stage1", "ngate1", 33.8),
    "bias_p2": ("vbp", "pgate2", 33.8),
    "bias_n2": ("stage2", "ngate2", 33.8),
    "bias_p3": ("vbp", "pgate3", 33.8),
    "bias_n3": ("stage3", "ngate3", 33.8),
    "bias_trip": ("trip", "square", 33.8),
}

# Driver floorplan, in the cell's own frame with the input on the right
# and the axis between the I and Q drivers below y = 0. Columns from the
# right: the three gain stages, the trip-point replica with the first
# inverter, and the two output inverters. Each gain stage has its two
# coupling caps stacked at the bottom and the input's via stack to their
# top plates on the right. An NMOS row, two PMOS rows in one NWell and the
# rhigh units lie above every column; a PMOS of many units is drawn as two
# halves, one in each PMOS row, with their drains in line.
#
#   y 39-58  rhigh units, heads at the bottom       vbp rail (Metal2)
#   y 33-38  upper PMOS row and its vdd rail
#   y 27-33  lower PMOS row, ntap and vdd rail
#   y 22-27  NMOS row, ptap and vss rail            pd rail (Metal2)
#   y  0-21  coupling caps: lower p, upper n        trip cap
#            | inv3  inv2 | trip, inv1 | stage 3 | stage 2 | stage 1 | <- in
ACTIVE_GAP = 0.21
STACK_X = 2.2
CAP_Y = 0.6
CAP_GAP = 1.0
TAB_Y = 21.2
PD_Y = 22.0
TOPS = {"nmos": 25.0, "pmos": 30.6, "upper": 35.4}
RAIL = {row: (top + 0.75, top + 2.05) for row, top in TOPS.items()}
NWELL = (27.5, 37.9)
INVERTED1_Y = 27.3
JOG_Y = 38.3
VBP_Y = 38.7
RES_Y = 39.6
RES_UNIT = 16.9
RES_PITCH = 0.68
RES_APART = 1.4
HEAD_Y = RES_Y - 0.28
IN_Y = 1.5
EXIT_Y = 24.2

# column widths from the output; a gain column is its caps and their stack
COLUMNS = {"inverters": 16.9, "trip": 18.0, 3: 12.36, 2: 10.52, 1: 10.52}
COLUMN_X = {name: sum(list(COLUMNS.values())[:k]) for k, name in enumerate(COLUMNS)}
WIDTH = sum(COLUMNS.values())
HEIGHT = RES_Y + RES_UNIT + 1.6

# Placement of the drivers in lo_core: the cells sit GAP_Y off the axis
# and DRIVER_GAP beyond the filter's edge; the supply and bias buses are
# rings outside them, in this order outward, at BUS_PITCH. The vdd ring
# runs between pd and vbp: side by side they coupled 61 fF, and pd's rising
# edge lifted vbp by 0.15 V in every driver at once, which kicked all four
# first inverters below their trip points on the way into power-down.
DRIVER_GAP = 3.0
GAP_Y = 2.5
EXIT = 9.0
AXIS = 0.0
BUSES = ("vss", "pd", "vdd", "vbp")
BUS_PITCH = 1.6
BUS_WIDTH = 1.0
BUS_INSET = 1.6


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


# wires run between centre points and end half a width beyond them
def hwire(cell, layer, x0, x1, y, width=0.2):
    x0, x1 = min(x0, x1), max(x0, x1)
    box(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.2):
    y0, y1 = min(y0, y1), max(y0, y1)
    box(cell, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def on_grid(value, grid=0.005):
    return round(value / grid) * grid


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=LABEL_DATATYPE))


# via cuts and the metal pads around them; pads meet the minimum areas
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD = {"Metal1": 0.31, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39,
       "TopMetal1": 1.64, "TopMetal2": 2.0}
STACK = METALS + ("TopMetal2",)
CUTS = VIAS + ("TopVia2",)


def via(cell, x, y, bottom, top):
    low, high = STACK.index(bottom), STACK.index(top)
    for level in range(low, high):
        cut = CUT[CUTS[level]]
        box(cell, CUTS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    for level in range(low, high + 1):
        pad = PAD[STACK[level]]
        if STACK[level] == "Metal5" and high > level:
            pad = 0.62
        if STACK[level] == "TopMetal1" and high > level:
            pad = 1.9
        box(cell, STACK[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def kit_cells():
    """The kit's device cells, exported from its KLayout PCells."""
    request = {
        "rsil_unit": ["rsil", {"w": f"{UNIT['w']}u", "l": f"{UNIT['l']}u"}],
        "rsil_series1": ["rsil", {"w": f"{UNIT['w']}u", "l": f"{SERIES[1]}u"}],
        "rsil_series2": ["rsil", {"w": f"{UNIT['w']}u", "l": f"{SERIES[2]}u"}],
        "cmim_section1": ["cmim", {"w": f"{CAP[1]}u", "l": f"{CAP[1]}u"}],
        "cmim_section2": ["cmim", {"w": f"{CAP[2]}u", "l": f"{CAP[2]}u"}],
        "ptap": ["ptap1", {"w": "1u", "l": f"{2 * SHIELDS[1] + 1.0:.3f}u"}],
        "rhigh_unit": ["rhigh", {"w": "0.5u", "l": f"{RES_UNIT}u", "b": 0}],
        "ptap_row": ["ptap1", {"w": f"{WIDTH - 0.6:.3f}u", "l": "1u"}],
        "ntap_row": ["ntap1", {"w": f"{WIDTH - 0.6:.3f}u", "l": "1u"}],
    }
    for _, _, side in CAPS.values():
        request[f"cmim_{side:g}"] = ["cmim", {"w": f"{side}u", "l": f"{side}u"}]
    for name in groups():
        model, _, _, _, w, length, total = group(name)
        finger = w / total
        for fingers in {1, total, total // 2} - {0}:
            request[mos_cell(model, finger, length, fingers)] = [
                model, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}]
    library = OUT / "kit_cells.gds"
    OUT.mkdir(parents=True, exist_ok=True)
    subprocess.run([os.environ["PYTHON_EXE"], str(Path(__file__).with_name("pcells.py")),
                    str(library)], input=json.dumps(request), text=True, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}


def levels():
    """Head level at the start of each unit of the path and after its last: 2 top, 1 channel, 0 bottom."""
    level, out = 1, [1]
    for _, row in PATH:
        level = ({1, 2} if row == "T" else {0, 1}).difference({level}).pop()
        out.append(level)
    return out


def head_y(row, level):
    return {("T", 1): LOW, ("T", 2): HIGH, ("B", 1): -LOW, ("B", 0): -HIGH}[(row, level)]


class Pen:
    """Draws geometry given in phase 0's frame for one phase, with the Q pair's crossings on Metal3."""

    def __init__(self, cell, phase):
        self.cell = cell
        self.sx, self.sy = PHASES[phase]
        self.cross = "Metal2" if self.sy > 0 else "Metal3"

    def layer(self, name):
        return self.cross if name == "cross" else name

    def hwire(self, layer, x0, x1, y, width=0.2):
        hwire(self.cell, self.layer(layer), self.sx * x0, self.sx * x1, self.sy * y, width)

    def vwire(self, layer, x, y0, y1, width=0.2):
        vwire(self.cell, self.layer(layer), self.sx * x, self.sy * y0, self.sy * y1, width)

    def via(self, x, y, bottom, top):
        via(self.cell, self.sx * x, self.sy * y, self.layer(bottom), self.layer(top))

    def place(self, kit_cell, x, y, rotation):
        """A kit cell by its origin, mirrored with the phase."""
        turn, flip = rotation, False
        if self.sy < 0:
            flip, turn = not flip, -turn
        if self.sx < 0:
            flip, turn = not flip, math.pi - turn
        self.cell.add(gdstk.Reference(kit_cell, (self.sx * x, self.sy * y), rotation=turn, x_reflection=flip))


def units(cell, kit):
    """Forty units, a dummy at each end of each row, and the substrate ties beside them."""
    for sx, sy in PHASES.values():
        for slot, row in PATH:
            up = (row == "T") == (sy > 0)
            y = CHANNEL if up else -CHANNEL - UNIT["l"]
            cell.add(gdstk.Reference(kit["rsil_unit"], (sx * slot * PITCH - UNIT["w"] / 2, y)))
    for side in (-1, 1):
        x = side * DUMMY_SLOT * PITCH
        for y in (CHANNEL, -CHANNEL - UNIT["l"]):
            cell.add(gdstk.Reference(kit["rsil_unit"], (x - UNIT["w"] / 2, y)))
        for y in (LOW, HIGH, -LOW, -HIGH):
            hwire(cell, "Metal1", x, side * TIE, y, 0.26)
        cell.add(gdstk.Reference(kit["ptap"], (side * TIE - 0.5, -SHIELDS[1] - 0.5)))


def links(pen):
    """Phase 0's nine links, drawn for the pen's phase."""
    level = levels()
    for k, (kind, spec) in enumerate(LINKS):
        (s0, r0), (s1, r1) = PATH[k], PATH[k + 1]
        x0, x1 = s0 * PITCH, s1 * PITCH
        y0, y1 = head_y(r0, level[k + 1]), head_y(r1, level[k + 1])
        if kind == "edge":
            track = spec[0] if pen.sx > 0 else spec[1]
            y = y0 + math.copysign(TRACK * track, y0)
            metal = "Metal2" if track % 2 else "Metal3"
            for x in (x0, x1):
                pen.vwire("Metal1", x, y0, y)
                pen.via(x, y, "Metal1", metal)
            pen.hwire(metal, x0, x1, y)
        elif kind == "cross":
            for x, y_head in ((x0, y0), (x1, y1)):
                pen.via(x, y_head, "Metal1", "cross")
                pen.vwire("cross", x, y_head, spec)
            pen.hwire("cross", x0, x1, spec)
        elif kind == "bar":
            pen.hwire("Metal1", x0, x1, y0, 0.26)
        else:
            for x in (x0, x1):
                pen.via(x, y0, "Metal1", "Metal2")
                pen.vwire("Metal2", x, y0, spec)
            pen.hwire("Metal2", x0, x1, spec)


def mid_track(pen):
    """Ends of the mid node's track (the end nearer x = 0 first), its height and metal."""
    level = levels()
    (s0, r0), (s1, _) = PATH[MID], PATH[MID + 1]
    inner, outer = sorted((s0 * PITCH, s1 * PITCH), key=abs)
    y_head = head_y(r0, level[MID + 1])
    track = LINKS[MID][1][0] if pen.sx > 0 else LINKS[MID][1][1]
    return inner, outer, y_head + math.copysign(TRACK * track, y_head), "Metal2" if track % 2 else "Metal3"


def series(pen, kit, section, x, y, toward):
    """A horizontal series rsil with a head at x, running toward -x or +x; returns its far head."""
    length = SERIES[section]
    name = f"rsil_series{section}"
    if toward < 0:
        pen.place(kit[name], x - HEAD, y - UNIT["w"] / 2, math.pi / 2)
    else:
        pen.place(kit[name], x + HEAD, y + UNIT["w"] / 2, -math.pi / 2)
    return x + toward * (length + 2 * HEAD)


def capacitor(cell, kit, section, x, y):
    """A MIM capacitor centred on x with its MIM from y upward; returns its top plate's box."""
    name = f"cmim_section{section}"
    side = CAP[section]
    x0, y0 = on_grid(x - side / 2), on_grid(y)
    cell.add(gdstk.Reference(kit[name], (x0, y0)))
    layer, datatype = LAYERS["TopMetal1"]
    (left, bottom), (right, top) = kit[name].get_polygons(layer=layer, datatype=datatype)[0].bounding_box()
    return x0 + left, y0 + bottom, x0 + right, y0 + top


def output(pen, kit):
    """Output from the last unit along the channel to the edge, under its section 2 capacitor."""
    x, y = PATH[-1][0] * PITCH, LOW
    pen.via(x, y, "Metal1", "Metal2")
    pen.vwire("Metal2", x, y, OUT_Y)
    pen.via(x, OUT_Y, "Metal2", "Metal3")
    pen.hwire("Metal3", x, -EDGE, OUT_Y)
    pen.via(-CAP2_X, OUT_Y, "Metal3", "Metal5")
    pen.vwire("Metal5", -CAP2_X, OUT_Y, CAP2_Y, 0.62)
    bottom = CAP2_Y + 0.6 if pen.sy > 0 else -CAP2_Y - 0.6 - CAP[2]
    plate = capacitor(pen.cell, kit, 2, -pen.sx * CAP2_X, bottom)

    # top plate up to the tap of its feed
    pen.via(-CAP2_X, CAP2_TAP, "Metal4", "TopMetal1")
    inner = plate[3] if pen.sy > 0 else plate[1]
    x = -pen.sx * CAP2_X
    box(pen.cell, "TopMetal1", x - 0.82, pen.sy * CAP2_TAP, x + 0.82, inner - pen.sy * 0.5)


def mid_node(pen, kit):
    """Mid node: its capacitor off the track's outer end, its section 2 series rsil off the inner end."""
    inner, outer, y, _ = mid_track(pen)
    side = math.copysign(1, y)

    # section 1 capacitor, bottom plate on the mid node
    pen.via(outer, y, "Metal1", "Metal5")
    pen.vwire("Metal5", outer, y, side * (CAP1_Y - 0.3), 0.62)
    bottom = CAP1_Y if pen.sy * side > 0 else -CAP1_Y - CAP[1]
    plate = capacitor(pen.cell, kit, 1, pen.sx * CAP1_X, bottom)

    # its series rsil beyond the plate, joined to the top plate on TopMetal1
    far_1 = series(pen, kit, 1, SERIES1_X, side * SERIES1_Y, 1)
    pen.via(SERIES1_X, side * SERIES1_Y, "Metal1", "TopMetal1")
    edge = plate[2] if pen.sx > 0 else plate[0]
    box(pen.cell, "TopMetal1", edge - pen.sx * 1.0, (plate[1] + plate[3]) / 2,
        pen.sx * (SERIES1_X + 0.95), pen.sy * side * SERIES1_Y)

    # section 2 series rsil toward x = 0
    pen.vwire("Metal1", inner, y, side * SERIES2_Y)
    return far_1, series(pen, kit, 2, inner, side * SERIES2_Y, -1), side


def lane_route(cell, x0, y0, lane, x1, y1):
    """Metal4 from (x0, y0) to a Metal3 lane, along it to x1, and Metal4 on to (x1, y1)."""
    vwire(cell, "Metal4", x0, y0, lane)
    via(cell, x0, lane, "Metal3", "Metal4")
    hwire(cell, "Metal3", x0, x1, lane)
    via(cell, x1, lane, "Metal3", "Metal4")
    vwire(cell, "Metal4", x1, lane, y1)


# Each mid node feeds the section 2 capacitor of the phase 90 behind it.
# The feeds of the Q mid nodes cross to the far side of the filter, those
# of the I mid nodes stay on their own side and carry a stub of the
# difference in length: lane of each feed, and whether it gets the stub.
FEEDS = {90: (0, False), 270: (1, False), 180: (0, True), 0: (1, True)}


def feed(cell, phase, far, side):
    """Feed from the far head of a mid node's section 2 series rsil to its capacitor's tap."""
    sx, sy = PHASES[phase]
    tx, ty = PHASES[(phase - 90) % 360]
    lane, short = FEEDS[phase]
    x0, y0 = sx * far, sy * side * SERIES2_Y
    via(cell, x0, y0, "Metal1", "Metal4")
    lane_route(cell, x0, y0, sy * side * LANES[lane], -tx * FEED, ty * CAP2_TAP)
    hwire(cell, "Metal4", -tx * FEED, -tx * CAP2_X, ty * CAP2_TAP)
    if short:
        vwire(cell, "Metal4", x0, y0, y0 + sy * side * 2 * abs(far))


def filter_input(cell, phase, far):
    """Input riser over the first unit, and its run to the section 1 series rsil that it feeds."""
    sx, sy = PHASES[phase]
    x = sx * PATH[0][0] * PITCH
    fx, _ = PHASES[(phase + 270) % 360]

    # the two lower inputs cross to the far capacitors, so q_n takes the outer lane
    lane = LANES[2] if sy > 0 or sx > 0 else LANES[3]
    via(cell, x, sy * LOW, "Metal1", "Metal4")
    lane_route(cell, x, sy * LOW, sy * lane, fx * far, sy * SERIES1_Y)
    via(cell, fx * far, sy * SERIES1_Y, "Metal1", "Metal4")
    return x, sy * lane


def shields(cell):
    """Grounded lines between the I and Q outputs, between their capacitors, and between feeds and inputs."""
    for y in SHIELDS + tuple(-y for y in SHIELDS):
        hwire(cell, "Metal3", -FEED, FEED, y)
        for side in (-1, 1):
            via(cell, side * TIE, y, "Metal1", "Metal3")
    for side in (-1, 1):
        via(cell, side * TIE, 0.0, "Metal1", "Metal5")
        hwire(cell, "Metal3", side * TIE, side * (EDGE - 0.2), 0.0)
        hwire(cell, "Metal5", side * TIE, side * on_grid(CAP2_X + CAP[2] / 2 + 0.6), 0.0, 0.4)


def filter_cell(kit):
    """ppf2 drawn; returns the cell and a point on each net to label."""
    cell = gdstk.Cell("ppf2_drawn")
    units(cell, kit)
    shields(cell)
    pins = {"vss": ("Metal1", -TIE, 0.0)}
    for phase, (sx, sy) in PHASES.items():
        pen = Pen(cell, phase)
        links(pen)
        output(pen, kit)
        far_1, far_2, side = mid_node(pen, kit)
        feed(cell, phase, far_2, side)
        inner, outer, y, metal = mid_track(pen)
        pins[f"m{phase}"] = (metal, sx * (inner + outer) / 2, sy * y)
        pins[f"o{phase}"] = ("Metal3", -sx * (EDGE - 0.3), sy * OUT_Y)

    for phase, net in ((0, "i_p"), (90, "q_p"), (180, "i_n"), (270, "q_n")):
        pins[net] = ("Metal4", *filter_input(cell, phase, far_1))
    return cell, pins


def group(name):
    """A device of MOS, or its repeated units together: model, drain, gate, source, w, l and fingers."""
    members = [device for key, device in MOS.items() if key == name or re.fullmatch(rf"{name}_\d+", key)]
    model, drain, gate, source, _, length, _ = members[0]
    return model, drain, gate, source, sum(m[4] for m in members), length, sum(m[6] for m in members)


def groups():
    return sorted({re.sub(r"_\d+$", "", key) for key in MOS})


# the kit's contacted finger pitch for a gate length
def pitch(length):
    return length + 0.38


def mos_cell(model, finger, length, fingers):
    return f"{model}_{finger:g}_{length:g}_{fingers}"


def dummy(cell, kit, row, model, finger, length, x):
    """One finger beside a matched device, its gate, drain and source on the rail."""
    top = TOPS[row]
    step = pitch(length)
    gate = x + 0.34 + length / 2
    cell.add(gdstk.Reference(kit[mos_cell(model, finger, length, 1)], (x, on_grid(top - finger))))
    box(cell, "GatPoly", gate - 0.15, top + 0.18, gate + 0.15, top + 0.48)
    box(cell, "Cont", gate - 0.08, top + 0.25, gate + 0.08, top + 0.41)
    for column in (x + 0.15, x + 0.15 + step):
        box(cell, "Metal1", column - 0.08, top, column + 0.08, top + 0.3)
    box(cell, "Metal1", x + 0.07, top + 0.23, x + step + 0.23, RAIL[row][0])


def mos(cell, kit, name, x, row=None, fingers=None, first="source", dummies=True):
    """A device by its active's left edge, its top on the row, gate strip below it; returns its terminals."""
    model, _, _, source, w, length, total = group(name)
    finger = w / total
    fingers = fingers or total
    row = row or model
    top = TOPS[row]
    bottom = on_grid(top - finger)
    step = pitch(length)
    width = step * fingers + 0.3
    cell.add(gdstk.Reference(kit[mos_cell(model, finger, length, fingers)], (x, bottom)))
    if dummies:
        dummy(cell, kit, row, model, finger, length, x - ACTIVE_GAP - step - 0.3)
        dummy(cell, kit, row, model, finger, length, x + width + ACTIVE_GAP)

    # gates joined by a poly strip under the active
    gates = [x + 0.34 + length / 2 + step * k for k in range(fingers)]
    gate_y = bottom - 0.34
    box(cell, "GatPoly", gates[0] - 0.15, bottom - 0.5, gates[-1] + 0.15, bottom - 0.18)
    for gate in gates:
        box(cell, "Cont", gate - 0.08, gate_y - 0.08, gate + 0.08, gate_y + 0.08)
    hwire(cell, "Metal1", gates[0], gates[-1], gate_y, 0.26)

    # drains on Metal2, sources up to the rail or to a strip of their own
    columns = [x + 0.15 + step * k for k in range(fingers + 1)]
    sources = columns[0::2] if first == "source" else columns[1::2]
    drains = columns[1::2] if first == "source" else columns[0::2]
    drain_y = on_grid(bottom + min(finger / 2, 0.4))
    for column in drains:
        box(cell, "Metal1", column - 0.145, drain_y - 0.145, column + 0.145, drain_y + 0.145)
        box(cell, "Via1", column - 0.095, drain_y - 0.095, column + 0.095, drain_y + 0.095)
    hwire(cell, "Metal2", drains[0], drains[-1], drain_y, 0.29)
    for column in sources:
        box(cell, "Metal1", column - 0.08, top, column + 0.08, top + 0.3)
    strip_top = RAIL[row][0] if source in ("vss", "vdd") else top + 0.49
    box(cell, "Metal1", sources[0] - 0.08, top + 0.23, sources[-1] + 0.08, strip_top)
    return {"gates": gates, "gate_y": gate_y, "drains": drains, "drain_y": drain_y,
            "sources": sources, "source_y": top + 0.36, "right": x + width + ACTIVE_GAP + step + 0.3}


def halves(cell, kit, name, x):
    """A PMOS of many units as two halves, one in each PMOS row, with their drains in line."""
    fingers = group(name)[6] // 2
    return [mos(cell, kit, name, x, row, fingers) for row in ("pmos", "upper")]


def gate_tap(cell, device, x):
    """The gate strip carried over to x and a via up to the riser there."""
    hwire(cell, "Metal1", x, device["gates"][0 if x < device["gates"][0] else -1], device["gate_y"], 0.26)
    via(cell, x, device["gate_y"], "Metal1", "Metal3")


def drain_tap(cell, device, x):
    hwire(cell, "Metal2", x, device["drains"][0 if x < device["drains"][0] else -1], device["drain_y"], 0.29)
    via(cell, x, device["drain_y"], "Metal2", "Metal3")


def riser(cell, x, heights):
    vwire(cell, "Metal3", x, min(heights), max(heights))


def mim(cell, kit, side, x, y):
    """A MIM by the lower left corner of its bottom plate; returns the top plate's box."""
    name = f"cmim_{side:g}"
    x0, y0 = on_grid(x + 0.6), on_grid(y + 0.6)
    cell.add(gdstk.Reference(kit[name], (x0, y0)))
    layer, datatype = LAYERS["TopMetal1"]
    (left, bottom), (right, top) = kit[name].get_polygons(layer=layer, datatype=datatype)[0].bounding_box()
    return x0 + left, y0 + bottom, x0 + right, y0 + top


def resistor(cell, kit, name, x, spacing=RES_PITCH):
    """A rhigh as series units from x, heads at the bottom; returns the x of its two ends."""
    units = round(RESISTORS[name][2] / RES_UNIT)
    heads = [x + spacing * k for k in range(units)]
    for head in heads:
        cell.add(gdstk.Reference(kit["rhigh_unit"], (head - 0.25, RES_Y)))
    for k in range(units - 1):
        y = RES_Y + RES_UNIT + 0.28 if k % 2 == 0 else HEAD_Y
        hwire(cell, "Metal1", heads[k], heads[k + 1], y, 0.26)
    return heads[0], heads[-1]


def head_tap(cell, x, riser_x, riser_y):
    """A riser from (riser_x, riser_y) up to a resistor head at x, jogging on Metal3 at JOG_Y."""
    vwire(cell, "Metal3", riser_x, riser_y, JOG_Y)
    hwire(cell, "Metal3", riser_x, x, JOG_Y)
    vwire(cell, "Metal3", x, JOG_Y, HEAD_Y)
    via(cell, x, HEAD_Y, "Metal1", "Metal3")


def caps_top(side):
    return CAP_Y + 2 * side + 2.4 + CAP_GAP


CAPS_TOP = max(caps_top(CAPS[f"couple_n{stage}"][2]) for stage in (1, 2, 3))


def stack_y(column):
    """Height of a column's input stack: at the bottom for the filter, else just above its caps."""
    if column == 1:
        return IN_Y
    if column == "trip":
        return CAPS_TOP + 0.9
    return caps_top(CAPS[f"couple_n{column}"][2]) + 0.9


def input_stack(cell, plate, x, y):
    """Via stack from Metal3 to TopMetal1 at (x, y), joined to the nearest corner of a top plate."""
    via(cell, x, y, "Metal3", "TopMetal1")
    corner = min(max(y, plate[1] + 0.82), plate[3] - 0.82)
    box(cell, "TopMetal1", plate[2] - 1.0, min(y, corner) - 0.82, x + 0.82, max(y, corner) + 0.82)


def bridge(cell, lower, upper):
    """TopMetal1 across the gap between two stacked top plates."""
    middle = (lower[0] + lower[2]) / 2
    box(cell, "TopMetal1", middle - 0.9, lower[3] - 0.5, middle + 0.9, upper[1] + 0.5)


def gain_stage(cell, kit, stage, next_y):
    """Gain stage: caps, devices and resistors of one column, its output carried to the next stack."""
    x0 = COLUMN_X[stage]
    side = CAPS[f"couple_n{stage}"][2]
    lower = mim(cell, kit, side, x0, CAP_Y)
    upper = mim(cell, kit, side, x0, CAP_Y + side + 1.2 + CAP_GAP)
    stack_x = x0 + COLUMNS[stage] - STACK_X
    input_stack(cell, lower if stage == 1 else upper, stack_x, stack_y(stage))
    bridge(cell, lower, upper)

    # devices: the PMOS halves from the left, the NMOS with a drain under
    # theirs, the power-down switch left of the NMOS
    p = halves(cell, kit, f"mp{stage}", x0 + 1.89)
    stage_x = p[0]["drains"][1]
    n = mos(cell, kit, f"mn{stage}", stage_x - pitch(group(f"mn{stage}")[5]) - 0.15)
    sleep = mos(cell, kit, f"sleep{stage}", x0 + 0.8, dummies=False)
    pgate_end, vbp_end = resistor(cell, kit, f"bias_p{stage}", x0 + 0.3)
    stage_end, ngate_end = resistor(cell, kit, f"bias_n{stage}", stage_x, RES_APART)
    via(cell, vbp_end, HEAD_Y, "Metal1", "Metal2")
    vwire(cell, "Metal2", vbp_end, HEAD_Y, VBP_Y)

    # pd to the switch gate
    gate_x = sleep["gates"][0]
    vwire(cell, "Metal1", gate_x, sleep["gate_y"], PD_Y)
    via(cell, gate_x, PD_Y, "Metal1", "Metal2")

    # NMOS gate from the upper plate's tab
    ngate_x = n["right"] + 0.6
    vwire(cell, "Metal5", ngate_x, caps_top(side) - 0.6, TAB_Y, 0.62)
    via(cell, ngate_x, TAB_Y, "Metal3", "Metal5")
    gate_tap(cell, n, ngate_x)
    head_tap(cell, ngate_end, ngate_x, TAB_Y)

    # PMOS gates from the lower plate's edge, under the upper cap
    pgate_x = x0 + 0.3
    plate_y = CAP_Y + side + 1.2 - 0.3
    via(cell, pgate_x, plate_y, "Metal3", "Metal5")
    for half in p:
        gate_tap(cell, half, pgate_x)
    head_tap(cell, pgate_end, pgate_x, plate_y)

    # output: drains, the switch and the NMOS resistor, on to the next stack
    for device in (n, sleep, *p):
        drain_tap(cell, device, stage_x)
    head_tap(cell, stage_end, stage_x, next_y)
    via(cell, stage_x, next_y, "Metal3", "Metal4")
    hwire(cell, "Metal4", x0 - STACK_X, stage_x, next_y)


def trip_column(cell, kit):
    """Trip-point replica beside the first inverter, the power-down devices, the trip cap below."""
    x0 = COLUMN_X["trip"]
    x1 = x0 + 1.5
    side = CAPS["couple_trip"][2]
    plate = mim(cell, kit, side, x0, CAPS_TOP - side - 1.2)
    input_stack(cell, plate, x0 + COLUMNS["trip"] - STACK_X, stack_y("trip"))

    # first inverter and its replica side by side, each with dummies
    inv_x = x1 + 1.82
    inv_p = halves(cell, kit, "inv1_p", inv_x)
    inverted_x = inv_p[0]["drains"][0]
    inv_n = mos(cell, kit, "inv1_n", inverted_x - pitch(group("inv1_n")[5]) - 0.15)
    trip_p = mos(cell, kit, "trip_p", x1 + 10.5, first="drain")
    trip_n = mos(cell, kit, "trip_n", x1 + 10.5, first="drain")
    pd_n = mos(cell, kit, "pd_n", x1 + 13.05, dummies=False)
    pd_p = mos(cell, kit, "pd_p", x1 + 13.05, dummies=False)
    footer = mos(cell, kit, "footer", x1 + 14.55, dummies=False)
    pullup = mos(cell, kit, "pullup", x1 + 14.55, first="drain", dummies=False)
    hold = mos(cell, kit, "sleep_square", x0 + 0.5, first="drain", dummies=False)
    # one implant across the gap to the first inverter's dummy (pSD.b)
    hold_right = max(hold["drains"] + hold["sources"]) + 0.15
    dummy_left = inv_x - ACTIVE_GAP - pitch(0.13) - 0.3
    box(cell, "pSD", hold_right - 0.1, TOPS["pmos"] - 0.8, dummy_left + 0.1, TOPS["pmos"] + 0.3)
    trip_x = trip_n["drains"][0]
    square_end, trip_end = resistor(cell, kit, "bias_trip", trip_x - RES_PITCH)

    # square: the cap's tab, both inverter gates, its power-down switch and the resistor
    square_x = x1 + 0.4
    vwire(cell, "Metal5", square_x, CAPS_TOP - 0.6, TAB_Y, 0.62)
    via(cell, square_x, TAB_Y, "Metal3", "Metal5")
    for device in (inv_n, *inv_p):
        gate_tap(cell, device, square_x)
    drain_tap(cell, hold, square_x)

    # its two taps closer than a pad's spacing, so one pad spans both
    for metal in ("Metal2", "Metal3"):
        vwire(cell, metal, square_x, inv_p[0]["gate_y"], hold["drain_y"], 0.39)
    head_tap(cell, square_end, square_x, TAB_Y)

    # inverted1 leaves on Metal4 for the second inverter
    for device in (inv_n, *inv_p):
        drain_tap(cell, device, inverted_x)
    riser(cell, inverted_x, [device["drain_y"] for device in (inv_n, *inv_p)])
    via(cell, inverted_x, INVERTED1_Y, "Metal3", "Metal4")

    # trip: replica drains and gates, the pull-up, the resistor
    for device in (trip_n, trip_p):
        drain_tap(cell, device, trip_x)
        gate_tap(cell, device, trip_x)
    head_tap(cell, trip_end, trip_x, trip_n["gate_y"])
    pullup_x = pullup["drains"][0]
    via(cell, pullup_x, pullup["drain_y"], "Metal2", "Metal3")
    vwire(cell, "Metal3", pullup_x, pullup["drain_y"], JOG_Y)
    hwire(cell, "Metal3", trip_x, pullup_x, JOG_Y)

    # footer to the replica's source
    footer_x = footer["drains"][0]
    source_x = trip_n["sources"][0]
    vwire(cell, "Metal2", footer_x, footer["drain_y"], trip_n["source_y"])
    hwire(cell, "Metal2", source_x, footer_x, trip_n["source_y"])
    via(cell, source_x, trip_n["source_y"], "Metal1", "Metal2")

    # pd to both complement gates, pdb to the footer, pull-up and hold gates
    pd_x = x1 + 12.7
    via(cell, pd_x, PD_Y, "Metal2", "Metal3")
    vwire(cell, "Metal3", pd_x, PD_Y, pd_p["gate_y"])
    gate_tap(cell, pd_n, pd_x)
    gate_tap(cell, pd_p, pd_x)
    pdb_x = x1 + 14.05
    drain_tap(cell, pd_n, pdb_x)
    drain_tap(cell, pd_p, pdb_x)
    gate_tap(cell, footer, pdb_x)
    gate_tap(cell, pullup, pdb_x)
    vwire(cell, "Metal3", pdb_x, footer["gate_y"], pd_p["drain_y"])
    via(cell, pdb_x, pd_p["drain_y"], "Metal3", "Metal4")
    vwire(cell, "Metal4", pdb_x, pd_p["drain_y"], hold["gate_y"])
    hwire(cell, "Metal4", hold["gates"][0], pdb_x, hold["gate_y"])
    via(cell, hold["gates"][0], hold["gate_y"], "Metal1", "Metal4")
    return {"inverted1": inverted_x}


def inverter_column(cell, kit, inverted1):
    """Second and output inverters; returns the output riser."""
    x0 = COLUMN_X["inverters"]
    inv3_n = mos(cell, kit, "inv3_n", x0 + 1.82)
    inv3_p = halves(cell, kit, "inv3_p", x0 + 1.82)
    inv2_n = mos(cell, kit, "inv2_n", x0 + 10.62)
    inv2_p = halves(cell, kit, "inv2_p", x0 + 10.62)

    # inverted1 from the first inverter to all gates of the second
    gate_x = x0 + COLUMNS["inverters"] - 0.4
    for device in (inv2_n, *inv2_p):
        gate_tap(cell, device, gate_x)
    riser(cell, gate_x, [device["gate_y"] for device in (inv2_n, *inv2_p)])
    via(cell, gate_x, INVERTED1_Y, "Metal3", "Metal4")
    hwire(cell, "Metal4", gate_x, inverted1, INVERTED1_Y)

    # inverted2 between the two inverters
    middle_x = x0 + 9.2
    for device in (inv2_n, *inv2_p):
        drain_tap(cell, device, middle_x)
    for device in (inv3_n, *inv3_p):
        gate_tap(cell, device, middle_x)
    riser(cell, middle_x, [device["gate_y"] for device in (inv3_n, *inv3_p)]
          + [device["drain_y"] for device in (inv2_n, *inv2_p)])

    # output riser at the cell's edge
    out_x = x0 + 0.4
    for device in (inv3_n, *inv3_p):
        drain_tap(cell, device, out_x)
    riser(cell, out_x, [device["drain_y"] for device in (inv3_n, *inv3_p)])
    return out_x


def driver_cell(kit):
    """The driver, drawn once and placed four times."""
    cell = gdstk.Cell("lo_driver_drawn")
    box(cell, "prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

    # rails and ties across the cell, the two vdd rails joined at the edge
    for row in TOPS:
        box(cell, "Metal1", 0.0, RAIL[row][0], WIDTH, RAIL[row][1])
    box(cell, "Metal1", 0.0, RAIL["pmos"][0], 0.25, RAIL["upper"][1])
    cell.add(gdstk.Reference(kit["ptap_row"], (0.3, RAIL["nmos"][0] + 0.15)))
    cell.add(gdstk.Reference(kit["ntap_row"], (0.3, RAIL["pmos"][0] + 0.15)))
    box(cell, "NWell", 0.0, NWELL[0], WIDTH, NWELL[1])
    hwire(cell, "Metal2", 0.0, WIDTH, PD_Y, 0.3)
    hwire(cell, "Metal2", 0.0, COLUMN_X[1] + 0.3 + 3 * RES_PITCH, VBP_Y)

    # signal path from the input on the right
    for stage in (1, 2, 3):
        gain_stage(cell, kit, stage, stack_y(stage + 1 if stage < 3 else "trip"))
    trip = trip_column(cell, kit)
    out_x = inverter_column(cell, kit, trip["inverted1"])
    pins = {"in": (COLUMN_X[1] + COLUMNS[1] - STACK_X, IN_Y), "out": (out_x, EXIT_Y),
            "vss": (0.0, sum(RAIL["nmos"]) / 2), "vdd": (0.0, sum(RAIL["pmos"]) / 2),
            "pd": (0.0, PD_Y), "vbp": (0.0, VBP_Y)}
    return cell, pins


def core(kit):
    cell = gdstk.Cell("lo_core")
    drawn, pins = filter_cell(kit)
    cell.add(gdstk.Reference(drawn))

    # four drivers mirrored about x = 0 and about the axis between the I and Q outputs
    driver, taps = driver_cell(kit)
    outer = EDGE + DRIVER_GAP + WIDTH
    bus_x = [outer + BUS_INSET + k * BUS_PITCH for k in range(len(BUSES))]
    bus_y = [max(GAP_Y + HEIGHT, TOP) + BUS_INSET + k * BUS_PITCH for k in range(len(BUSES))]
    for lo, side, sign in (("lo0", -1, 1), ("lo90", -1, -1), ("lo180", 1, 1), ("lo270", 1, -1)):
        cell.add(gdstk.Reference(driver, (side * outer, AXIS + sign * GAP_Y),
                                 rotation=math.pi if side > 0 else 0, x_reflection=(sign < 0) != (side > 0)))

        def place(x, y):
            return side * (outer - x), AXIS + sign * (GAP_Y + y)

        # equal input wires from the filter's outputs
        in_x, in_y = place(*taps["in"])
        hwire(cell, "Metal3", side * EDGE, in_x, AXIS + sign * OUT_Y)
        vwire(cell, "Metal3", in_x, AXIS + sign * OUT_Y, in_y)

        # equal output exits across the buses
        out_x, out_y = place(*taps["out"])
        hwire(cell, "Metal3", out_x, side * (outer + EXIT), out_y)
        label(cell, lo, "Metal3", side * (outer + EXIT - 0.1), out_y)

        # rails out to their buses
        for index, net in enumerate(BUSES):
            layer = "Metal1" if net in ("vss", "vdd") else "Metal2"
            x, y = place(*taps[net])
            hwire(cell, layer, x, side * bus_x[index], y, 1.3 if layer == "Metal1" else 0.3)
            offsets = (-0.35, 0.35) if layer == "Metal1" else (0.0,)
            for offset in offsets:
                via(cell, side * bus_x[index], y + offset, layer, "Metal5")

    # Grounded lines along the axis between the I and Q drivers, on the
    # levels of their input wires, cap plates and top plates: without them
    # the stage nodes of the two drivers coupled 0.2 fF each across the gap.
    for side in (-1, 1):
        hwire(cell, "Metal3", side * (EDGE - 0.2), side * outer, AXIS)
        hwire(cell, "Metal5", side * (EDGE - 2.0), side * bus_x[0], AXIS, 1.0)
        hwire(cell, "TopMetal1", side * (EDGE + 1.0), side * bus_x[0], AXIS, 1.64)
        for x in (EDGE + 1.0, bus_x[0]):
            via(cell, side * x, AXIS, "Metal5", "TopMetal1")

    # buses: rings outside the drivers and over the filter, vss tied to its outer shield
    for index, net in enumerate(BUSES):
        x, y = bus_x[index], bus_y[index]
        for side in (-1, 1):
            vwire(cell, "Metal5", side * x, -y, y, BUS_WIDTH)
            hwire(cell, "Metal5", -x, x, side * y, BUS_WIDTH)
        label(cell, net, "Metal5", -x, AXIS)
    via(cell, 0.0, SHIELDS[1], "Metal3", "Metal5")
    vwire(cell, "Metal5", 0.0, SHIELDS[1], bus_y[0], 0.5)

    # filter nets at lo_core level; the Q inputs sit on the common mode
    names = {net: net for net in pins}
    names.update({"q_p": "cm", "q_n": "cm"})
    for net, (layer, x, y) in pins.items():
        if net == "vss":
            continue
        box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        label(cell, names[net], layer, x, y)
    low = -TOP - 1.0
    for net in ("q_p", "q_n"):
        _, x, y = pins[net]
        vwire(cell, "Metal4", x, y, low)
        via(cell, x, low, "Metal3", "Metal4")
    hwire(cell, "Metal3", pins["q_p"][1], pins["q_n"][1], low)
    return cell


def standalone_filter(kit):
    """ppf2 as its own top cell, for its DRC, LVS and extraction."""
    drawn, pins = filter_cell(kit)
    cell = gdstk.Cell("ppf2")
    cell.add(gdstk.Reference(drawn))
    for net, (layer, x, y) in pins.items():
        box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        label(cell, net, layer, x, y)
    return cell


def standalone_driver(kit):
    """lo_driver as its own top cell, for its DRC, LVS and extraction."""
    driver, taps = driver_cell(kit)
    cell = gdstk.Cell("lo_driver")
    cell.add(gdstk.Reference(driver))
    layers = {"in": "Metal3", "out": "Metal3", "vss": "Metal1", "vdd": "Metal1", "pd": "Metal2", "vbp": "Metal2"}
    for net, (x, y) in taps.items():
        box(cell, layers[net], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        label(cell, net, layers[net], x, y)
    return cell


def write(top):
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / f"{top.name}.gds"))


if __name__ == "__main__":
    kit = kit_cells()
    targets = sys.argv[1:] or ["lo_core", "ppf2"]
    if "ppf2" in targets:
        write(standalone_filter(kit))
    if "lo_driver" in targets:
        write(standalone_driver(kit))
    if "lo_core" in targets:
        write(core(kit))
