"""LU.b and the wide-line metal spacings of a GDS, printed as margins (measured minus limit, um)."""
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# name, layers, wide line above (um), parallel run above (um), spacing (um)
WIDE_RULES = [
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("m_wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# spacings are searched this far beyond the limit; a margin this large means no pair nearer
SEARCH_UM = 5.0


class Unreadable(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b_margin(layout, top):
    """Limit minus the largest distance from N+ outside a well to the nearest substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return LU_B_UM, "no N+ outside a well"
    reach = nplus.bbox() + (ties.bbox() if not ties.is_empty() else nplus.bbox())
    far = math.hypot(reach.width(), reach.height()) * dbu
    if ties.is_empty():
        return LU_B_UM - far, "no substrate tie"

    def covered(radius_um):
        r = int(math.ceil(radius_um / dbu))
        disc = db.Polygon.ellipse(db.Box(-r, -r, r, r), 128)
        return (nplus - ties.minkowski_sum(disc)).is_empty()

    low, high = 0.0, far
    if not covered(high):
        return LU_B_UM - high, "N+ beyond the layout's extent from any tie"
    while high - low > 0.002:
        middle = (low + high) / 2.0
        if covered(middle):
            high = middle
        else:
            low = middle
    # the disc is inscribed in the circle, so this errs towards the longer distance
    return LU_B_UM - high, f"farthest N+ {high:.3f} um from a tie"


def edge_distance(pair):
    return pair.distance()


def on_wide(edge, wide_grown):
    part = db.Edges([edge]).inside_part(wide_grown)
    return part.length() >= edge.length() - 2


def wide_margin(layout, top, layers, width_um, run_um, space_um):
    """Smallest spacing minus the limit beside lines wider than width_um, over runs above run_um."""
    dbu = layout.dbu
    worst = None
    for name in layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = int(math.floor(width_um / dbu / 2.0)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_grown = wide.sized(2)
        search = int(round((space_um + SEARCH_UM) / dbu))
        run = int(round(run_um / dbu)) + 1
        pairs = metal.space_check(search, False, db.Metrics.Euclidian, None, run, None, False)
        for pair in pairs.each():
            if not (on_wide(pair.first, wide_grown) or on_wide(pair.second, wide_grown)):
                continue
            gap = edge_distance(pair) * dbu
            if worst is None or gap - space_um < worst[0]:
                worst = (gap - space_um, name, pair.bbox().center().to_dtype(dbu))
    if worst is None:
        return SEARCH_UM, f"no pair within {SEARCH_UM:g} um of the limit"
    margin, name, where = worst
    return margin, f"{name} at ({where.x:.3f}, {where.y:.3f})"


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1])
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    results = [("lu_b",) + lu_b_margin(layout, top)]
    for name, layers, width, run, space in WIDE_RULES:
        results.append((name,) + wide_margin(layout, top, layers, width, run, space))

    # exit 1 on a violated rule, 2 (above) on an input that can't be read
    failed = False
    for name, margin, where in results:
        print(f"{name}_margin_um = {margin:.3f}")
        print(f"# {name}: {where}")
        failed = failed or margin < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
