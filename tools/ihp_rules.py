#!/usr/bin/env python3
# ============================================================================
# ihp_rules.py  own measurement of IHP SG13G2 rules LU.b and wide-line space
# ============================================================================
# Run with $PYTHON_EXE, which has the klayout module. Exit 1 is a violation, exit 2 an input
# that can't be read.

import argparse
import math
import sys

try:
    import klayout.db as kdb
except ImportError:
    kdb = None

# ---- layers, as the kit's DRC deck defines them (layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD_block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell_block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ---- LU.b
LUB_LIMIT_UM = 20.0
CIRCLE_POINTS = 512     # inscribed polygon: under 0.5 nm short of the circle at 20 um

# ---- wide-line space: name, layer, width above, run above, least space (um)
SPACING_RULES = [
    ("m1_e",  "Metal1",    0.30,  1.0, 0.22),
    ("m1_f",  "Metal1",    10.0, 10.0, 0.60),
    ("m2_e",  "Metal2",    0.39,  1.0, 0.24),
    ("m2_f",  "Metal2",    10.0, 10.0, 0.60),
    ("m3_e",  "Metal3",    0.39,  1.0, 0.24),
    ("m3_f",  "Metal3",    10.0, 10.0, 0.60),
    ("m4_e",  "Metal4",    0.39,  1.0, 0.24),
    ("m4_f",  "Metal4",    10.0, 10.0, 0.60),
    ("m5_e",  "Metal5",    0.39,  1.0, 0.24),
    ("m5_f",  "Metal5",    10.0, 10.0, 0.60),
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.00),
]
SEARCH_FACTOR = 3       # least space is looked for out to 3x the rule's space
MARKERS = 5             # violations printed with their place, a rule


class RuleInputError(Exception):
    """A GDS, a cell or a layer set that no figure may be printed from."""


# ---------------------------------------------------------------- reading

def read_top(path, top_name):
    if kdb is None:
        raise RuleInputError("the klayout module is missing from this Python (use $PYTHON_EXE)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as e:
        raise RuleInputError(f"can't read {path}: {str(e).splitlines()[0]}") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleInputError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:8]) or "none"
            raise RuleInputError(f"{path} has {len(tops)} top cells ({names}): name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleInputError(f"cell {cell.name} of {path} is empty")
    return layout, cell


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, dbu_value):
    return dbu_value * layout.dbu


# ---------------------------------------------------------------- LU.b

def circle(radius_dbu):
    """Inscribed regular polygon, counter-clockwise from angle 0."""
    points = []
    for k in range(CIRCLE_POINTS):
        a = 2 * math.pi * k / CIRCLE_POINTS
        points.append((round(radius_dbu * math.cos(a)), round(radius_dbu * math.sin(a))))
    return points


def counter_clockwise(points):
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
    return points if area > 0 else points[::-1]


def convex_sum(a, b):
    """Minkowski sum of two convex polygons given counter-clockwise, by merging their edges."""
    def start(points):
        k = min(range(len(points)), key=lambda i: (points[i][1], points[i][0]))
        return points[k:] + points[:k]

    a, b = start(a), start(b)
    a, b = a + a[:1], b + b[:1]
    i = j = 0
    out = []
    while i < len(a) - 1 or j < len(b) - 1:
        out.append((a[i][0] + b[j][0], a[i][1] + b[j][1]))
        ea = (a[i + 1][0] - a[i][0], a[i + 1][1] - a[i][1]) if i < len(a) - 1 else None
        eb = (b[j + 1][0] - b[j][0], b[j + 1][1] - b[j][1]) if j < len(b) - 1 else None
        if eb is None:
            i += 1
        elif ea is None:
            j += 1
        else:
            cross = ea[0] * eb[1] - ea[1] * eb[0]
            i += cross >= 0
            j += cross <= 0
    return out


def convex_pieces(region):
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex(kdb.Polygon.PO_any):
            pieces.append(counter_clockwise([(p.x, p.y) for p in piece.each_point()]))
    return pieces


def covered(pieces, radius_dbu):
    """The ties grown by the radius: each convex piece summed with the inscribed circle."""
    disc = circle(radius_dbu)
    grown = kdb.Region()
    for piece in pieces:
        grown.insert(kdb.SimplePolygon([kdb.Point(x, y) for x, y in convex_sum(piece, disc)]))
    return grown.merged()


def lub_layers(layout, cell):
    """N+ Activ in PWell and the contacted pSD-PWell ties, as the kit's deck derives them."""
    get = lambda name: region(layout, cell, name)
    digisub = get("DigiSub")
    digisub_gap = digisub - digisub.sized(-1)
    outside_wells = get("NWell") + get("PWell_block") + digisub_gap
    activ = get("Activ")
    psd = get("pSD")

    nplus = (activ - (psd + get("nSD_block"))) - outside_wells
    ptap = (activ & psd) - outside_wells
    contacted = get("Cont") & get("Metal1")
    ties = ptap.overlapping(contacted)
    return nplus.merged(), ptap.merged(), ties.merged()


def worst_distance(nplus, pieces, upper_dbu):
    """Least radius (dbu) around the ties that covers every N+ area."""
    low, high = -1, upper_dbu
    while high - low > 1:
        mid = (low + high) // 2
        if (nplus - covered(pieces, mid)).is_empty():
            high = mid
        else:
            low = mid
    return high


def run_lub(layout, cell):
    nplus, ptap, ties = lub_layers(layout, cell)
    if nplus.is_empty():
        raise RuleInputError(f"cell {cell.name} has no N+ Activ outside a well: nothing to measure")
    limit_dbu = round(LUB_LIMIT_UM / layout.dbu)
    areas = list(nplus.each())

    print(f"lub_nplus_areas = {len(areas)}")
    print(f"lub_ptap_areas = {ptap.count()}")
    print(f"lub_ties = {ties.count()}")
    if ties.is_empty():
        print("lub_worst_um = inf")
        print(f"lub_over_limit = {len(areas)}")
        print(f"LU.b FAIL: no contacted pSD-PWell tie in {cell.name}")
        return 1

    pieces = convex_pieces(ties)
    uncovered = nplus - covered(pieces, limit_dbu)
    over = nplus.interacting(uncovered).count() if not uncovered.is_empty() else 0
    if over:
        box = nplus.bbox() + ties.bbox()
        upper = math.ceil(math.hypot(box.width(), box.height()))
    else:
        upper = limit_dbu
    worst = worst_distance(nplus, pieces, upper)
    spot = (nplus - covered(pieces, worst - 1)).bbox().center()

    print(f"lub_worst_um = {um(layout, worst):.3f}")
    print(f"lub_worst_x_um = {um(layout, spot.x):.3f}")
    print(f"lub_worst_y_um = {um(layout, spot.y):.3f}")
    print(f"lub_over_limit = {over}")
    if over:
        print(f"LU.b FAIL: {over} N+ areas reach beyond {LUB_LIMIT_UM:g} um of a substrate tie")
        return 1
    print(f"LU.b PASS: every N+ area lies within {LUB_LIMIT_UM:g} um of a substrate tie")
    return 0


# ---------------------------------------------------------------- wide-line space

def spacing_pairs(metal, wide, space_dbu, run_dbu):
    return metal.separation_check(wide, space_dbu, False, kdb.Metrics.Euclidian, None,
                                  run_dbu + 1, None)


def run_spacing(layout, cell):
    dbu = layout.dbu
    metals = {}
    for _, name, _, _, _ in SPACING_RULES:
        if name not in metals:
            metals[name] = region(layout, cell, name)
    if all(m.is_empty() for m in metals.values()):
        raise RuleInputError(f"cell {cell.name} has no Metal1 to TopMetal2: nothing to measure")

    failed = []
    for rule, name, width, run, space in SPACING_RULES:
        metal = metals[name]
        lines = metal - region(layout, cell, "IND") if rule == "tm2_br" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        space_dbu = round(space / dbu)
        run_dbu = round(run / dbu)

        violations = spacing_pairs(metal, wide, space_dbu, run_dbu)
        near = spacing_pairs(metal, wide, SEARCH_FACTOR * space_dbu, run_dbu)
        print(f"{rule}_wide_lines = {wide.count()}")
        print(f"{rule}_violations = {violations.count()}")
        if near.is_empty():
            print(f"{rule}_least_um = none")
        else:
            least = min(pair.distance() for pair in near.each())
            print(f"{rule}_least_um = {least * dbu:.3f}")
        for pair in list(violations.each())[:MARKERS]:
            spot = pair.bbox().center()
            print(f"  {rule} marker at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) um, "
                  f"space {pair.distance() * dbu:.3f} um")
        if violations.count():
            failed.append(f"{rule} ({name} {space:g} um beside lines wider than {width:g} um, "
                          f"run above {run:g} um): {violations.count()}")

    if failed:
        print("wide-line space FAIL: " + "; ".join(failed))
        return 1
    print("wide-line space PASS: no violation on Metal1 to Metal5 or TopMetal2")
    return 0


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="IHP SG13G2 LU.b and wide-line space")
    parser.add_argument("rule", choices=["lub", "spacing"])
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_top(args.gds, args.top)
        print(f"{args.rule}: cell {cell.name} of {args.gds}")
        if args.rule == "lub":
            return run_lub(layout, cell)
        return run_spacing(layout, cell)
    except RuleInputError as e:
        print(f"{args.rule} ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
