import tomllib
from pathlib import Path

import pytest

from blocks.sc_integrator import cap_array
from dalgrid.primitives.caparray import CapArray, check_centroids

CASES = Path(__file__).parent / "cases"


def load(name):
    case = tomllib.loads((CASES / name).read_text())
    return case, {name: (group["units"], group["top"], group["bottom"]) for name, group in case["groups"].items()}


def test_integrator_array_is_centred():
    array = cap_array.array()
    bound_x, bound_y = array.pitch[0] / 2000, array.pitch[1] / 2000
    errors = array.centroid_error_um()
    assert set(errors) == {f"b{bit}" for bit in range(8)} | {"c2"}
    for dx, dy in errors.values():
        assert abs(dx) <= bound_x and abs(dy) <= bound_y
    # groups of an even count sit on the centre, up to the pair that balances the odd b0
    assert [errors[name] for name in ("b1", "b2", "b3", "b4", "b5", "b6", "c2")] == [(0.0, 0.0)] * 7


def test_integrator_array_counts_and_columns():
    array = cap_array.array()
    counts = {}
    for row in array.cells:
        for name in row:
            counts[name] = counts.get(name, 0) + 1
    assert counts == {None: 1, "c2": 256, **{f"b{bit}": 2 ** bit for bit in range(8)}}
    for col in range(array.cols):
        nets = {array.groups[row[col]].top for row in array.cells if row[col]}
        assert len(nets) == 1


def test_hand_calculated_offcentre_case():
    case, groups = load("centroid_offcentre.toml")
    array = CapArray(groups, unit_um=case["unit_um"], placement=[list(row) for row in case["rows"]])
    assert [value / 1000 for value in array.pitch] == case["pitch_um"]
    errors = array.centroid_error_um()
    for name, expected in case["expected_um"].items():
        assert errors[name] == pytest.approx(expected, abs=1e-9)


def test_placement_just_past_bound_refused():
    case, groups = load("centroid_past_bound.toml")
    within = CapArray(groups, unit_um=case["unit_um"], placement=[list(row) for row in case["within"]])
    assert within.centroid_error_um()["a"] == pytest.approx(case["expected_um"]["within_a"], abs=1e-9)
    with pytest.raises(ValueError, match=r"group 'a': centroid off by \(-2.448, -0.140\) um"):
        CapArray(groups, unit_um=case["unit_um"], placement=[list(row) for row in case["past"]])


@pytest.mark.parametrize("errors", [{"g": (2.161, 0.0)}, {"g": (-2.161, 0.0)}, {"g": (0.0, 2.101)}, {"g": (0.0, -2.101)},
                                    {"h": (0.0, 0.0), "g": (2.2, 0.0)}, {"g": (2.2, 0.0), "h": (0.0, 0.0)}])
def test_bound_just_past_in_each_direction(errors):
    with pytest.raises(ValueError, match="'g'"):
        check_centroids(errors, (4320, 4200))


def test_bound_itself_holds():
    check_centroids({"g": (2.16, -2.1), "h": (-2.16, 2.1)}, (4320, 4200))


@pytest.mark.parametrize("groups, message", [
    ({}, "at least one group"),
    ([("a", 1, "T", "B")], "dict"),
    ({"a": (0, "T", "B")}, "must be positive"),
    ({"a": (-3, "T", "B")}, "must be positive"),
    ({"a": (2.0, "T", "B")}, "not a whole number"),
    ({"a": ("2", "T", "B")}, "not a whole number"),
    ({"a": (True, "T", "B")}, "not a whole number"),
    ({"a": (2, None, "B")}, "no top-plate net"),
    ({"a": (2, "", "B")}, "no top-plate net"),
    ({"a": (2, "T")}, "give units"),
    ({"a": (2, "T", "T")}, "both on T"),
    ({"a": (2, "T", "VCM")}, "dummy net"),
    ({"a": (9, "T", "B")}, "do not fit"),
])
def test_garbled_groups_refused(groups, message):
    with pytest.raises(ValueError, match=message):
        CapArray(groups, rows=2, cols=4)


@pytest.mark.parametrize("rows, cols", [(3, 4), (4, 0), (None, 4), (4.0, 4)])
def test_odd_or_missing_shape_refused(rows, cols):
    with pytest.raises(ValueError):
        CapArray({"a": (2, "T", "B")}, rows=rows, cols=cols)


def test_placement_rules():
    groups = {"a": (2, "T", "A"), "b": (2, "U", "B")}
    with pytest.raises(ValueError, match="one net per column"):
        CapArray(groups, placement=[["a", "b"], ["b", "a"]])
    with pytest.raises(ValueError, match="dummy between active units"):
        CapArray({"a": (2, "T", "A")}, placement=[["a"], ["."], ["a"]])
    with pytest.raises(ValueError, match="no group"):
        CapArray({"a": (2, "T", "A")}, placement=[["a", "z"]])
    with pytest.raises(ValueError, match="has 2 units but 1 places"):
        CapArray({"a": (2, "T", "A")}, placement=[["a", "."]])
