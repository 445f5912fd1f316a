"""Drawing of lo_core: the polyphase filter in the middle, the four drivers around it."""

import json
import math
import os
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

# Driver frame in the driver cell's own coordinates: input on the right edge
# near the bottom, output on the left edge. The cell is placed so that the
# input faces the filter; the placeholder reserves the area until it is drawn.
DRIVER = {"width": 60.0, "height": 50.0, "in": (60.0, 1.0), "out": (0.0, 25.0)}
DRIVER_GAP = 6.0
EXIT = 6.0
AXIS = 0.0

# Supply and bias buses on Metal5 beside each driver column and across the
# top, in this order outward from the drivers; the drivers tap them.
BUSES = ("vss", "vdd", "vbp", "pd")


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
    }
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


def driver_cell():
    """The driver, drawn once and placed four times; a placeholder until it is drawn."""
    cell = gdstk.Cell("lo_driver")
    box(cell, "prBoundary", 0.0, 0.0, DRIVER["width"], DRIVER["height"])
    return cell


def core(kit):
    cell = gdstk.Cell("lo_core")
    drawn, pins = filter_cell(kit)
    cell.add(gdstk.Reference(drawn))

    # four drivers mirrored about x = 0 and about the axis between the I and Q outputs
    driver = driver_cell()
    outer = EDGE + DRIVER_GAP + DRIVER["width"]
    for lo, side, sign in (("lo0", -1, 1), ("lo90", -1, -1), ("lo180", 1, 1), ("lo270", 1, -1)):
        cell.add(gdstk.Reference(driver, (side * outer, AXIS + sign), rotation=math.pi if side > 0 else 0,
                                 x_reflection=(sign < 0) != (side > 0)))

        # equal input wires from the filter edge, equal output exits
        pin_x = side * (outer - DRIVER["in"][0])
        hwire(cell, "Metal3", side * EDGE, pin_x, AXIS + sign)
        vwire(cell, "Metal3", pin_x, AXIS + sign, AXIS + sign * (1.0 + DRIVER["in"][1]))
        out_x = side * (outer - DRIVER["out"][0])
        out_y = AXIS + sign * (1.0 + DRIVER["out"][1])
        hwire(cell, "Metal3", out_x, out_x + side * EXIT, out_y)
        label(cell, lo, "Metal3", out_x + side * (EXIT - 0.1), out_y)

    # supply and bias buses clear of the filter, vss tied to its outer shield
    top = max(AXIS + 2.0 + DRIVER["height"] + 2.0, TOP + 3.0)
    for index, net in enumerate(BUSES):
        x = outer + 1.5 + index
        y = top + index
        for side in (-1, 1):
            vwire(cell, "Metal5", side * x, AXIS - 1.0 - DRIVER["height"], y, 0.5)
        hwire(cell, "Metal5", -x, x, y, 0.5)
        label(cell, net, "Metal5", -x, AXIS)
    via(cell, 0.0, SHIELDS[1], "Metal3", "Metal5")
    vwire(cell, "Metal5", 0.0, SHIELDS[1], top, 0.5)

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


def write(top):
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / f"{top.name}.gds"))


if __name__ == "__main__":
    kit = kit_cells()
    targets = sys.argv[1:] or ["lo_core", "ppf2"]
    if "ppf2" in targets:
        write(standalone_filter(kit))
    if "lo_core" in targets:
        write(core(kit))
