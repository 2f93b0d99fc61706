import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from independent_quantise import recompute

SCRIPT = Path(__file__).parent / "independent_quantise.py"

# worked group of section 2.4 of A Discrete Optimization Method of Switched Capacitor Filters, CA first
GROUP = ["6.8", "2.7", "1.4", "1.0"]
SWEEP = [f"{1 + k / 2:.1f}" for k in range(9)]


def by_r(rows):
    return {row[0]: row for row in rows}


def test_units_rounded_half_away_from_zero():
    rows = by_r(recompute(GROUP, SWEEP)[0])
    assert rows[Fraction(1)][1:3] == ([7, 3, 1, 1], 12)
    assert rows[Fraction(5, 2)][1:3] == ([17, 7, 4, 3], 31)


def test_best_without_limit():
    rows, best = recompute(GROUP, SWEEP)
    assert [row[0] for row in rows] == [Fraction(2 + k, 2) for k in range(9)]
    assert best[:3] == (Fraction(3), [20, 8, 4, 3], 35)

    # ratio errors of -1/340, 2/340 and -1/340
    assert best[3] == Fraction(1, 57800)


def test_limit_one_unit_under_moves_the_best():
    assert recompute(GROUP, SWEEP, limit=35)[1][0] == 3

    best = recompute(GROUP, SWEEP, limit=34)[1]
    assert best[:3] == (Fraction(2), [14, 5, 3, 2], 24)
    assert best[3] == Fraction(127, 226576)


def test_no_r_under_the_limit():
    assert recompute(GROUP, SWEEP, limit=11)[1] is None


def test_equal_error_goes_to_the_smaller_r():
    assert recompute(["2", "1"], ["2", "1"])[1][0] == 1


@pytest.mark.parametrize("limit", [None, 34])
def test_library_agrees(limit):
    from dalgrid.quantise import quantise_group

    r_values = [1.0 + 0.5 * k for k in range(9)]
    result = quantise_group([6.8, 2.7, 1.4, 1.0], r_values, limit)
    rows, best = recompute(GROUP, SWEEP, limit)

    assert Fraction(str(result.r)) == best[0]
    assert result.units == tuple(best[1])
    assert result.total == best[2]
    assert result.error == pytest.approx(math.sqrt(best[3]), abs=1e-12)

    assert [Fraction(str(row.r)) for row in result.rows] == [row[0] for row in rows]
    for row, exact in zip(result.rows, rows):
        assert row.units == tuple(exact[1])
        assert row.total == exact[2]
        assert row.error == pytest.approx(math.sqrt(exact[3]), abs=1e-12)


@pytest.mark.parametrize("extra, last", [
    ([], "best R=3 units=20,8,4,3 total=35 E=0.00415945"),
    (["--limit", "34"], "best R=2 units=14,5,3,2 total=24 E=0.0236753"),
])
def test_command_line(extra, last):
    result = subprocess.run([sys.executable, str(SCRIPT), *GROUP, "--r", "1.0:5.0:0.5", *extra],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert len(lines) == 10
    assert lines[-1] == last


def test_command_line_fails_when_no_r_meets_the_limit():
    result = subprocess.run([sys.executable, str(SCRIPT), *GROUP, "--r", "1.0:5.0:0.5", "--limit", "11"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no R meets the limit of 11 units" in result.stderr
    assert "best" not in result.stdout
