"""Exact recomputation of the ratio error E(R) of a capacitor group, kept apart from dalgrid."""

import argparse
import math
from fractions import Fraction


def units(value, r):
    # half away from zero, never below one unit
    return max(1, math.floor(value * r + Fraction(1, 2)))


def error_squared(values, counts):
    integrating, *inputs = values
    unit_integrating, *unit_inputs = counts
    total = sum((c / integrating - Fraction(u, unit_integrating)) ** 2 for c, u in zip(inputs, unit_inputs))
    return total / len(inputs)


def recompute(values, r_values, limit=None):
    values = [Fraction(str(v)) for v in values]
    rows = []
    for r in r_values:
        r = Fraction(str(r))
        counts = [units(v, r) for v in values]
        rows.append((r, counts, sum(counts), error_squared(values, counts)))

    # smallest E, then smallest R
    allowed = [row for row in rows if limit is None or row[2] <= limit]
    best = min(allowed, key=lambda row: (row[3], row[0]), default=None)
    return rows, best


def sweep(text):
    start, stop, step = (Fraction(part) for part in text.split(":"))
    count = (stop - start) // step
    return [start + k * step for k in range(count + 1)]


def decimal(value):
    for places in range(13):
        scaled = value * 10 ** places
        if scaled.denominator == 1:
            whole, part = divmod(scaled.numerator, 10 ** places)
            return f"{whole}.{part:0{places}d}" if places else str(whole)
    return str(value)


def line(row):
    r, counts, total, squared = row
    return f"R={decimal(r)} units={','.join(map(str, counts))} total={total} E={math.sqrt(squared):.6g}"


def main():
    parser = argparse.ArgumentParser(description="E(R) of a capacitor group, CA first")
    parser.add_argument("values", nargs="+")
    parser.add_argument("--r", required=True, help="START:STOP:STEP, STOP included")
    parser.add_argument("--limit", type=int)
    arguments = parser.parse_args()

    rows, best = recompute(arguments.values, sweep(arguments.r), arguments.limit)
    for row in rows:
        over = arguments.limit is not None and row[2] > arguments.limit
        print(line(row) + (" over limit" if over else ""))
    if best is None:
        raise SystemExit(f"no R meets the limit of {arguments.limit} units")
    print("best " + line(best))


if __name__ == "__main__":
    main()
