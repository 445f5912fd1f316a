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
SERIES = {1: 3.5, 2: 7.8}
CAP = {1: 7.895, 2: 5.685}

# Resistor rows: slots 2 um apart, each phase's five units in chain order
# from the filter input. Each resistor is one block of adjacent units, so
# that its links are short Metal1 bars at the heads. Units of the four
# phases interleaved in one row need links of 10 to 30 um, about 1.7 fF a
# node, which moves the filter 0.6 deg off quadrature at ss_hot. The I and
# Q pairs mirror about slot 0, where both pairs have their centroid.
PITCH = 2.0
CHAINS = {
    0: (-6, -7, -8, -9, -10),
    90: (-5, -4, -3, -2, -1),
    180: (6, 7, 8, 9, 10),
    270: (5, 4, 3, 2, 1),
}
DUMMY_SLOTS = (-11, 0, 11)

# heights in section 1; section 2 is its mirror image about the channel
HEAD = 0.2
BOTTOM_VSS = -3.6
CHANNEL = UNIT["l"] + 3.8
SHIELDS = (0.0, 3.2, 6.4)
MIRROR = 2 * (CHANNEL + 3.2)
M_TRACK = {0: CHANNEL + 1.0, 180: CHANNEL + 2.2, 90: CHANNEL + 4.2, 270: CHANNEL + 5.4}
AXIS = MIRROR - BOTTOM_VSS + 1.0
BOTTOM = -9.0

# side columns, right side (the left one is its mirror image)
INNER_TAP = 23.7
COLUMN = 29.0
STRIP = COLUMN + 7.5
WIRE = {"inner": COLUMN + 10.5, "outer": COLUMN + 12.5}
OUTER_TAP = COLUMN + 11.5
EDGE = COLUMN + 14.5

# capacitors (bottom of the MIM) and series resistors (start of the poly)
C1_Y = {"below": CHANNEL - 1.4 - CAP[1], "above": CHANNEL + 7.8}
C2_Y = {"upper": AXIS + 3.2, "lower": AXIS - 3.2 - CAP[2]}
RS1_Y = C1_Y["below"] - 2.4 - SERIES[1] - HEAD
RS2_Y = AXIS + 3.2 + CAP[2] + 1.8
TOP = RS2_Y + SERIES[2] + 2.0

# Nets of each side: its two outputs, the mid nodes that feed their series
# resistors up the column, and the section 1 capacitors below and above the
# channel with the inputs that feed them.
SIDES = {
    -1: {"upper": "o0", "lower": "o90", "m_outer": "m90", "m_inner": "m180",
         "c1_below": "m0", "c1_above": "m270", "in_inner": "q_p", "in_outer": "i_p"},
    1: {"upper": "o180", "lower": "o270", "m_outer": "m270", "m_inner": "m0",
        "c1_below": "m180", "c1_above": "m90", "in_inner": "q_n", "in_outer": "i_n"},
}
INPUT_RUN = {"in_outer": -5.0, "in_inner": -7.4}

# Driver frame in the driver cell's own coordinates: input on the right edge
# near the bottom, output on the left edge. The cell is placed so that the
# input faces the filter; the placeholder reserves the area until it is drawn.
DRIVER = {"width": 60.0, "height": 50.0, "in": (60.0, 1.0), "out": (0.0, 25.0)}
DRIVER_GAP = 6.0
EXIT = 6.0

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
        "ptap_inner": ["ptap1", {"w": "1u", "l": f"{TOP - BOTTOM - 4.5:.3f}u"}],
        "ptap_outer": ["ptap1", {"w": "1u", "l": f"{TOP - RS1_Y + 2.0:.3f}u"}],
    }
    library = OUT / "kit_cells.gds"
    OUT.mkdir(parents=True, exist_ok=True)
    subprocess.run([os.environ["PYTHON_EXE"], str(Path(__file__).with_name("pcells.py")),
                    str(library)], input=json.dumps(request), text=True, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}


def resistor(cell, kit, name, x, y, flip=False):
    """A vertical rsil with its poly centred on x and starting at y (ending there if flip)."""
    cell.add(gdstk.Reference(kit[name], (x - UNIT["w"] / 2, y), x_reflection=flip))


def section(cell, kit, flip):
    """One resistor row: blocks of five units joined at their heads, and dummies."""
    level = (lambda y: MIRROR - y) if flip else (lambda y: y)
    top_head, bottom_head = level(UNIT["l"] + HEAD), level(-HEAD)
    for slot in sorted({s for chain in CHAINS.values() for s in chain} | set(DUMMY_SLOTS)):
        resistor(cell, kit, "rsil_unit", slot * PITCH, MIRROR if flip else 0.0, flip)

    # odd links above the row, even ones below
    for chain in CHAINS.values():
        for k in range(1, 5):
            head = top_head if k % 2 else bottom_head
            hwire(cell, "Metal1", chain[k - 1] * PITCH, chain[k] * PITCH, head, 0.26)

    # dummies tied to vss: the end ones to the taps, the middle one by stubs
    for side in (-1, 1):
        for head in (top_head, bottom_head):
            hwire(cell, "Metal1", side * 11 * PITCH, side * (INNER_TAP - 0.3), head, 0.26)
    for head, tie in ((top_head, level(CHANNEL)), (bottom_head, level(BOTTOM_VSS))):
        vwire(cell, "Metal1", 0.0, head, tie, 0.16)
        via(cell, 0.0, tie, "Metal1", "Metal2")


def channel(cell):
    """Mid nodes: straps between the sections onto full-width tracks between grounded lines.

    Every mid node gets the same track, so their wire capacitances are equal,
    which leaves quadrature alone; a difference of 1 fF between the I and Q
    pairs moves it 0.05 deg at ss_cold. Coupling within a differential pair
    is harmless too, but 1 fF from m0 to m90 moves it 0.14 deg, so a grounded
    line parts the I pair's tracks from the Q pair's.
    """
    span = COLUMN + 12.5
    for offset in SHIELDS:
        y = CHANNEL + offset
        hwire(cell, "Metal2", -span, span, y)
        for x in (-INNER_TAP, INNER_TAP):
            via(cell, x, y, "Metal1", "Metal2")
    for phase, chain in CHAINS.items():
        x = chain[-1] * PITCH
        vwire(cell, "Metal1", x, UNIT["l"] + HEAD, MIRROR - UNIT["l"] - HEAD, 0.16)
        via(cell, x, M_TRACK[phase], "Metal1", "Metal2")
        hwire(cell, "Metal2", -span, span, M_TRACK[phase])

    # vss lines for the middle dummy's outer heads
    for side in (-1, 1):
        hwire(cell, "Metal3", 0.0, side * INNER_TAP, BOTTOM_VSS)
        via(cell, side * INNER_TAP, BOTTOM_VSS, "Metal1", "Metal3")
        top_vss = MIRROR - BOTTOM_VSS
        hwire(cell, "Metal2", 0.0, side * 9.0, top_vss)
        via(cell, side * 9.0, top_vss, "Metal2", "Metal3")
        vwire(cell, "Metal3", side * 9.0, AXIS - 2.0, top_vss)
    via(cell, 0.0, BOTTOM_VSS, "Metal1", "Metal3")


def outputs(cell, side, nets):
    """Filter outputs: risers of equal length from the heads, shielded Metal3 runs outward."""
    head = MIRROR + HEAD
    for chain_phase, y in ((int(nets["upper"][1:]), AXIS + 1.0), (int(nets["lower"][1:]), AXIS - 1.0)):
        x = CHAINS[chain_phase][0] * PITCH
        via(cell, x, head, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, head, y)
        via(cell, x, y, "Metal2", "Metal3")
        hwire(cell, "Metal3", x, side * EDGE, y)

    # shields between and beside the runs, and between the risers
    for y in (AXIS - 2.0, AXIS, AXIS + 2.0):
        hwire(cell, "Metal3", side * (9.0 - 0.195), side * EDGE, y)
        via(cell, side * INNER_TAP, y, "Metal1", "Metal3")
    vwire(cell, "Metal2", side * 5.5 * PITCH, head - 0.2, AXIS - 2.0)
    via(cell, side * 5.5 * PITCH, AXIS - 2.0, "Metal2", "Metal3")


def inputs(cell, side, nets):
    """Filter inputs: risers to the bottom edge and runs to the section 1 series resistors."""
    for place, rs_x in (("in_outer", COLUMN + 1.0), ("in_inner", COLUMN - 1.0)):
        phase = 0 if place == "in_outer" else 90
        x, y = side * abs(CHAINS[phase][0]) * PITCH, INPUT_RUN[place]
        via(cell, x, -HEAD, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, -HEAD, BOTTOM)
        via(cell, x, y, "Metal2", "Metal3")
        hwire(cell, "Metal3", x, side * rs_x, y)
        via(cell, side * rs_x, y, "Metal2", "Metal3")
        vwire(cell, "Metal2", side * rs_x, y, RS1_Y - HEAD)
        via(cell, side * rs_x, RS1_Y - HEAD, "Metal1", "Metal2")


def series_row(cell, kit, name, side, y, flip, slots):
    """Series rsil in a row across the column, dummies at its ends; returns the head heights."""
    length = SERIES[1 if name == "rsil_series1" else 2]
    for x in slots:
        resistor(cell, kit, name, side * x, y, flip)
    heads = (y - HEAD, y + length + HEAD) if not flip else (y + HEAD, y - length - HEAD)
    for x, tap in ((slots[0], OUTER_TAP + 0.3), (slots[-1], INNER_TAP - 0.3)):
        for head in heads:
            hwire(cell, "Metal1", side * x, side * tap, head, 0.26)
    return heads


def capacitor(cell, kit, name, x, y):
    """A MIM capacitor centred on x with its MIM from y upward; returns its top plate's box."""
    side = CAP[1 if name == "cmim_section1" else 2]
    x0, y0 = on_grid(x - side / 2), on_grid(y)
    cell.add(gdstk.Reference(kit[name], (x0, y0)))
    layer, datatype = LAYERS["TopMetal1"]
    (left, bottom), (right, top) = kit[name].get_polygons(layer=layer, datatype=datatype)[0].bounding_box()
    return x0 + left, y0 + bottom, x0 + right, y0 + top


def column(cell, kit, side, nets):
    """Side column: the capacitors of one side and their series resistors."""
    x = side * COLUMN

    # section 2 capacitors on the output runs, their series resistors beyond
    # them, fed by the mid nodes' wires up the outer edge
    for sign, place, cap_y in ((1, "outer", C2_Y["upper"]), (-1, "inner", C2_Y["lower"])):
        run = AXIS + sign
        plate = capacitor(cell, kit, "cmim_section2", x, cap_y)
        via(cell, x, run, "Metal3", "Metal5")
        box(cell, "Metal5", x - 0.31, run, x + 0.31, AXIS + sign * 2.6)

        rs_y = AXIS + sign * (RS2_Y - AXIS)
        near, far = series_row(cell, kit, "rsil_series2", side, rs_y, sign < 0,
                               (COLUMN + 2.0, COLUMN, COLUMN - 2.0))
        via(cell, x, near, "Metal1", "TopMetal1")
        box(cell, "TopMetal1", x - 0.82, plate[3] - 0.5 if sign > 0 else plate[1] + 0.5, x + 0.82, near)
        via(cell, x, far, "Metal1", "Metal3")
        hwire(cell, "Metal3", x, side * WIRE[place], far)
        via(cell, side * WIRE[place], far, "Metal3", "Metal4")

    # Both wires run the full height, so the I and Q mid nodes see the same
    # wire, with a grounded Metal4 line between them.
    top = RS2_Y + SERIES[2] + HEAD
    for place in ("inner", "outer"):
        phase = int(nets[f"m_{place}"][1:])
        via(cell, side * WIRE[place], M_TRACK[phase], "Metal2", "Metal4")
        vwire(cell, "Metal4", side * WIRE[place], CHANNEL, top)
    vwire(cell, "Metal4", side * OUTER_TAP, CHANNEL - 0.8, top + 0.5)
    via(cell, side * OUTER_TAP, CHANNEL - 0.8, "Metal1", "Metal4")

    # grounded Metal4 and Metal5 between the two outputs' capacitor taps
    for metal in ("Metal4", "Metal5"):
        hwire(cell, metal, x - 3.0, x + 3.0, AXIS)
    for dx in (-3.0, 3.0):
        via(cell, x + dx, AXIS, "Metal3", "Metal5")

    # section 1 capacitors below and above the channel
    plates = {}
    for place, foot in (("below", C1_Y["below"] + CAP[1] + 0.6), ("above", C1_Y["above"] - 0.6)):
        plates[place] = capacitor(cell, kit, "cmim_section1", x, C1_Y[place])
        track = M_TRACK[int(nets[f"c1_{place}"][1:])]
        via(cell, x, track, "Metal2", "Metal5")
        box(cell, "Metal5", x - 0.31, foot, x + 0.31, track)

    # their series resistors at the bottom of the column; the upper
    # capacitor's plate comes down a TopMetal1 strip at the edge
    _, tops = series_row(cell, kit, "rsil_series1", side, RS1_Y, False,
                         (COLUMN + 3.0, COLUMN + 1.0, COLUMN - 1.0, COLUMN - 3.0))
    inner_x, outer_x = side * (COLUMN - 1.0), side * (COLUMN + 1.0)
    via(cell, inner_x, tops, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", inner_x - 0.82, tops, inner_x + 0.82, plates["below"][1] + 0.5)
    strip = side * STRIP
    bottom = plates["above"][1]
    via(cell, outer_x, tops, "Metal1", "Metal5")
    hwire(cell, "Metal5", outer_x, strip, tops, 0.62)
    via(cell, strip, tops, "Metal5", "TopMetal1")
    box(cell, "TopMetal1", strip - 0.82, tops - 0.95, strip + 0.82, bottom + 3.0)
    box(cell, "TopMetal1", strip, bottom + 1.36, x, bottom + 3.0)

    # substrate ties beside the rows and at the outer edge
    for name, tap, y in (("ptap_inner", INNER_TAP, BOTTOM + 4.5), ("ptap_outer", OUTER_TAP, RS1_Y - 2.0)):
        cell.add(gdstk.Reference(kit[name], (side * tap - 0.5, y)))


def filter_cell(kit):
    """ppf2 drawn; returns the cell and a point on each net to label."""
    cell = gdstk.Cell("ppf2_drawn")
    section(cell, kit, flip=False)
    section(cell, kit, flip=True)
    channel(cell)
    for side, nets in SIDES.items():
        outputs(cell, side, nets)
        inputs(cell, side, nets)
        column(cell, kit, side, nets)

    pins = {}
    for side, nets in SIDES.items():
        pins[nets["in_outer"]] = ("Metal2", side * abs(CHAINS[0][0]) * PITCH, BOTTOM + 0.5)
        pins[nets["in_inner"]] = ("Metal2", side * abs(CHAINS[90][0]) * PITCH, BOTTOM + 0.5)
        pins[nets["upper"]] = ("Metal3", side * (EDGE - 0.3), AXIS + 1.0)
        pins[nets["lower"]] = ("Metal3", side * (EDGE - 0.3), AXIS - 1.0)
    for phase, y in M_TRACK.items():
        pins[f"m{phase}"] = ("Metal2", 0.0, y)
    pins["vss"] = ("Metal1", -INNER_TAP, 0.0)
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

    # supply and bias buses, vss tied to the filter's outer taps
    top = AXIS + 2.0 + DRIVER["height"] + 2.0
    for index, net in enumerate(BUSES):
        x = outer + 1.5 + index
        y = top + index
        for side in (-1, 1):
            vwire(cell, "Metal5", side * x, AXIS - 1.0 - DRIVER["height"], y, 0.5)
        hwire(cell, "Metal5", -x, x, y, 0.5)
        label(cell, net, "Metal5", -x, AXIS)
    for side in (-1, 1):
        vwire(cell, "Metal5", side * OUTER_TAP, TOP - 0.4, top, 0.5)
        via(cell, side * OUTER_TAP, TOP - 0.4, "Metal1", "Metal5")

    # filter nets at lo_core level; the Q inputs sit on the common mode
    names = {net: net for net in pins}
    names.update({"q_p": "cm", "q_n": "cm"})
    for net, (layer, x, y) in pins.items():
        if net == "vss":
            continue
        box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        label(cell, names[net], layer, x, y)
    q = abs(CHAINS[90][0]) * PITCH
    hwire(cell, "Metal3", -q, q, BOTTOM + 0.5)
    for x in (-q, q):
        via(cell, x, BOTTOM + 0.5, "Metal2", "Metal3")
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
