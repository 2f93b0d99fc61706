"""Capacitor ratios to whole units: the scale factor R by the RMS ratio error, then a min-max grid search.

Both follow A Discrete Optimization Method of Switched Capacitor Filters (Fushimi and Nakayama),
section 2.4 for the choice of R and sections 2.2 and 2.3 for the refinement.
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation

MOST_R = 100000


@dataclass(frozen=True)
class Row:
    r: Decimal
    units: tuple
    total: int
    error: float


@dataclass(frozen=True)
class Quantised:
    r: Decimal
    units: tuple
    total: int
    error: float
    rows: tuple


@dataclass(frozen=True)
class Refined:
    units: tuple
    before: float
    after: float
    rounds: int
    searches: int
    history: tuple


def exact(number, what):
    """A number as the decimal that was written, so that 1.4 x 2.5 is exactly 3.5."""
    if isinstance(number, bool):
        raise ValueError(f"{what} {number!r} is not a number")
    try:
        value = number if isinstance(number, Decimal) else Decimal(str(number))
    except (InvalidOperation, ValueError):
        raise ValueError(f"{what} {number!r} is not a number") from None
    if not value.is_finite():
        raise ValueError(f"{what} {number} is not a finite number")
    return value


def round_units(value):
    # half away from zero, as the worked group lands on halves (1.0 x 2.5)
    return max(1, int(value.quantize(Decimal(1), rounding=ROUND_HALF_UP)))


def ratio_error(values, units):
    """E(R) of equation 19: the RMS error of the input-to-integrating ratios."""
    integrating, inputs = values[0], values[1:]
    squares = [(float(value / integrating) - count / units[0]) ** 2 for value, count in zip(inputs, units[1:])]
    return math.sqrt(sum(squares) / len(squares))


def check_group(values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError("give the group as a list of capacitor values")
    values = [exact(value, "capacitor value") for value in values]
    if len(values) < 2:
        raise ValueError(f"a group needs the integrating capacitor and at least one input, not {len(values)} value(s)")
    for value in values:
        if value <= 0:
            raise ValueError(f"capacitor value {value} is not positive")
    return values


def quantise_group(values, r_values, total_limit=None):
    """Units of a group (integrating capacitor first) at the R of least E(R) within the unit limit."""
    values = check_group(values)
    r_values = [exact(r, "R") for r in r_values]
    if not r_values:
        raise ValueError("no R to try")
    for r in r_values:
        if r <= 0:
            raise ValueError(f"R {r} is not positive")
    if total_limit is not None and (isinstance(total_limit, bool) or not isinstance(total_limit, int)):
        raise ValueError(f"the unit limit {total_limit!r} is not a whole number")

    rows = []
    for r in r_values:
        units = tuple(round_units(r * value) for value in values)
        rows.append(Row(r, units, sum(units), ratio_error(values, units)))

    allowed = [row for row in rows if total_limit is None or row.total <= total_limit]
    if not allowed:
        least = min(row.total for row in rows)
        raise ValueError(f"no R meets the limit of {total_limit} units; the least total is {least}")
    best = min(allowed, key=lambda row: (row.error, row.r))
    return Quantised(best.r, best.units, best.total, best.error, tuple(rows))


def r_range(text):
    """START:STOP:STEP, both ends included, as exact decimals."""
    if not text.strip():
        raise ValueError("the R range is empty")
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError(f"the R range {text!r} is not START:STOP:STEP")
    start, stop, step = (exact(part.strip(), "R range bound") for part in parts)
    if step == 0:
        raise ValueError("the R step is zero")
    if step < 0:
        raise ValueError(f"the R step {step} is negative")
    if stop < start:
        raise ValueError(f"the R range {text} is reversed")
    if start <= 0:
        raise ValueError(f"R must be positive, the range starts at {start}")
    count = int((stop - start) / step) + 1
    if count > MOST_R:
        raise ValueError(f"the R range gives {count} values, more than {MOST_R}")
    return [start + index * step for index in range(count)]


# refinement

def deviations(values, target, weights):
    return [weight * abs(value - goal) for value, goal, weight in zip(values, target, weights)]


def worst_point(deviation):
    """Index of the largest deviation, the first of equals."""
    worst = 0
    for index, value in enumerate(deviation):
        if value > deviation[worst]:
            worst = index
    return worst


def normalised_sensitivity(response, units, weights, point, delta=1e-3):
    """Equation 11 at one frequency point, from central differences of the continuous response."""
    sensitivity = []
    for index in range(len(units)):
        up, down = list(map(float, units)), list(map(float, units))
        up[index] += delta
        down[index] -= delta
        slope = [(high - low) / (2 * delta) for high, low in zip(response(up), response(down))]
        spread = sum(abs(value * weight) for value, weight in zip(slope, weights))
        sensitivity.append(slope[point] / spread if spread > 0 else 0.0)
    return sensitivity


def one_unit_change(response, units, point, index, here=None):
    """The larger move of the response at the point for one unit up or, where allowed, one down (t' of eq. 14)."""
    if here is None:
        here = response(units)[point]
    moves = []
    for step in (1, -1):
        moved = list(units)
        moved[index] += step
        if moved[index] >= 1:
            moves.append(abs(response(moved)[point] - here))
    return max(moves)


def choose_variables(response, units, weights, point, p, sensitivity_limit):
    sensitivity = normalised_sensitivity(response, units, weights, point)
    here = response(units)[point]
    order = sorted(range(len(units)), key=lambda index: (-abs(sensitivity[index]), index))
    chosen = []
    for index in order:
        if len(chosen) == p:
            break
        if one_unit_change(response, units, point, index, here) < sensitivity_limit:
            chosen.append(index)
    return chosen


def check_refine(units, target, weights, p, q, sensitivity_limit):
    units = list(units)
    for count in units:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"unit count {count!r} is not a whole number of at least one")
    if not target or len(target) != len(weights):
        raise ValueError(f"{len(target)} target points against {len(weights)} weights")
    for weight in weights:
        if not weight > 0:
            raise ValueError(f"weight {weight} is not positive")
    for name, value in (("p", p), ("q", q)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a whole number of at least one, not {value!r}")
    if not sensitivity_limit > 0:
        raise ValueError(f"the sensitivity limit {sensitivity_limit} is not positive")
    return units


def refine(response, units, target, weights, p, q, sensitivity_limit, tolerance=0.0, max_rounds=100):
    """Min-max search over plus or minus q units of p chosen variables, repeated from the best point.

    response maps a list of unit counts (floats for the sensitivities) to the response at every point.
    It stops when a round finds no smaller largest deviation, or once that deviation is within tolerance.
    """
    units = check_refine(units, target, weights, p, q, sensitivity_limit)

    def largest(point_units):
        values = response(point_units)
        if len(values) != len(target):
            raise ValueError(f"the response gives {len(values)} points, the target {len(target)}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"the response at {list(point_units)} is not finite")
        deviation = deviations(values, target, weights)
        return max(deviation), worst_point(deviation)

    current, point = largest(units)
    before, history = current, [current]
    rounds = searches = 0
    while current > tolerance and searches < max_rounds:
        chosen = choose_variables(response, units, weights, point, p, sensitivity_limit)
        if not chosen:
            break
        searches += 1
        best, best_units, best_point = current, units, point
        for steps in itertools.product(range(-q, q + 1), repeat=len(chosen)):
            trial = list(units)
            for index, step in zip(chosen, steps):
                trial[index] += step
            if min(trial) < 1:
                continue
            deviation, worst = largest(trial)
            if deviation < best:
                best, best_units, best_point = deviation, trial, worst
                if best <= tolerance:
                    break
        if best >= current:
            break
        current, units, point = best, best_units, best_point
        rounds += 1
        history.append(current)
    return Refined(tuple(units), before, current, rounds, searches, tuple(history))


# command line

def table(result, limit):
    width = max(len(",".join(map(str, row.units))) for row in result.rows)
    lines = [f"{'R':>8}  {'units':<{width}}  {'total':>5}  E(R)"]
    for row in result.rows:
        note = "  over limit" if limit is not None and row.total > limit else ""
        lines.append(f"{row.r:>8}  {','.join(map(str, row.units)):<{width}}  {row.total:>5}  {row.error:.6g}{note}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dalgrid.quantise",
                                     description="units of one capacitor group, integrating capacitor first")
    parser.add_argument("values", nargs="*", metavar="VALUE")
    parser.add_argument("--r", required=True, help="START:STOP:STEP of the scale factor R")
    parser.add_argument("--limit", type=int, help="most units the group may take")
    args = parser.parse_args(argv)

    try:
        result = quantise_group(args.values, r_range(args.r), args.limit)
    except ValueError as error:
        parser.error(str(error))

    print("\n".join(table(result, args.limit)))
    print(f"best R={result.r} units={','.join(map(str, result.units))} total={result.total} E={result.error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
