"""Figures of two sign-off runs of the same benches side by side, each against its row.

    python -m blocks.sc_integrator.extraction_compare FIRST SECOND --bench coef_bits --bench settle

FIRST and SECOND are run folders of `signoff run` or `signoff sim`; each bench's post.log at the
corner is read from both. A figure that a row of the limits file judges must meet it in the
second run, and with --within, the figures named by --figures may move by less than that much.
"""

import argparse
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

from blocks.sc_integrator.reltol_check import figures as read_figures
from blocks.sc_integrator.mc_report import SampleError


class CompareError(Exception):
    pass


def rows(limits, benches):
    """{bench.figure: [(row, min, max)]} of the rows that one nominal run judges."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {limits}: {error}") from None
    found = {}
    for row in spec.get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        if bench not in benches or row.get("samples") or row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            raise CompareError(f"{limits}: row {row.get('name')} has no limit")
        found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def post_figures(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    try:
        values = read_figures(path, names=())
    except SampleError as error:
        raise CompareError(str(error)) from None
    if not values:
        raise CompareError(f"{path / 'post.log'} holds no figure")
    return {f"{bench}.{name}": value for name, value in values.items()}


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value misses it."""
    sides = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(sides)


def compare(first, second, benches, corner, limits, within=None, patterns=()):
    """(table lines, failures)."""
    judged = rows(limits, benches) if limits else {}
    lines, failures = [], []
    for bench in benches:
        one, two = post_figures(first, bench, corner), post_figures(second, bench, corner)
        missing = sorted(set(one) ^ set(two))
        if missing:
            raise CompareError(f"{bench} at {corner}: only one run prints {', '.join(missing)}")
        absent = [figure for figure in judged if figure.startswith(bench + ".") and figure not in one]
        if absent:
            raise CompareError(f"{bench} at {corner}: no figure {', '.join(absent)} for its row")
        for figure in one:
            move = two[figure] - one[figure]
            note = []
            for name, low, high in judged.get(figure, []):
                spare = margin(one[figure], low, high)
                left = margin(two[figure], low, high)
                limit = f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else f"{low:g} to {high:g}"
                note.append(f"{name} ({limit}), {'met' if left >= 0 else 'MISSED'}")
                if left < 0:
                    failures.append(f"{figure} = {two[figure]:.6g} misses {name} ({limit})")
                if spare > 0 and abs(move) > spare / 10:
                    note.append(f"moved by more than a tenth of the margin {spare:.4g}")
            if within is not None and any(fnmatch.fnmatchcase(figure.split(".", 1)[1], pattern) for pattern in patterns):
                if not abs(move) < within:
                    failures.append(f"{figure} moved by {move:+.4g}, not within {within:g}")
                note.append(f"within {within:g}: {'yes' if abs(move) < within else 'NO'}")
            lines.append((figure, one[figure], two[figure], move, "; ".join(note)))
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", help="limits file whose rows the second run must meet")
    parser.add_argument("--within", type=float, help="largest move of the figures that --figures names")
    parser.add_argument("--figures", action="append", default=[], help="figure names, * allowed")
    parser.add_argument("--names", nargs=2, default=("first", "second"))
    args = parser.parse_args(argv)
    if (args.within is None) != (not args.figures):
        parser.error("--within and --figures go together")

    try:
        lines, failures = compare(args.first, args.second, args.bench, args.corner, args.limits,
                                  args.within, args.figures)
    except CompareError as error:
        print(f"extraction_compare: {error}", file=sys.stderr)
        return 2

    width = max(len(line[0]) for line in lines)
    print(f"{'figure':<{width}}  {args.names[0]:>12}  {args.names[1]:>12}  {'move':>10}  rows")
    for figure, one, two, move, note in lines:
        print(f"{figure:<{width}}  {one:>12.6g}  {two:>12.6g}  {move:>+10.4g}  {note}")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"extraction compare: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
