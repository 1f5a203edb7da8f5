import math
import sys
from pathlib import Path

import klayout.db as db

from .waves import MeasureError

# layer and datatype as in the kit's sg13g2.lyp and DRC layer definitions
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# line wider than, parallel run above, least space (um)
WIDE_SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    **{f"Metal{n}": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)] for n in range(2, 6)},
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# a circle of this many points falls at most 1.5 nm short of a true one at 20 um, so a distance reads
# at most that much high
CIRCLE_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeasureError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise MeasureError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), name the one to measure")
        top_name = tops[0]
    top = layout.cell(top_name)
    if top is None:
        raise MeasureError(f"{path}: no cell {top_name} (top cells: {', '.join(tops)})")
    if top.bbox().empty():
        raise MeasureError(f"{path}: cell {top_name} is empty")
    return layout, top


def shapes(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def lu_b(layout, top):
    """Largest distance from any point of N+ Activ in PWell to the nearest pSD PWell tie, in dbu.

    Definitions as in the kit's deck: PWell is the layout extent less NWell and PWell.block,
    N+ Activ is Activ less pSD and nSD.block, a tie is Activ inside pSD in PWell.
    """
    pwell = db.Region(top.bbox()) - shapes(layout, top, "NWell") - shapes(layout, top, "PWell.block")
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    nplus = (activ - psd - shapes(layout, top, "nSD.block")) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise MeasureError("no N+ Activ outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        return nplus.count(), 0, math.inf

    # sweeping the circle along the tie edges is enough, as no N+ lies inside a tie, and far faster
    # than Region.minkowski_sum, which takes seconds for each radius
    edges = list(ties.edges().each())

    def covered(radius):
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        reach = db.Region()
        for edge in edges:
            reach.insert(circle.minkowski_sum(edge, False))
        return (nplus - reach).is_empty()

    # doubling, then halving, as large circles make the boolean slow
    low, high = 0, round(1 / layout.dbu)
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return nplus.count(), ties.count(), high


def wide_spacing(layout, top, name):
    """Wide lines, violation markers and the least margin (dbu) of one metal layer."""
    dbu = layout.dbu
    metal = shapes(layout, top, name)
    body = metal - shapes(layout, top, "IND") if name == "TopMetal2" else metal
    wide_lines, markers, margins = None, db.Region(), []
    for width, run, space in WIDE_SPACING[name]:
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half)
        if wide_lines is None:
            wide_lines = wide.count()
        least = round(space / dbu)
        # neighbours out to twice the space are measured, so a margin shows before it goes negative.
        # Shielding is off because the edge of a wide neighbour hides it from the wide line, which
        # lets the kit's own deck pass two 0.5 um Metal2 lines 0.23 um apart.
        pairs = metal.separation_check(wide, 2 * least, metrics=db.Region.Projection,
                                       min_projection=round(run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            margins.append(pair.distance() - least)
            if pair.distance() < least:
                markers.insert(pair.polygon(0))
    return wide_lines, markers.merged().count(), min(margins) if margins else None


def measure(path, top_name=None):
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu
    figures, failures = {}, []
    areas, ties, distance = lu_b(layout, top)
    figures["lu_b_nplus_areas"] = areas
    figures["lu_b_substrate_ties"] = ties
    figures["lu_b_worst_distance_um"] = distance * dbu
    if figures["lu_b_worst_distance_um"] > LU_B_DISTANCE:
        failures.append(f"LU.b: an N+ area lies {figures['lu_b_worst_distance_um']:.3f} um from a substrate tie, "
                        f"above the specification's {LU_B_DISTANCE:g} um")
    for name in WIDE_SPACING:
        key = name.lower()
        wide_lines, violations, margin = wide_spacing(layout, top, name)
        figures[f"{key}_wide_lines"] = wide_lines
        figures[f"{key}_wide_spacing_violations"] = violations
        if margin is not None:
            figures[f"{key}_wide_spacing_worst_margin_um"] = margin * dbu
        if violations:
            failures.append(f"{name}: {violations} spaces beside wide lines below the specification's, "
                            f"worst by {-margin * dbu:.3f} um")
    return figures, failures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.layout_rules GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures, failures = measure(*argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"violated: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
