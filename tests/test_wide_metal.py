import re
import subprocess
import sys

import pytest
from drawn_cases import box, gds

from dalgrid.checks import wide_metal

INDUCTOR = wide_metal.INDUCTOR


def lines(cell, metal, widths, spaces, runs):
    """Vertical lines from x = 0 with the given widths and spaces. runs is one length for every
    line, or a tuple with a length for each."""
    x = 0.0
    layer = wide_metal.METALS[metal]
    lengths = runs if isinstance(runs, tuple) else [runs] * len(widths)
    for index, width in enumerate(widths):
        box(cell, layer, x, 0, x + width, lengths[index])
        if index < len(spaces):
            x += width + spaces[index]


def verdicts(tmp_path, capsys, draw):
    code = wide_metal.main([str(gds(tmp_path, draw))])
    captured = capsys.readouterr()
    assert captured.err == ""
    found = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"wide metal: (pass|FAIL) (\S+) (\S+): (\d+) violations?, (.*?), limit .*", line)
        assert match, line
        found[match.group(2)] = (match.group(1), int(match.group(4)), match.group(5), line)
    assert list(found) == [rule.name for rule in wide_metal.RULES]
    return code, found


def failing(found):
    return {name: result for name, result in found.items() if result[0] == "FAIL"}


# name, metal, widths of a line 1 nm past the rule's width and of its neighbour, run, space, whether it fails
LIMITS = [
    ("M1.e", "Metal1", (0.301, 0.16), 2.0, 0.22, False),
    ("M1.e", "Metal1", (0.301, 0.16), 2.0, 0.21, True),
    ("M2.e", "Metal2", (0.391, 0.2), 2.0, 0.24, False),
    ("M2.e", "Metal2", (0.391, 0.2), 2.0, 0.23, True),
    ("M2.e", "Metal2", (0.391, 0.2), 2.0, 0.239, True),
    ("M5.e", "Metal5", (0.391, 0.2), 2.0, 0.24, False),
    ("M5.e", "Metal5", (0.391, 0.2), 2.0, 0.23, True),
    ("M1.f", "Metal1", (10.001, 0.2), 12.0, 0.61, False),
    ("M1.f", "Metal1", (10.001, 0.2), 12.0, 0.59, True),
    ("M3.f", "Metal3", (10.001, 0.2), 12.0, 0.61, False),
    ("M3.f", "Metal3", (10.001, 0.2), 12.0, 0.59, True),
    ("M3.f", "Metal3", (10.001, 0.2), 12.0, 0.599, True),
    ("TM2.bR", "TopMetal2", (5.001, 2.0), 60.0, 5.0, False),
    ("TM2.bR", "TopMetal2", (5.001, 2.0), 60.0, 4.99, True),
    ("TM2.bR", "TopMetal2", (5.001, 2.0), 60.0, 4.999, True),
]


@pytest.mark.parametrize("name, metal, widths, run, space, fails", LIMITS)
def test_space_at_the_limit(tmp_path, capsys, name, metal, widths, run, space, fails):
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, metal, widths, [space], run))
    assert code == (1 if fails else 0)
    assert failing(found) == ({name: found[name]} if fails else {})
    verdict, count, figure, line = found[name]
    assert (count, figure) == (1 if fails else 0, f"least space {space:.3f} um")
    if fails:
        # the place is the centre of the pair's box, rounded down to the 1 nm grid
        left = round(widths[0] * 1000)
        centre = (left + left + round(space * 1000)) // 2 / 1000
        assert line.endswith(f", at ({centre:g}, {run / 2:g}) um")


# Each of these lies just outside its rule, and nothing else applies at that space.
NOT_APPLIED = [
    ("M1.e", "Metal1", (0.30, 0.16), 2.0, 0.21, "no line wider than 0.3 um"),
    ("M2.e", "Metal2", (0.39, 0.2), 2.0, 0.23, "no line wider than 0.39 um"),
    ("M2.e", "Metal2", (0.40, 0.2), 1.0, 0.23, "no applicable pair within 0.48 um"),
    ("M1.e", "Metal1", (0.31, 0.16), 1.0, 0.21, "no applicable pair within 0.44 um"),
    ("M4.f", "Metal4", (10.0, 0.2), 12.0, 0.59, "no line wider than 10 um"),
    ("M4.f", "Metal4", (10.01, 0.2), (12.0, 10.0), 0.59, "no applicable pair within 1.2 um"),
    ("TM2.bR", "TopMetal2", (5.0, 2.0), 60.0, 4.99, "no line wider than 5 um"),
    ("TM2.bR", "TopMetal2", (5.01, 2.0), 50.0, 4.99, "no applicable pair within 10 um"),
]


@pytest.mark.parametrize("name, metal, widths, run, space, figure", NOT_APPLIED)
def test_rule_does_not_apply(tmp_path, capsys, name, metal, widths, run, space, figure):
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, metal, widths, [space], run))
    assert code == 0
    assert found[name][:3] == ("pass", 0, figure)


@pytest.mark.parametrize("name, metal, widths, runs, space", [
    ("M2.e", "Metal2", (0.40, 0.2), 1.001, 0.23),
    ("M4.f", "Metal4", (10.01, 0.2), (12.0, 10.001), 0.59),
    ("TM2.bR", "TopMetal2", (5.01, 2.0), 50.001, 4.99),
])
def test_just_past_the_run(tmp_path, capsys, name, metal, widths, runs, space):
    # 1 nm past the run is the least run above it on a 1 nm grid
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, metal, widths, [space], runs))
    assert code == 1
    assert list(failing(found)) == [name]


def test_two_wide_lines_count_once(tmp_path, capsys):
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, "Metal2", (0.40, 0.40), [0.23], 2.0))
    assert code == 1
    assert found["M2.e"][:3] == ("FAIL", 1, "least space 0.230 um")


@pytest.mark.parametrize("spaces", [(0.22, 0.23), (0.23, 0.22)])
def test_least_of_two_violations(tmp_path, capsys, spaces):
    # A wide line between two narrow ones, both spaces below 0.24 um
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, "Metal3", (0.2, 0.40, 0.2), spaces, 2.0))
    assert code == 1
    verdict, count, figure, line = found["M3.e"]
    assert (verdict, count, figure) == ("FAIL", 2, "least space 0.220 um")

    # The worst place comes first
    left = f"({0.2 + spaces[0] / 2:.3f}".rstrip("0") + ", 1)"
    right = f"({0.2 + spaces[0] + 0.40 + spaces[1] / 2:.3f}".rstrip("0") + ", 1)"
    first, second = (left, right) if spaces[0] < spaces[1] else (right, left)
    assert line.endswith(f", at {first}, {second} um")


@pytest.mark.parametrize("spaces", [(0.30, 0.35), (0.35, 0.30)])
def test_least_space_of_passing_pairs(tmp_path, capsys, spaces):
    code, found = verdicts(tmp_path, capsys, lambda cell: lines(cell, "Metal4", (0.2, 0.40, 0.2), spaces, 2.0))
    assert code == 0
    assert found["M4.e"][:3] == ("pass", 0, "least space 0.300 um")


def test_inductor_is_exempt_from_tm2_br(tmp_path, capsys):
    def draw(cell):
        lines(cell, "TopMetal2", (5.01, 2.0), [4.99], 60.0)
        box(cell, INDUCTOR, -1, -1, 7, 61)

    code, found = verdicts(tmp_path, capsys, draw)
    assert code == 0
    assert found["TM2.bR"][:3] == ("pass", 0, "no line wider than 5 um")


def test_command_line(tmp_path):
    path = gds(tmp_path, lambda cell: lines(cell, "Metal2", (0.40, 0.2), [0.23], 2.0))
    command = [sys.executable, "-m", "dalgrid.checks.wide_metal", str(path), "TOP"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert ("wide metal: FAIL M2.e Metal2: 1 violation, least space 0.230 um, limit 0.24 um beside lines "
            "wider than 0.39 um over runs above 1 um, at (0.515, 1) um\n") in result.stdout


def test_unreadable_inputs(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout\n")
    no_metal = gds(tmp_path, lambda cell: box(cell, (1, 0), 0, 0, 1, 1), name="no_metal")
    cases = [
        ([tmp_path / "missing.gds"], "no such file"),
        ([garbled], "cannot read"),
        ([no_metal], "no metal in"),
        ([no_metal, "NOPE"], "no cell named NOPE"),
    ]
    for argv, message in cases:
        code = wide_metal.main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        assert (code, captured.out) == (2, "")
        assert captured.err.startswith("wide metal: error: ") and message in captured.err
