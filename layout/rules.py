"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a GDS."""

import math
import sys

import klayout.db as db

from layers import LAYERS

TIE_DISTANCE = 20.0

# name, metals, space below which a pair fails, and the width and parallel
# run that a line beside it must exceed for the rule to apply, um
SPACING_RULES = (
    ("metal1_wide", ("Metal1",), 0.22, 0.3, 1.0),
    ("metal2_5_wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    ("metal1_5_very_wide", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 0.6, 10.0, 10.0),
    ("topmetal2_wide", ("TopMetal2",), 5.0, 5.0, 50.0),
)


class LayoutError(Exception):
    pass


def read(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def largest_tie_distance(layout, top):
    """Largest distance from any part of N+ active outside a well to its nearest tie, um."""
    active = region(layout, top, "Activ")
    p_implant = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    n_plus = active - p_implant - well
    ties = (active & p_implant) - well
    if n_plus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise LayoutError("N+ active outside a well but no substrate tie (P+ active outside a well)")

    # The largest distance is the smallest growth of the ties that covers
    # all N+, found by bisection. The disc is inscribed in its circle, so
    # the figure errs high by at most 0.03%.
    dbu = layout.dbu
    low, high = 0.0, (n_plus + ties).bbox().perimeter() * dbu
    while high - low > 0.002:
        middle = (low + high) / 2
        if (n_plus - ties.minkowski_sum(disc(middle / dbu))).is_empty():
            high = middle
        else:
            low = middle
    return high, n_plus.count()


def disc(radius, points=128):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def wide_space_violations(layout, top, metals, space, width, run):
    """Pairs of edges closer than space where one edge lies along a line wider than width for more than run."""
    dbu = layout.dbu
    count = 0
    places = []
    for name in metals:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue

        # parts wider than width survive an opening by half of it
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        beside_wide = wide.sized(1)

        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                along = db.Edges([edge]).inside_part(beside_wide)
                if along.length() * dbu > run:
                    count += 1
                    places.append((name, pair.distance() * dbu, pair.bbox().center()))
                    break
    return count, places


def extracted_from(netlist, top):
    """The netlist signed off beside these figures must be this top cell's."""
    try:
        text = open(netlist).read().lower()
    except OSError as error:
        raise LayoutError(f"cannot read {netlist}: {error}")
    if f".subckt {top.name.lower()} " not in text:
        raise LayoutError(f"{netlist} holds no subcircuit {top.name}")


def main(argv):
    arguments = argv[1:]
    netlist = None
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        netlist = arguments[at + 1] if at + 1 < len(arguments) else ""
        del arguments[at:at + 2]
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [TOP] [--netlist EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        layout, top = read(arguments[0], arguments[1] if len(arguments) == 2 else None)
        if netlist is not None:
            extracted_from(netlist, top)
        if region(layout, top, "Metal1").is_empty():
            raise LayoutError(f"{top.name} has no Metal1; not a drawn cell")
        distance, areas = largest_tie_distance(layout, top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"largest_tie_distance_um = {distance:.3f}")
    print(f"n_plus_areas = {areas}")
    total = 0
    for name, metals, space, width, run in SPACING_RULES:
        count, places = wide_space_violations(layout, top, metals, space, width, run)
        total += count
        print(f"{name}_violations = {count}")
        for metal, gap, centre in places:
            print(f"  {name}: {metal} {gap:.3f} um at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
    print(f"spacing_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
