#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP
LUB_MAX_DISTANCE = 20.0
DISK_POINTS = 256

# WIDE-LINE SPACE
# figure prefix, layer, min space, width above, parallel run above (um)
WIDE_LINE_RULES = [
    ("m1e", "Metal1", 0.22, 0.3, 1.0),
    ("m1f", "Metal1", 0.6, 10.0, 10.0),
    ("m2e", "Metal2", 0.24, 0.39, 1.0),
    ("m2f", "Metal2", 0.6, 10.0, 10.0),
    ("m3e", "Metal3", 0.24, 0.39, 1.0),
    ("m3f", "Metal3", 0.6, 10.0, 10.0),
    ("m4e", "Metal4", 0.24, 0.39, 1.0),
    ("m4f", "Metal4", 0.6, 10.0, 10.0),
    ("m5e", "Metal5", 0.24, 0.39, 1.0),
    ("m5f", "Metal5", 0.6, 10.0, 10.0),
    ("tm2br", "TopMetal2", 5.0, 5.0, 50.0),
]
SEARCH_FACTOR = 10  # neighbours farther than 10x the rule are not reported


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(DISK_POINTS)
    ])


def lub_max_distance(layout, cell):
    def get(layer):
        return region(layout, cell, layer)

    # Same derivation as the kit deck: N+ and the P+ tie both sit in P-well,
    # which is everything outside NWell, PWell:block and the DigiSub border.
    activ = get(ACTIV)
    psd = get(PSD)
    digisub = get(DIGISUB)
    no_pwell = get(NWELL) | get(PWELL_BLOCK) | (digisub - digisub.sized(-1))
    nplus = activ - psd - get(NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    if nplus.is_empty():
        raise CheckError("no N+ active outside NWell, LU.b cannot be measured")
    if ties.is_empty():
        return math.inf

    # Find the smallest radius at which the grown ties cover every point of
    # N+, in whole database units. The disk is a 256-gon inscribed in the
    # circle, so the figure errs high by at most 8e-5 of the radius (1.5 nm
    # at 20 um) plus 1 nm of grid rounding.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def min_wide_space(metal, wide_source, space, width, run, dbu):
    half_width = round(width / 2 / dbu)
    wide = wide_source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return None

    # Shielding stays off. With it on, the wide copy of a line shields that
    # line's own edge, so the space between two wide lines is never reported.
    pairs = metal.separation_check(
        wide, round(SEARCH_FACTOR * space / dbu), min_projection=round(run / dbu) + 1,
        shielded=False)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * dbu


def report(name, value, limit, holds):
    print(f"{name} = {value}")
    print(f"{name.replace('_um', '_limit_um')} = {limit:g}")
    return 0 if holds else 1


def main():
    parser = argparse.ArgumentParser(
        description="Measure the LU.b and wide-line space rules of IHP SG13G2 on a GDS cell.",
        epilog="Exit status: 0 every rule holds, 1 a rule is broken, 2 the check could not run.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.top)
        metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
        if all(shapes.is_empty() for shapes in metals.values()):
            raise CheckError("no shapes on Metal1 to TopMetal2, wide-line space cannot be measured")
        distance = lub_max_distance(layout, cell)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    broken = 0

    # LU.B
    if distance == math.inf:
        value = "none (N+ active but no substrate tie)"
    else:
        value = f"{distance:.3f}"
    broken += report("lub_max_distance_um", value, LUB_MAX_DISTANCE, distance <= LUB_MAX_DISTANCE)

    # WIDE-LINE SPACE
    ind = region(layout, cell, IND)
    for prefix, layer, space, width, run in WIDE_LINE_RULES:
        metal = metals[layer]
        # TM2.bR is not checked inside inductors, so their lines never count as wide
        wide_source = metal - ind if layer == "TopMetal2" else metal
        found = min_wide_space(metal, wide_source, space, width, run, layout.dbu)
        if metal.is_empty():
            value = f"none (no {layer} shapes)"
        elif found is None:
            value = f"none (no {layer} line wider than {width:g} um)"
        elif found == math.inf:
            value = (f"none (no neighbour within {SEARCH_FACTOR * space:g} um of a wide "
                     f"{layer} line over a run above {run:g} um)")
        else:
            value = f"{found:.3f}"
        holds = found is None or found >= space - 1e-9
        broken += report(f"{prefix}_min_space_um", value, space, holds)

    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
