"""Check that every contact and via lies wholly inside each layer that it joins.

The kit's enclosure rules (such as TV1.c) measure the cut's edges against the metal's from
inside, so a cut that crosses its metal's edge has no pair to measure and is never flagged.
"""

import argparse
import sys

from dalgrid.checks.common import InputError, db, flat_region, load_cell, places
from dalgrid.tech import LAYERS as GDS_LAYERS

LAYERS = {name: (number, 0) for name, number in GDS_LAYERS.items()}

# each cut and the layers it must lie inside; a contact lands on Activ or on GatPoly
PAIRS = [
    ("Cont", ("Activ", "GatPoly")),
    ("Cont", ("Metal1",)),
    ("Via1", ("Metal1",)),
    ("Via1", ("Metal2",)),
    ("Via2", ("Metal2",)),
    ("Via2", ("Metal3",)),
    ("Via3", ("Metal3",)),
    ("Via3", ("Metal4",)),
    ("Via4", ("Metal4",)),
    ("Via4", ("Metal5",)),
    ("TopVia1", ("Metal5",)),
    ("TopVia1", ("TopMetal1",)),
    ("TopVia2", ("TopMetal1",)),
    ("TopVia2", ("TopMetal2",)),
    ("Vmim", ("MIM",)),
    ("Vmim", ("TopMetal1",)),
]


def judge(regions, cut, landing):
    cuts = regions[cut].merged()
    land = db.Region()
    for name in landing:
        land += regions[name]
    outside = cuts.not_inside(land.merged())
    centres = sorted((shape.bbox().center().x, shape.bbox().center().y) for shape in outside.each())
    return cuts.count(), centres


def report(cut, landing, count, centres, dbu):
    where = " or ".join(landing)
    summary = f"{cut} in {where}: {len(centres)} of {count} outside"
    if not centres:
        return f"cut inside: pass {summary}"
    return f"cut inside: FAIL {summary}, at {places(centres, dbu)} um"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cut_inside",
        description="Check that every contact and via lies wholly inside each layer that it joins.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", nargs="?", help="cell to check, by default the single top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        regions = {name: flat_region(layout, cell, *spec) for name, spec in LAYERS.items()}
        cut_names = {cut for cut, _ in PAIRS}
        if all(regions[name].is_empty() for name in cut_names):
            raise InputError(f"no contact or via in {args.gds} under cell {cell.name}")
        results = [(cut, landing, *judge(regions, cut, landing)) for cut, landing in PAIRS]
    except InputError as error:
        print(f"cut inside: error: {error}", file=sys.stderr)
        return 2

    for cut, landing, count, centres in results:
        print(report(cut, landing, count, centres, layout.dbu))
    return 1 if any(centres for _, _, _, centres in results) else 0


if __name__ == "__main__":
    sys.exit(main())
