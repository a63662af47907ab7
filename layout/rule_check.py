"""LU.b and wide-metal spacing on a GDS"""

import argparse
import math
import os
import sys

import klayout.db as db

# Name the kit's drawing layers
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A layout without these is refused rather than judged empty, unless --require names other layers.
REQUIRED = ("Activ", "Metal1")

LUB_DISTANCE_UM = 20.0

# Inscribed polygon for the circular dilation, so a distance reads at most 0.008 % high.
DISK_SIDES = 256

# List the wide-metal rules as name, layers, width over, parallel run over and minimum space
WIDE_RULES = (
    ("m1_wide", ("Metal1",), 0.3, 1.0, 0.22),
    ("m2_m5_wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("m1_m5_big", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("tm2_wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)

# Spaces up to twice the limit are searched for the smallest one.
SEARCH_FACTOR = 2.0


class CheckError(Exception):
    pass


def progress(message):
    print(f"rule_check: {message}", file=sys.stderr, flush=True)


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"no cell {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:4])
        raise CheckError(f"{len(tops)} top cells in {path} ({names}, ...), choose one with --top")
    return layout, tops[0]


def read_layers(layout, top, required=REQUIRED):
    # Flatten every layer, reading an absent one as empty
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region

    # Refuse a layout that lacks a required layer
    missing = [name for name in required if regions[name].is_empty()]
    if missing:
        needed = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
        raise CheckError(f"layout holds no {needed}")
    absent = [name for name in LAYERS if name not in required and regions[name].is_empty()]
    if absent:
        progress(f"absent, read as empty: {', '.join(absent)}")
    return regions


def um(value, dbu):
    return round(value / dbu)


def disk(radius):
    # Truncate toward the centre to keep every vertex inside the circle.
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def dilated(region, radius):
    # Sweep a disk along every edge, which is far faster than Region.minkowski_sum at this radius.
    circle = disk(radius)
    pieces = region.dup()
    for polygon in region.each():
        for edge in polygon.each_edge():
            pieces.insert(circle.moved(edge.p1.x, edge.p1.y))
            normal_x = -edge.dy() * radius / edge.length()
            normal_y = edge.dx() * radius / edge.length()
            corners = ((edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1))
            band = [db.Point(round(point.x + side * normal_x), round(point.y + side * normal_y)) for point, side in corners]
            pieces.insert(db.Polygon(band))
    return pieces.merged()


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - dilated(ties, radius)


def check_lub(regions, dbu):
    # Skip LU.b without Activ
    if regions["Activ"].is_empty():
        progress("LU.b: the layout holds no Activ, so no N+ area to measure")
        return None, 0

    # Derive N+ active and substrate ties as the kit's deck does
    extent = db.Region(regions["Activ"].bbox())
    substrate = extent - regions["NWell"] - regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) & substrate
    ties = (regions["Activ"] & regions["pSD"]) & substrate
    progress(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")

    if nplus.is_empty():
        progress("LU.b: no N+ active outside NWell")
        return None, 0
    if ties.is_empty():
        progress("LU.b: no substrate tie, every N+ area fails")
        return None, nplus.count()

    # Find the least dilation of the ties that covers every N+ area
    limit = um(LUB_DISTANCE_UM, dbu)
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2
    if not uncovered(nplus, ties, high).is_empty():
        raise CheckError("LU.b: the ties' dilation does not close over the layout")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = uncovered(nplus, ties, low).bbox().center()
    progress(f"LU.b: farthest N+ point {high * dbu:.3f} um from a tie, near ({farthest.x * dbu:.3f}, {farthest.y * dbu:.3f})")

    # Count the N+ areas with any part beyond the limit
    outside = uncovered(nplus, ties, limit)
    violations = nplus.interacting(outside).count()
    return high * dbu, violations


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def check_wide(regions, dbu, name, layers, width, run_length, space):
    limit = um(space, dbu)
    window = um(space * SEARCH_FACTOR, dbu)
    half_width = um(width / 2, dbu)
    worst = None
    violations = 0
    for layer in layers:
        # Leave inductors out of the wide TopMetal2 lines, as the kit's deck does
        metal = regions[layer]
        if layer == "TopMetal2":
            metal_wide = metal - regions["IND"]
        else:
            metal_wide = metal
        wide = metal_wide.sized(-half_width).sized(half_width)
        if wide.is_empty():
            if not metal.is_empty():
                progress(f"{name}: no wide line on {layer}")
            continue

        # Measure unshielded, because the wide line's own coincident edge shields every space beside it.
        pairs = metal.separation_check(
            wide, window, False, db.Metrics.Euclidian, None, um(run_length, dbu) + 1, None, shielded=False
        )

        # Drop the mirrored pair that two wide lines give
        seen = {}
        for pair in pairs.each():
            key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
            seen[key] = pair
        # Count violations and keep the smallest space
        layer_worst = None
        for pair in seen.values():
            distance = pair.distance()
            if distance < limit:
                violations += 1
            if layer_worst is None or distance < layer_worst[0]:
                layer_worst = (distance, pair.bbox().center())
        if layer_worst is None:
            progress(f"{name}: {layer} has {wide.count()} wide areas, none with a neighbour within {window * dbu:.3f} um")
            continue
        distance, place = layer_worst
        progress(f"{name}: {layer} smallest space {distance * dbu:.3f} um near ({place.x * dbu:.3f}, {place.y * dbu:.3f})")
        if worst is None or distance < worst:
            worst = distance
    return worst, violations


def check_netlist(path, cell_name):
    """Refuse a netlist that does not hold the GDS's top cell, so the figures belong to the cell judged."""
    if not os.path.isfile(path):
        raise CheckError(f"no such netlist: {path}")
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell_name.lower() not in names:
        raise CheckError(f"{path} holds no subcircuit {cell_name}, the top cell of the GDS")
    progress(f"netlist {path} holds {cell_name}")


def run(path, top_name, netlist=None, required=REQUIRED):
    # Refuse an unknown layer name
    unknown = [name for name in required if name not in LAYERS]
    if unknown:
        raise CheckError(f"unknown layer {', '.join(unknown)} in --require, the layers known are {', '.join(LAYERS)}")

    layout, top = load(path, top_name)
    dbu = layout.dbu
    progress(f"read {path}, top cell {top.name}, database unit {dbu} um")
    if netlist is not None:
        check_netlist(netlist, top.name)
    regions = read_layers(layout, top, required)

    figures = []
    lub_worst, lub_violations = check_lub(regions, dbu)
    if lub_worst is not None:
        figures.append(("lub_worst_um", lub_worst))
    figures.append(("lub_violations", lub_violations))

    # Run each wide-metal rule and total them
    margins = []
    total = 0
    for name, layers, width, run_length, space in WIDE_RULES:
        worst, violations = check_wide(regions, dbu, name, layers, width, run_length, space)
        if worst is not None:
            figures.append((f"{name}_space_um", worst * dbu))
            margins.append((worst - um(space, dbu)) * dbu)
        figures.append((f"{name}_violations", violations))
        total += violations
    if margins:
        figures.append(("wide_metal_worst_margin_um", min(margins)))
    figures.append(("wide_metal_violations", total))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the GDS holds more than one")
    parser.add_argument("--netlist", help="netlist of the cell, which must hold the top cell as a subcircuit")
    parser.add_argument("--require", nargs="+", default=list(REQUIRED), metavar="LAYER",
                        help=f"drawing layers the layout must hold (default {' '.join(REQUIRED)})")
    arguments = parser.parse_args(argv)

    try:
        figures = run(arguments.gds, arguments.top, arguments.netlist, tuple(arguments.require))
    except CheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
