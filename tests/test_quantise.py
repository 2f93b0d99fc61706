import subprocess
import sys
from decimal import Decimal

import pytest

from dalgrid.quantise import one_unit_change, quantise_group, r_range, refine, worst_point

WORKED = [6.8, 2.7, 1.4, 1.0]
WORKED_R = r_range("1.0:5.0:0.5")


def run(*args):
    return subprocess.run([sys.executable, "-m", "dalgrid.quantise", *args], capture_output=True, text=True)


# the scale factor

def test_worked_group():
    result = quantise_group(WORKED, WORKED_R)
    assert (result.r, result.units, result.total) == (Decimal("3.0"), (20, 8, 4, 3), 35)
    assert result.error == pytest.approx(0.00415945, rel=1e-5)
    assert [row.units for row in result.rows][:2] == [(7, 3, 1, 1), (10, 4, 2, 2)]
    assert len(result.rows) == 9


def test_halves_round_away_from_zero():
    # 1.4 x 2.5 and 1.0 x 2.5 land on halves
    row = quantise_group(WORKED, ["2.5"]).rows[0]
    assert row.units == (17, 7, 4, 3)


def test_every_capacitor_keeps_one_unit():
    assert quantise_group([10.0, 0.2], ["1.0"]).units == (10, 1)


def test_limit_just_under_the_best_total_moves_r():
    assert quantise_group(WORKED, WORKED_R, 35).r == Decimal("3.0")
    moved = quantise_group(WORKED, WORKED_R, 34)
    assert (moved.r, moved.units, moved.total) == (Decimal("2.0"), (14, 5, 3, 2), 24)


@pytest.mark.parametrize("r_values", [["2.0", "4.0"], ["4.0", "2.0"]])
def test_equal_error_goes_to_the_smaller_r(r_values):
    # both R give exact ratios, so E(R) is zero at each
    result = quantise_group([2.0, 1.0], r_values)
    assert [row.error for row in result.rows] == [0.0, 0.0]
    assert result.r == Decimal("2.0")


@pytest.mark.parametrize("r_values", [["1.0", "3.0"], ["3.0", "1.0"]])
def test_smaller_error_wins_in_either_order(r_values):
    # at R = 1 the ratio is 1/2 against 0.4, at R = 3 it is 2/5 exactly
    assert quantise_group([2.5, 1.0], r_values).r == Decimal("3.0")


def test_r_range_is_exact():
    assert r_range("1.0:5.0:0.5") == [Decimal("1.0") + Decimal("0.5") * index for index in range(9)]
    assert r_range("1.0:1.0:0.5") == [Decimal("1.0")]


@pytest.mark.parametrize("values, message", [
    ([1.0], "at least one input"),
    ([1.0, 0.0], "capacitor value 0.0 is not positive"),
    ([1.0, -1.0], "not positive"),
    ([1.0, float("nan")], "not a finite number"),
    (["x", 1.0], "is not a number"),
    ("6.8", "as a list"),
])
def test_bad_group_refused(values, message):
    with pytest.raises(ValueError, match=message):
        quantise_group(values, ["1.0"])


@pytest.mark.parametrize("limit, message", [(11, "no R meets the limit of 11 units; the least total is 12"),
                                            (12.5, "not a whole number")])
def test_bad_limit_refused(limit, message):
    with pytest.raises(ValueError, match=message):
        quantise_group(WORKED, WORKED_R, limit)


def test_no_r_refused():
    with pytest.raises(ValueError, match="no R to try"):
        quantise_group(WORKED, [])


# command line

def test_command_line_table_and_last_line():
    result = run("6.8", "2.7", "1.4", "1.0", "--r", "1.0:5.0:0.5", "--limit", "34")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 11
    assert lines[5].split()[:3] == ["3.0", "20,8,4,3", "35"] and lines[5].endswith("over limit")
    assert lines[-1] == "best R=2.0 units=14,5,3,2 total=24 E=0.0236753"


@pytest.mark.parametrize("args, message", [
    (["0", "1", "--r", "1:2:1"], "capacitor value 0 is not positive"),
    (["1", "-2", "--r", "1:2:1"], "capacitor value -2 is not positive"),
    (["1", "--r", "1:2:1"], "at least one input, not 1 value"),
    ([ "--r", "1:2:1"], "at least one input, not 0 value"),
    (["1", "2", "--r", ""], "the R range is empty"),
    (["1", "2", "--r", "2:1:0.5"], "the R range 2:1:0.5 is reversed"),
    (["1", "2", "--r", "1:2:0"], "the R step is zero"),
    (["1", "2", "--r", "1:2:-1"], "the R step -1 is negative"),
    (["1", "2", "--r", "0:2:1"], "R must be positive"),
    (["1", "2", "--r", "1:2"], "not START:STOP:STEP"),
    (["1", "2", "--r", "1:b:1"], "R range bound 'b' is not a number"),
    (["1", "2", "--r", "1:2:0.00001"], "the R range gives 100001 values, more than 100000"),
    (["6.8", "2.7", "1.4", "1.0", "--r", "1.0:5.0:0.5", "--limit", "11"], "no R meets the limit of 11 units"),
    (["1", "2", "--r", "1:2:1", "--limit", "x"], "invalid int value"),
    (["1", "2"], "the following arguments are required: --r"),
])
def test_command_line_bad_input(args, message):
    result = run(*args)
    assert result.returncode == 2
    assert message in result.stderr
    assert "best" not in result.stdout


# the refinement

def linear(slopes, offsets):
    """A response linear in the unit counts: point l is offsets[l] + sum of slopes[l][i] x units[i]."""
    return lambda units: [offset + sum(slope * count for slope, count in zip(row, units))
                          for row, offset in zip(slopes, offsets)]


def test_largest_deviation_picked_in_either_order():
    assert worst_point([0.3, 0.5]) == 1
    assert worst_point([0.5, 0.3]) == 0
    assert worst_point([0.5, 0.5]) == 0


def test_linear_response_reached_in_one_round():
    # each point follows one variable, and the best point is one unit from the start
    response = linear([[1, 0, 0], [0, 1, 0], [0, 0, 1]], [0, 0, 0])
    result = refine(response, [5, 5, 5], [6, 4, 5], [1, 1, 1], p=3, q=1, sensitivity_limit=10)
    assert result.units == (6, 4, 5)
    assert (result.before, result.after, result.rounds) == (1, 0, 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_starts_at_the_larger_deviation(order):
    # p = 1 moves only the variable that acts at the point of the larger deviation
    slopes = [[1, 0], [0, 1]]
    target = [5.0, 5.0]
    start = [5, 5]
    start[order[0]] = 4
    start[order[1]] = 3
    response = linear(slopes, [0.0, 0.0])
    result = refine(response, start, target, [1, 1], p=1, q=1, sensitivity_limit=10, max_rounds=1)
    moved = list(start)
    moved[order[1]] += 1
    assert result.units == tuple(moved)


def test_over_sensitive_variable_never_moved():
    # variable 0 would close the gap at point 0 in one step, but one unit moves it by 3
    response = linear([[3, 1], [0, 1]], [0, 0])
    result = refine(response, [2, 2], [9, 3], [1, 1], p=1, q=1, sensitivity_limit=2.9)
    assert result.units[0] == 2
    assert result.units[1] != 2


@pytest.mark.parametrize("limit, moved", [(3.0, False), (3.001, True)])
def test_sensitivity_limit_is_strict(limit, moved):
    # equation 14 keeps a variable only while its one-unit change stays under the limit
    response = linear([[3]], [0])
    result = refine(response, [2], [9], [1], p=1, q=1, sensitivity_limit=limit)
    assert (result.units != (2,)) is moved


def test_next_variable_taken_when_one_is_dropped():
    # variable 0 has the larger normalised sensitivity but is dropped, so variable 1 moves instead
    response = linear([[5, 1]], [0])
    result = refine(response, [2, 2], [13], [1], p=1, q=1, sensitivity_limit=2)
    assert result.units[0] == 2 and result.units[1] > 2


@pytest.mark.parametrize("swap", [False, True])
def test_normalised_sensitivity_prefers_the_local_variable(swap):
    # the broad variable has the larger slope at point 0 but acts at point 1 too, as in the paper's
    # figure 2, so p = 1 takes the local one
    slopes = [[2, 1], [2, 0]]
    if swap:
        slopes = [row[::-1] for row in slopes]
    result = refine(linear(slopes, [0, 0]), [3, 3], [7, 6], [1, 1], p=1, q=1, sensitivity_limit=10, max_rounds=1)
    assert result.units == ((2, 3) if swap else (3, 2))


@pytest.mark.parametrize("response", [lambda units: [units[0] ** 2], lambda units: [(6 - units[0]) ** 2]])
def test_one_unit_change_takes_the_larger_side(response):
    # x^2 at 2 moves 5 up and 3 down; (6 - x)^2 at 4 moves 3 up and 5 down
    start = [2] if response([2])[0] == 4 else [4]
    assert one_unit_change(response, start, 0, 0) == 5


def test_one_unit_change_never_below_one_unit():
    # at one unit only the step up counts: x^2 moves 3 up, and 1 down would leave no capacitor
    assert one_unit_change(lambda units: [units[0] ** 2], [1], 0, 0) == 3


@pytest.mark.parametrize("tolerance, rounds", [(1.0, 2), (0.99, 3)])
def test_tolerance_stops_the_rounds(tolerance, rounds):
    # q = 1 closes a gap of three units one unit a round, so the deviation runs 3, 2, 1, 0
    response = linear([[1]], [0])
    result = refine(response, [4], [7], [1], p=1, q=1, sensitivity_limit=10, tolerance=tolerance)
    assert result.rounds == rounds
    assert result.history == (3, 2, 1, 0)[:rounds + 1]


def test_stops_when_the_deviation_stops_falling():
    response = linear([[1], [-1]], [0, 10])
    result = refine(response, [5], [6, 6], [1, 1], p=1, q=1, sensitivity_limit=10)
    assert result.units == (5,) and result.rounds == 0 and result.after == result.before == 1


def test_units_never_below_one():
    response = linear([[1]], [0])
    result = refine(response, [2], [-5], [1], p=1, q=2, sensitivity_limit=10)
    assert result.units == (1,)


@pytest.mark.parametrize("units, target, weights, p, q, limit, message", [
    ([0, 1], [1], [1], 1, 1, 1, "unit count 0"),
    ([1.5, 1], [1], [1], 1, 1, 1, "unit count 1.5"),
    ([1, 1], [1, 2], [1], 1, 1, 1, "2 target points against 1 weights"),
    ([1, 1], [1], [0], 1, 1, 1, "weight 0 is not positive"),
    ([1, 1], [1], [1], 0, 1, 1, "p must be"),
    ([1, 1], [1], [1], 1, 0, 1, "q must be"),
    ([1, 1], [1], [1], 1, 1, 0, "sensitivity limit 0 is not positive"),
])
def test_bad_refine_input_refused(units, target, weights, p, q, limit, message):
    with pytest.raises(ValueError, match=message):
        refine(linear([[1, 1]], [0]), units, target, weights, p, q, limit)


def test_response_of_wrong_length_refused():
    with pytest.raises(ValueError, match="the response gives 2 points, the target 1"):
        refine(lambda units: [0, 0], [1], [1], [1], 1, 1, 1)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_response_not_finite_refused(bad):
    with pytest.raises(ValueError, match=r"the response at \[2\] is not finite"):
        refine(lambda units: [bad if units[0] >= 2 else 0.0], [2], [0.0], [1], 1, 1, 1)
