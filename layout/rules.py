#!/usr/bin/env python3
# Latch-up and wide-metal spacing measure

import math
import os
import sys

import klayout.db as db

# GDS layers, from the layer table of the SG13G2 Layout Rules
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0

# How far past each wide-line rule the margin is searched (um)
MARGIN_SEARCH = 1.0

# Wide-line rules: name, metal, layer, width above, run above, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise CheckError(f"{path}: cannot be read as a layout ({reason})") from None
    if not layout.top_cells():
        raise CheckError(f"{path}: holds no top cell")
    return layout


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    # Add vertices until every chord lies within half a database unit of the circle
    sides = 8
    while sides < 4096 and radius * (1 - math.cos(math.pi / sides)) > 0.5:
        sides *= 2
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(sides)])


def uncovered(targets, pieces, radius):
    if radius <= 0:
        return targets - pieces
    return targets - pieces.minkowski_sum(disc(radius)).merged()


def latchup(layout, cell, activ):
    """LU.b: (failing N+ areas, largest N+ to tie distance in um or None)."""
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    pwell_drawn = flat_region(layout, cell, PWELL)
    blocked = flat_region(layout, cell, PWELL_BLOCK) + nwell

    # Derive PWell, N+ and P+ as section 4.2 of the rules defines them
    frame = db.Region(cell.bbox().enlarged(1, 1))
    pwell = (frame - blocked) + pwell_drawn
    n_active = activ - (psd + flat_region(layout, cell, NSD_BLOCK))
    targets = (n_active & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if targets.is_empty():
        return 0, None
    if ties.is_empty():
        return targets.count(), math.inf

    # Split the ties into convex pieces so that their Minkowski sums carry no holes
    pieces = ties.decompose_convex_to_region()
    reach = round(TIE_REACH / layout.dbu)
    far = uncovered(targets, pieces, reach)
    failing = targets.overlapping(far).count()

    # Bracket the farthest N+ point, doubling the radius past the reach
    low, high, remaining = -1, reach, targets
    if not far.is_empty():
        span = (targets + ties).bbox()
        ceiling = math.ceil(math.hypot(span.width(), span.height())) + 1
        low, high, remaining = reach, min(2 * reach, ceiling), far
        while high < ceiling:
            left = uncovered(remaining, pieces, high)
            if left.is_empty():
                break
            low, high, remaining = high, min(2 * high, ceiling), left

    # Bisect to one database unit, keeping only what is still uncovered
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(remaining, pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return failing, high * layout.dbu


def wide_space(metal, exclude, width, run, space):
    """One wide-line rule on one metal, in half database units: (violations, smallest failing
    space, least rule distance at which a run would fail)."""
    wide = ((metal - exclude).sized(-width).sized(width) & metal).merged()
    sides = wide.edges() & metal.edges()

    # Lay a strip of the rule's depth outward from every wide side longer than the run
    strips = db.Region()
    frames = []
    for edge in sides.each():
        length = math.hypot(edge.dx(), edge.dy())
        if length <= run:
            continue
        along = (edge.dx() / length, edge.dy() / length)
        outward = (-along[1], along[0])
        offset = db.Vector(round(outward[0] * space), round(outward[1] * space))
        strip = db.Polygon([edge.p1, edge.p2, edge.p2 + offset, edge.p1 + offset])
        strips.insert(db.PolygonWithProperties(strip, {0: len(frames)}))
        frames.append((db.Edge(edge.p1, edge.p2), along, outward, offset))

    # Cut the metal inside each strip, keeping the strip's number on every piece.
    # The metal goes in as trapezoids, because this AND is very slow on large merged polygons.
    pieces = {}
    trapezoids = metal.decompose_trapezoids_to_region()
    for piece in strips.and_(trapezoids, db.Region.NoPropertyConstraint).each():
        pieces.setdefault(piece.property(0), []).append(db.Polygon(piece))

    markers = db.Region()
    smallest = None
    critical = None
    for number, found in pieces.items():
        edge, along, outward, offset = frames[number]

        # Project every piece onto the side, with its least depth
        spans = []
        for piece in found:
            ts, depths = [], []
            for point in piece.each_point_hull():
                dx, dy = point.x - edge.p1.x, point.y - edge.p1.y
                ts.append(dx * along[0] + dy * along[1])
                depths.append(dx * outward[0] + dy * outward[1])
            spans.append([min(ts), max(ts), min(depths)])

        # Find the least depth at which the pieces nearer than it join into a run
        # longer than the rule's, which is where this side would start to fail.
        # Slabs of the pieces keep their extent along the side at every depth.
        slabs = []
        for slab in db.Region(found).decompose_trapezoids_to_region().each():
            ts, depths = [], []
            for point in slab.each_point_hull():
                dx, dy = point.x - edge.p1.x, point.y - edge.p1.y
                ts.append(dx * along[0] + dy * along[1])
                depths.append(dx * outward[0] + dy * outward[1])
            slabs.append((min(ts), max(ts), min(depths)))
        nearer = []
        for start, end, depth in sorted(slabs, key=lambda slab: slab[2]):
            nearer.append((start, end))
            nearer.sort()
            reach_start, reach_end = nearer[0]
            longest = reach_end - reach_start
            for piece_start, piece_end in nearer[1:]:
                if piece_start <= reach_end + 1e-6:
                    reach_end = max(reach_end, piece_end)
                else:
                    reach_start, reach_end = piece_start, piece_end
                longest = max(longest, reach_end - reach_start)
            if longest > run:
                critical = depth if critical is None else min(critical, depth)
                break

        # Join spans that touch, because a jogged neighbour is still one run
        spans.sort()
        runs = [spans[0]]
        for start, end, depth in spans[1:]:
            if start <= runs[-1][1] + 1e-6:
                runs[-1][1] = max(runs[-1][1], end)
                runs[-1][2] = min(runs[-1][2], depth)
            else:
                runs.append([start, end, depth])

        for start, end, depth in runs:
            if end - start <= run:
                continue
            smallest = depth if smallest is None else min(smallest, depth)

            # Mark the gap itself, so that two wide lines facing each other count once
            head = edge.p1 + db.Vector(round(along[0] * start), round(along[1] * start))
            tail = edge.p1 + db.Vector(round(along[0] * end), round(along[1] * end))
            gap = db.Region(db.Polygon([head, tail, tail + offset, head + offset])) - db.Region(found)
            markers += gap.interacting(db.Edges([db.Edge(head, tail)]))
    return markers.merged().count(), smallest, critical


def wide_spacing(layout, cell):
    """Every wide-line rule: {rule name: (violations, smallest failing space in um or None, metal
    present, least failing rule distance within the search in um or None)}."""
    # Work in half database units, so that half of any width is a whole number
    double = db.ICplxTrans(2.0, 0, False, 0, 0)
    units = 2 / layout.dbu

    # Leave TopMetal2 under IND out, as note 1 of the TopMetal2 rules says
    inductors = flat_region(layout, cell, IND).transformed(double)
    results = {}
    for name, metal_name, spec, width, run, space in WIDE_RULES:
        metal = flat_region(layout, cell, spec)
        if metal.is_empty():
            results[name] = (0, None, False, None)
            continue
        exclude = inductors if metal_name == "TopMetal2" else db.Region()
        metal = metal.transformed(double)
        count, smallest, _ = wide_space(metal, exclude, round(width * units / 2),
                                        round(run * units), round(space * units))

        # Search again past the rule for the least space at which a run would fail
        _, _, nearest = wide_space(metal, exclude, round(width * units / 2),
                                   round(run * units), round((space + MARGIN_SEARCH) * units))
        results[name] = (count, None if smallest is None else smallest / units, True,
                         None if nearest is None else nearest / units)
    return results


def figure(value):
    if value is None:
        return "-"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def measure_cell(path, layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError(f"{path}: cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
    if all(flat_region(layout, cell, spec).is_empty() for _, _, spec, *_ in WIDE_RULES):
        raise CheckError(f"{path}: cell {cell.name} has no Metal1 to Metal5 or TopMetal2")

    failing, farthest = latchup(layout, cell, activ)
    wide = wide_spacing(layout, cell)

    # Print one row a rule
    print("  rule     count     worst     limit   nearest  figure (um)")
    print(f"  {'LU.b':<7}{failing:>6}{figure(farthest):>10}{TIE_REACH:>10.3f}{'-':>10}"
          "  largest distance from an N+ point outside NWell to a substrate tie")
    margin = None
    for name, metal_name, spec, width, run, space in WIDE_RULES:
        count, smallest, present, nearest = wide[name]
        about = (f"smallest space beside a {metal_name} line wider than {width:g} over a run above {run:g}"
                 if present else f"no {metal_name} in this cell")
        print(f"  {name:<7}{count:>6}{figure(smallest):>10}{space:>10.3f}{figure(nearest):>10}  {about}")
        if nearest is not None:
            margin = nearest - space if margin is None else min(margin, nearest - space)
    return failing, sum(count for count, *_ in wide.values()), farthest, margin


def measure_file(path):
    print(f"rules: reading {path}", flush=True)
    layout = read_layout(path)
    latchup_total = wide_total = 0
    farthest = margin = None
    for cell in layout.top_cells():
        print(f"rules: top cell {cell.name}", flush=True)
        failing, wide, cell_farthest, cell_margin = measure_cell(path, layout, cell)
        latchup_total += failing
        wide_total += wide
        farthest = larger(farthest, cell_farthest)
        margin = smaller(margin, cell_margin)
        sys.stdout.flush()
    return latchup_total, wide_total, farthest, margin


def larger(first, second):
    return second if first is None else first if second is None else max(first, second)


def smaller(first, second):
    return second if first is None else first if second is None else min(first, second)


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    latchup_total = wide_total = 0
    farthest = margin = None
    failed = []
    for path in paths:
        try:
            failing, wide, file_farthest, file_margin = measure_file(path)
        except CheckError as error:
            print(f"rules: {error}", file=sys.stderr, flush=True)
            failed.append(path)
            continue
        latchup_total += failing
        wide_total += wide
        farthest = larger(farthest, file_farthest)
        margin = smaller(margin, file_margin)

    # Give no figures at all when a file could not be measured
    if failed:
        print(f"rules: {len(failed)} of {len(paths)} files could not be measured, so no totals",
              file=sys.stderr)
        return 1

    # A layout with no N+ outside NWell has no tie distance, and one whose wide
    # lines have no neighbour within the search has a margin of at least the search
    if farthest is not None:
        print(f"rules_tie_max_um = {figure(farthest)}")
    else:
        print("rules: no N+ area outside NWell, so no tie distance")
    if margin is None:
        print(f"rules: no neighbour within {MARGIN_SEARCH:g} um past a wide-line rule")
        margin = MARGIN_SEARCH
    print(f"rules_space_margin_um = {margin:.3f}")
    print(f"rules_lu_b = {latchup_total}")
    print(f"rules_wide_space = {wide_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
