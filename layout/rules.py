import argparse
import math
import sys

import klayout.db as db
import numpy as np

# KIT LAYERS (layer, datatype of the drawing purpose, from sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)         # not an implant of Activ, see below
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)  # no wide-line rule
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    ACTIV: "Activ", PSD: "pSD", NSD: "nSD", NWELL: "NWell", NBULAY: "nBuLay",
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
    METAL5: "Metal5", TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2",
}

# LATCH-UP
TIE_REACH = 20.0     # um
DISK_VERTICES = 256
BISECTION_STEP = 0.002  # um

# WIDE-METAL SPACING: name, layer, width above, run above, least space (um)
SPACING_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
SEARCH_FACTOR = 5    # spaces are measured out to this many times the limit

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# READING

def read_top(path, top_name):
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error.strerror}") from None
    if start != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).strip()}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} contains no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}); choose one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.B TIE DISTANCE
#
# N+ Activ is Activ outside pSD and outside NWell, so a partly covered Activ
# counts with its uncovered part. The n+ implant is the default for Activ in
# this kit, so nSD plays no part, and ThickGateOx, SalBlock and gates over
# Activ do not change the type. A substrate tie is Activ inside pSD and
# outside NWell. Activ over nBuLay and outside NWell sits in an isolated PWell,
# so its N+ must reach a tie over the same nBuLay island, and such a tie
# serves nothing outside it.

def disk(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the
    # circle and every point covered by a grown tie is within the radius. The
    # check is therefore conservative by at most radius * (1 - cos(pi / n)),
    # 1.5 nm at 20 um.
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    window = nplus.bbox().enlarged(reach, reach)
    near = ties & db.Region(window)
    if near.is_empty():
        return nplus.dup()
    return nplus - near.minkowski_sum(disk(reach))


def vertex_distance(nplus, ties):
    """Largest distance from a vertex of N+ to the nearest tie edge, a lower
    bound of the largest distance from any point."""
    points = np.array([(edge.p1.x, edge.p1.y) for polygon in nplus.each()
                       for edge in polygon.each_edge()], dtype=float)
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each()
                         for edge in polygon.each_edge()], dtype=float)
    start, run = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((run ** 2).sum(axis=1), 1.0)
    nearest = []
    rows = max(1, 2_000_000 // len(segments))
    for first in range(0, len(points), rows):
        offset = points[first:first + rows, None, :] - start[None, :, :]
        along = np.clip((offset * run).sum(axis=2) / length, 0.0, 1.0)
        gap = offset - along[:, :, None] * run
        nearest.append(np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return int(np.concatenate(nearest).max())


def farthest_point(nplus, ties, limit, step):
    """Return an upper bound of the largest N+ to tie distance, the part of N+
    still uncovered just below it, and the N+ left uncovered at the limit."""
    left_at_limit = uncovered(nplus, ties, limit)
    if left_at_limit.is_empty():
        low, high, remainder = 0, limit, nplus
    else:
        span = nplus.bbox() + ties.bbox()
        low = limit
        high = int(math.hypot(span.width(), span.height()) / math.cos(math.pi / DISK_VERTICES)) + 2
        remainder = left_at_limit

    # The worst point is usually a vertex of N+, so the radii next to the
    # vertex bound are tried first. Each try grows the ties once, which is the
    # slow step on large layouts.
    bound = vertex_distance(remainder, ties)
    guesses = [bound - step, bound + step]
    while high - low > step:
        while guesses and not low < guesses[0] < high:
            guesses.pop(0)
        middle = guesses.pop(0) if guesses else (low + high) // 2
        left = uncovered(remainder, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remainder = left
    return high, remainder, left_at_limit


def centre(region):
    polygon = next(iter(region.each()))
    return polygon.bbox().center()


def latch_up(layout, cell, dbu):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}), "
                          "so LU.b cannot be checked")
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    nbulay = flat_region(layout, cell, NBULAY)

    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return ["LU.b no N+ Activ outside NWell"], 0

    # substrate and isolated PWell islands
    groups = [(nplus - nbulay, ties - nbulay)]
    for island in nbulay.each():
        island_region = db.Region(island)
        groups.append((nplus & island_region, ties & island_region))

    limit = round(TIE_REACH / dbu)
    step = max(1, round(BISECTION_STEP / dbu))
    worst = None
    violations = 0
    untied = []
    for group_nplus, group_ties in groups:
        if group_nplus.is_empty():
            continue
        if group_ties.is_empty():
            untied.append(group_nplus)
            violations += group_nplus.count()
            continue
        distance, remainder, left = farthest_point(group_nplus, group_ties, limit, step)
        violations += left.count()
        if worst is None or distance > worst[0]:
            worst = (distance, centre(remainder))

    lines = []
    if untied:
        where = centre(untied[0])
        lines.append(f"LU.b worst: no tie for N+ Activ at ({where.x * dbu:.2f}, {where.y * dbu:.2f}) "
                     f"on Activ, limit {TIE_REACH:g} um: FAIL")
    if worst is not None:
        distance, where = worst
        verdict = "pass" if distance <= limit else "FAIL"
        lines.append(f"LU.b worst {distance * dbu:.2f} um "
                     f"at ({where.x * dbu:.2f}, {where.y * dbu:.2f}) on Activ, "
                     f"limit {TIE_REACH:g} um: {verdict}")
    return lines, violations


# WIDE-METAL SPACING
#
# Width is the distance between opposite edges of a line. The wide part of a
# layer is what survives sizing in by half the threshold and back out, so a
# line exactly at the threshold is not wide. Only the edges of that wide part
# are checked, against every edge of the layer, notches included. The
# parallel run is the length over which a wide edge and the facing edge
# overlap when one is projected on the other, and it must exceed the run
# threshold. Spaces are measured perpendicular to the edges.

def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def spacing(layout, cell, dbu, rule):
    name, layer, width, run, limit = rule
    layer_name = LAYER_NAMES[layer]
    metal = flat_region(layout, cell, layer)
    if metal.is_empty():
        return [f"{name} no shapes on {layer_name}"], 0

    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return [f"{name} no line on {layer_name} wider than {width:g} um"], 0

    # A grown copy catches wide edges that rounding moved by one unit.
    wide_edges = metal.edges() & wide.sized(1)
    reach = round(SEARCH_FACTOR * limit / dbu)
    pairs = wide_edges.separation_check(metal.edges(), reach, False, db.Metrics.Projection,
                                        None, round(run / dbu) + 1, None)

    limit_dbu = round(limit / dbu)
    seen = set()
    smallest = None
    violations = 0
    for pair in pairs.each():
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        if key in seen:
            continue
        seen.add(key)
        distance = pair.distance()
        if distance < limit_dbu:
            violations += 1
        if smallest is None or distance < smallest[0]:
            smallest = (distance, pair.bbox().center())

    if smallest is None:
        return [f"{name} nothing within {reach * dbu:g} um of a line on {layer_name} wider "
                f"than {width:g} um over a run above {run:g} um, limit {limit:g} um: pass"], 0
    distance, where = smallest
    verdict = "pass" if violations == 0 else "FAIL"
    return [f"{name} smallest space {distance * dbu:.3f} um at ({where.x * dbu:.3f}, "
            f"{where.y * dbu:.3f}) on {layer_name}, limit {limit:g} um: {verdict}"], violations


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    options = parser.parse_args(arguments)

    try:
        layout, cell = read_top(options.gds, options.top)
        dbu = layout.dbu
        lines, violations = latch_up(layout, cell, dbu)
        for rule in SPACING_RULES:
            rule_lines, rule_violations = spacing(layout, cell, dbu, rule)
            lines += rule_lines
            violations += rule_violations
    except LayoutError as error:
        print(f"rules: ERROR {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if violations:
        print(f"rules: FAIL ({violations} violations)")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
