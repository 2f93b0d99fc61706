"""Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR).

A line counts as wide where it survives an opening by half the rule's width, as in the kit's
deck. Every metal edge is then measured against the wide parts with projection metrics, and a
pair counts when its parallel run is more than the rule's run.
"""

import argparse
import sys
from dataclasses import dataclass

from dalgrid.checks.common import InputError, db, flat_region, load_cell, places

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# TM2.bR is not checked within IND regions
INDUCTOR = (27, 0)

# pairs up to this many times the space are searched to report the least space
REACH = 2


@dataclass
class Rule:
    name: str
    metal: str
    space: float
    width: float
    run: float


# SG13G2 Layout Rules Rev. 0.4, sections 5.16, 5.17 and 5.25
RULES = [Rule("M1.e", "Metal1", 0.22, 0.3, 1.0), Rule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    RULES += [Rule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
              Rule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


@dataclass
class Result:
    rule: Rule
    drawn: bool
    wide: bool
    violations: list
    least: object


def wide_parts(metal, width, excluded):
    half = width // 2
    return (metal - excluded).sized(-half).sized(half)


def pairs(metal, wide, space, run):
    # Shielding stays off. With it on, a wide part hides behind the edge of its own line,
    # which lies on top of it, and two wide lines side by side are never measured.
    found = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1, None, False)
    unique = {}
    for pair in found.each():
        ends = sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                      for edge in (pair.first, pair.second))
        unique.setdefault(tuple(ends), pair)
    return sorted(unique.values(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))


def judge(rule, metal, excluded, dbu):
    space, width, run = (round(value / dbu) for value in (rule.space, rule.width, rule.run))
    wide = wide_parts(metal, width, excluded)
    if wide.is_empty():
        return Result(rule, not metal.is_empty(), False, [], None)
    violations = pairs(metal, wide, space, run)
    near = pairs(metal, wide, REACH * space, run)
    least = near[0].distance() if near else None
    return Result(rule, True, True, violations, least)


def report(result, dbu):
    rule = result.rule
    reach = REACH * rule.space
    if not result.drawn:
        figure = f"no {rule.metal} drawn"
    elif not result.wide:
        figure = f"no line wider than {rule.width:g} um"
    elif result.least is None:
        figure = f"no applicable pair within {reach:g} um"
    else:
        figure = f"least space {result.least * dbu:.3f} um"
    count = len(result.violations)
    summary = (f"{rule.name} {rule.metal}: {count} violation{'' if count == 1 else 's'}, {figure}, "
               f"limit {rule.space:g} um beside lines wider than {rule.width:g} um over runs above {rule.run:g} um")
    if not result.violations:
        return f"wide metal: pass {summary}"
    centres = [(pair.bbox().center().x, pair.bbox().center().y) for pair in result.violations]
    return f"wide metal: FAIL {summary}, at {places(centres, dbu)} um"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="wide_metal",
        description="Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", nargs="?", help="cell to check, by default the single top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        metals = {name: flat_region(layout, cell, *spec) for name, spec in METALS.items()}
        if all(region.is_empty() for region in metals.values()):
            raise InputError(f"no metal in {args.gds} under cell {cell.name}")
        inductor = flat_region(layout, cell, *INDUCTOR)
        results = [judge(rule, metals[rule.metal], inductor if rule.metal == "TopMetal2" else db.Region(),
                         layout.dbu) for rule in RULES]
    except InputError as error:
        print(f"wide metal: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(report(result, layout.dbu))
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
