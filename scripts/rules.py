# Latch-up and wide-line spacing rules

import argparse
import math
import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    print("rules cannot run: this python has no klayout module", file=sys.stderr)
    sys.exit(2)

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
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

LU_B = 20.0

# Rule, layer, least space, and the width and run above which it applies
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    SPACING.append((f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# Use a 256-point disk, which keeps a 20 um distance within 2 nm
CIRCLE_POINTS = 256
SHOWN = 10


class CannotRun(Exception):
    pass


def figure_name(rule):
    return rule.lower().replace(".", "_")


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def disk_offsets(radius):
    offsets = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        offsets.append((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return offsets


def disk(radius):
    return db.Polygon([db.Point(x, y) for x, y in disk_offsets(radius)])


# Grow each tie piece by a disk
#
# A box is grown by placing each quarter of the disk on its own corner,
# which is about twenty times faster than minkowski_sum on a real cell.
def grown(pieces, radius):
    offsets = disk_offsets(radius) + disk_offsets(radius)[:1]
    quarter = CIRCLE_POINTS // 4
    region = db.Region()
    for piece in pieces:
        if not piece.is_box():
            region.insert(db.Region(piece).minkowski_sum(disk(radius)))
            continue
        box = piece.bbox()
        corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
        points = []
        for number, (x, y) in enumerate(corners):
            for dx, dy in offsets[number * quarter:(number + 1) * quarter + 1]:
                points.append(db.Point(x + dx, y + dy))
        region.insert(db.Polygon(points))
    region.merge()
    return region


def centre(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no GDS file {path}")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start != b"\x00\x06\x00\x02" and start[:2] != b"\x1f\x8b":
        raise CannotRun(f"{path} is not a GDS II stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise CannotRun(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
        regions[name].merge()
    return regions


def uncovered(nplus, pieces, radius):
    return nplus - grown(pieces, radius)


def check_latchup(regions, dbu):
    outside = regions["NWell"] + regions["PWell.block"]
    activ = regions["Activ"] - outside
    nplus = activ - regions["pSD"] - regions["nSD.block"]
    ties = activ & regions["pSD"]
    print(f"nplus_areas = {nplus.count()}")
    print(f"substrate_ties = {ties.count()}")
    if nplus.is_empty():
        raise CannotRun("no N+ area outside NWell, so LU.b cannot be measured")
    if ties.is_empty():
        print("lu_b_um = none")
        print(f"LU.b fail: no substrate tie for {nplus.count()} N+ areas")
        return 1

    # Bisect the least tie growth that covers every N+ point
    pieces = list(ties.decompose_trapezoids_to_region().each())
    extent = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height())) + 1
    if not uncovered(nplus, pieces, high).is_empty():
        raise CannotRun("N+ area left uncovered by ties grown over the whole layout")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = next(uncovered(nplus, pieces, low).each()).bbox()
    print(f"lu_b_um = {high * dbu:.3f}")
    print(f"farthest N+ point near {centre(farthest, dbu)}")

    # Judge at the bound itself
    outside_bound = uncovered(nplus, pieces, round(LU_B / dbu))
    outside_bound.merge()
    if outside_bound.is_empty():
        print(f"LU.b pass: every N+ point lies within {high * dbu:.3f} um of a substrate tie, bound {LU_B:g} um")
        return 0
    print(f"LU.b fail: {plural(outside_bound.count(), 'N+ part')} farther than {LU_B:g} um from a substrate tie")
    for polygon in list(outside_bound.each())[:SHOWN]:
        print(f"  LU.b at {centre(polygon.bbox(), dbu)}")
    if outside_bound.count() > SHOWN:
        print(f"  and {outside_bound.count() - SHOWN} more")
    return outside_bound.count()


# Index the wide-part edges by the line they lie on
def segment_index(edges):
    index = {}
    others = []
    for edge in edges.each():
        if edge.p1.y == edge.p2.y:
            index.setdefault(("y", edge.p1.y), []).append(sorted((edge.p1.x, edge.p2.x)))
        elif edge.p1.x == edge.p2.x:
            index.setdefault(("x", edge.p1.x), []).append(sorted((edge.p1.y, edge.p2.y)))
        else:
            others.append(edge)
    return index, db.Edges(others)


# Clip a metal edge to the wide-part edges along it
def wide_parts(edge, index, others):
    if edge.p1.y == edge.p2.y:
        low, high = sorted((edge.p1.x, edge.p2.x))
        parts = []
        for start, stop in index.get(("y", edge.p1.y), []):
            if min(high, stop) > max(low, start):
                parts.append(db.Edge(max(low, start), edge.p1.y, min(high, stop), edge.p1.y))
        return parts
    if edge.p1.x == edge.p2.x:
        low, high = sorted((edge.p1.y, edge.p2.y))
        parts = []
        for start, stop in index.get(("x", edge.p1.x), []):
            if min(high, stop) > max(low, start):
                parts.append(db.Edge(edge.p1.x, max(low, start), edge.p1.x, min(high, stop)))
        return parts
    return list((db.Edges([edge]) & others).each())


# Measure how far one edge runs beside another
def projected_run(part, other):
    length = part.length()
    if length == 0:
        return 0
    direction = part.d()
    ends = [((point.x - part.p1.x) * direction.x + (point.y - part.p1.y) * direction.y) / length
            for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


# Keep the space and notch pairs where one side runs along a wide part
def beside_wide(metal, index, others, distance, least_run):
    pairs = metal.space_check(distance, False, db.Region.Euclidian, None, least_run, None)
    kept = []
    for pair in pairs.each():
        run = 0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in wide_parts(edge, index, others):
                run = max(run, projected_run(part, other))
        if run >= least_run:
            kept.append(pair)
    return kept


def check_spacing(rule, layer, space, width, run, regions, dbu):
    name = figure_name(rule)
    metal = regions[layer]
    source = metal - regions["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{name}_um = none")
        print(f"{rule} pass: no {layer} line wider than {width:g} um")
        return 0
    index, others = segment_index(wide.edges())
    least_run = round(run / dbu) + 1

    # Search twice the bound for the least space
    search = beside_wide(metal, index, others, round(2 * space / dbu), least_run)
    if not search:
        print(f"{name}_um = none")
        print(f"{rule} pass: no {layer} space below {2 * space:g} um beside lines wider than {width:g} um"
              f" over runs above {run:g} um")
        return 0
    least = min(pair.distance() for pair in search) * dbu
    print(f"{name}_um = {least:.3f}")

    # Judge at the bound itself
    violations = beside_wide(metal, index, others, round(space / dbu), least_run)
    verdict = "fail" if violations else "pass"
    print(f"{rule} {verdict}: least space {least:.3f} um beside {layer} lines wider than {width:g} um"
          f" over runs above {run:g} um, bound {space:g} um")
    for pair in violations[:SHOWN]:
        print(f"  {rule} at {centre(pair.bbox(), dbu)} space {pair.distance() * dbu:.3f} um")
    if len(violations) > SHOWN:
        print(f"  and {len(violations) - SHOWN} more")
    return len(violations)


def list_rules():
    for name, (number, datatype) in LAYERS.items():
        print(f"layer {name} {number}/{datatype}")
    print(f"rule LU.b distance {LU_B:g}")
    for rule, layer, space, width, run in SPACING:
        print(f"rule {rule} {layer} space {space:g} width {width:g} run {run:g}")


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS cell")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--expect", default="Metal1",
                        help="comma-separated metal layers that the cell must contain (default Metal1)")
    parser.add_argument("--list", action="store_true", help="print the layers and bounds, then stop")
    options = parser.parse_args()
    if options.list:
        list_rules()
        return 0
    if options.gds is None or options.top is None:
        parser.print_usage(sys.stderr)
        raise CannotRun("give a GDS file and a top cell")
    expected = [name for name in options.expect.split(",") if name]
    for name in expected:
        if name not in {layer for _, layer, _, _, _ in SPACING}:
            raise CannotRun(f"unknown metal layer {name} in --expect")

    print(f"reading {options.gds}, top cell {options.top}")
    layout, top = read_top(options.gds, options.top)
    dbu = layout.dbu
    regions = flat_regions(layout, top)

    # Measure the latch-up distance
    violations = check_latchup(regions, dbu)

    # Measure the space beside wide lines
    for layer in dict.fromkeys(layer for _, layer, _, _, _ in SPACING):
        count = regions[layer].count()
        print(f"{layer.lower()}_shapes = {count}")
        if count == 0 and layer in expected:
            raise CannotRun(f"no {layer} shapes in {options.top}")
    if all(regions[layer].is_empty() for _, layer, _, _, _ in SPACING):
        raise CannotRun(f"no metal on any rule layer in {options.top}")
    for rule, layer, space, width, run in SPACING:
        if regions[layer].is_empty():
            print(f"{rule} not measured: no {layer} shapes")
            continue
        violations += check_spacing(rule, layer, space, width, run, regions, dbu)

    if violations:
        print(f"rules fail: {plural(violations, 'violation')}")
        return 1
    print("rules pass")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CannotRun as reason:
        sys.stdout.flush()
        print(f"rules cannot run: {reason}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        sys.stdout.flush()
        traceback.print_exc()
        print("rules cannot run: the script stopped on an error", file=sys.stderr)
        sys.exit(2)
