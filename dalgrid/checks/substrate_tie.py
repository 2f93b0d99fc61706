"""Check that every point of N+ Activ outside NWell lies within 20 um of a substrate tie (LU.b).

N+ Activ is Activ outside pSD and outside NWell, gates included. A tie is a piece of Activ in
pSD and outside NWell that carries at least one Cont. We grow the ties by a radius and look for
N+ Activ left uncovered, and a bisection on the radius finds the largest distance.
"""

import argparse
import math
import sys

from dalgrid.checks.common import InputError, db, flat_region, load_cell, places

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

# SG13G2 Layout Rules Rev. 0.4, section 7.2.2
LIMIT_UM = 20.0
CIRCLE_POINTS = 1024


def extract(layout, cell):
    regions = {name: flat_region(layout, cell, *spec) for name, spec in LAYERS.items()}
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    n_plus = (activ - psd - nwell).merged()
    p_plus = ((activ & psd) - nwell).merged()
    ties = p_plus.interacting(regions["Cont"])
    return n_plus, ties


def circle(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the circle and
    # its inradius is short by less than 2 dbu. The figure can read up to 2 nm high, and a
    # tie is never credited with reach it does not have.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """Every point within radius of a tie, built as the ties plus a band and discs along every edge."""
    disc = circle(radius)
    pieces = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal_x, normal_y = int(-edge.dy() * radius / length), int(edge.dx() * radius / length)
            start, end = edge.p1, edge.p2
            pieces.insert(db.Polygon([
                db.Point(start.x + normal_x, start.y + normal_y), db.Point(end.x + normal_x, end.y + normal_y),
                db.Point(end.x - normal_x, end.y - normal_y), db.Point(start.x - normal_x, start.y - normal_y)]))
            pieces.insert(disc.moved(start.x, start.y))
    return pieces


def uncovered(n_plus, ties, radius):
    if radius <= 0:
        return n_plus - ties
    return n_plus - grown(ties, radius)


def largest_distance(n_plus, ties, limit):
    """The least radius in dbu at which the grown ties cover n_plus, and whether that is within limit."""
    within = uncovered(n_plus, ties, limit).is_empty()
    if within:
        low, high = -1, limit
    else:
        span = (n_plus + ties).bbox()
        high = math.isqrt(span.width() ** 2 + span.height() ** 2) + 10
        if not uncovered(n_plus, ties, high).is_empty():
            raise InputError(f"ties grown by {high} dbu still leave N+ Activ uncovered")
        low = limit

    # low is never covered and high always is
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, within


def centres(region):
    points = [(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each()]
    return sorted(points)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="substrate_tie",
        description="Check that all N+ Activ outside NWell lies within 20 um of a substrate tie (LU.b).")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", nargs="?", help="cell to check, by default the single top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        n_plus, ties = extract(layout, cell)
        dbu = layout.dbu
        limit = round(LIMIT_UM / dbu)
        if n_plus.is_empty():
            print(f"substrate tie: pass largest distance 0.000 um, no N+ Activ outside NWell in {cell.name}")
            return 0
        if ties.is_empty():
            print(f"substrate tie: FAIL no substrate tie in {cell.name}, "
                  f"N+ Activ at {places(centres(n_plus), dbu)} um")
            return 1
        distance, within = largest_distance(n_plus, ties, limit)
    except InputError as error:
        print(f"substrate tie: error: {error}", file=sys.stderr)
        return 2

    summary = f"largest distance {distance * dbu:.3f} um from N+ Activ to a tie, limit {LIMIT_UM:g} um"
    if within:
        print(f"substrate tie: pass {summary}")
        return 0
    beyond = centres(uncovered(n_plus, ties, limit))
    farthest = centres(uncovered(n_plus, ties, distance - 1))
    print(f"substrate tie: FAIL {summary}, farthest at {places(farthest, dbu)} um, "
          f"beyond the limit at {places(beyond, dbu)} um")
    return 1


if __name__ == "__main__":
    sys.exit(main())
