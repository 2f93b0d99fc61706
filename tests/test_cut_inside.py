import re
import subprocess
import sys

import pytest
from drawn_cases import box, gds

from dalgrid.checks import cut_inside

LAYERS = cut_inside.LAYERS


def verdicts(tmp_path, capsys, draw):
    code = cut_inside.main([str(gds(tmp_path, draw))])
    captured = capsys.readouterr()
    assert captured.err == ""
    found = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"cut inside: (pass|FAIL) (\S+) in (.+?): (\d+) of (\d+) outside(?:, at (.*) um)?", line)
        assert match, line
        found[(match.group(2), match.group(3))] = (match.group(1), int(match.group(4)), int(match.group(5)), match.group(6))
    assert list(found) == [(cut, " or ".join(landing)) for cut, landing in cut_inside.PAIRS]
    return code, found


def failing(found):
    return {pair: result for pair, result in found.items() if result[0] == "FAIL"}


def topvia1(cell, x, y):
    box(cell, LAYERS["TopVia1"], x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def stack(cell, metal5):
    """One TopVia1 at (1, 1) under a wide TopMetal1 pad, on the Metal5 pad given."""
    box(cell, LAYERS["TopMetal1"], -1, -1, 3, 3)
    box(cell, LAYERS["Metal5"], *metal5)
    topvia1(cell, 1, 1)


@pytest.mark.parametrize("metal5, fails", [
    ((0.69, 0.69, 1.31, 1.31), False),        # 0.1 um on every side
    ((0.79, 0.79, 1.21, 1.21), False),        # flush; TV1.c of the kit's deck judges the enclosure
    ((0.79, 0.79, 1.21, 1.209), True),        # 1 nm short at the top
    ((0.791, 0.79, 1.21, 1.21), True),        # 1 nm short at the left
    ((0.6, 0.8, 1.4, 1.2), True),             # the integrator's old pad, 0.4 um tall under a 0.42 um via
])
def test_topvia1_at_the_metal5_edge(tmp_path, capsys, metal5, fails):
    code, found = verdicts(tmp_path, capsys, lambda cell: stack(cell, metal5))
    assert code == (1 if fails else 0)
    pair = ("TopVia1", "Metal5")
    assert failing(found) == ({pair: ("FAIL", 1, 1, "(1, 1)")} if fails else {})
    assert found[("TopVia1", "TopMetal1")] == ("pass", 0, 1, None)


def test_cut_far_from_its_metal(tmp_path, capsys):
    def draw(cell):
        box(cell, LAYERS["Metal3"], 0, 0, 1, 1)
        box(cell, LAYERS["Metal4"], 5, 5, 6, 6)
        box(cell, LAYERS["Via3"], 0.2, 0.2, 0.39, 0.39)

    code, found = verdicts(tmp_path, capsys, draw)
    assert code == 1
    assert failing(found) == {("Via3", "Metal4"): ("FAIL", 1, 1, "(0.295, 0.295)")}


def test_metal_of_two_shapes_counts_as_one(tmp_path, capsys):
    def draw(cell):
        box(cell, LAYERS["Metal4"], 0, 0, 0.5, 1)
        box(cell, LAYERS["Metal4"], 0.5, 0, 1, 1)
        box(cell, LAYERS["Metal5"], 0, 0, 1, 1)
        box(cell, LAYERS["Via4"], 0.4, 0.4, 0.59, 0.59)

    code, found = verdicts(tmp_path, capsys, draw)
    assert code == 0
    assert found[("Via4", "Metal4")] == ("pass", 0, 1, None)


@pytest.mark.parametrize("layer", ["Activ", "GatPoly"])
def test_contact_lands_on_either(tmp_path, capsys, layer):
    def draw(cell):
        box(cell, LAYERS[layer], 0, 0, 1, 1)
        box(cell, LAYERS["Metal1"], 0, 0, 1, 1)
        box(cell, LAYERS["Cont"], 0.42, 0.42, 0.58, 0.58)

    code, found = verdicts(tmp_path, capsys, draw)
    assert code == 0
    assert found[("Cont", "Activ or GatPoly")] == ("pass", 0, 1, None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_places_in_order_whichever_is_drawn_first(tmp_path, capsys, order):
    # two vias on one Metal5 pad, each 1 nm past a different edge, and a good one
    centres = [(0.3, 1.0), (4.7, 2.0)]

    def draw(cell):
        box(cell, LAYERS["TopMetal1"], -1, -1, 6, 4)
        box(cell, LAYERS["Metal5"], 0.091, 0, 4.909, 3)
        for index in order:
            topvia1(cell, *centres[index])
        topvia1(cell, 2.5, 1.5)

    code, found = verdicts(tmp_path, capsys, draw)
    assert code == 1
    assert failing(found) == {("TopVia1", "Metal5"): ("FAIL", 2, 3, "(0.3, 1), (4.7, 2)")}


def test_command_line(tmp_path):
    path = gds(tmp_path, lambda cell: stack(cell, (0.6, 0.8, 1.4, 1.2)))
    command = [sys.executable, "-m", "dalgrid.checks.cut_inside", str(path), "TOP"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cut inside: FAIL TopVia1 in Metal5: 1 of 1 outside, at (1, 1) um\n" in result.stdout


def test_unreadable_inputs(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout\n")
    no_cut = gds(tmp_path, lambda cell: box(cell, LAYERS["Metal5"], 0, 0, 1, 1), name="no_cut")
    cases = [
        ([tmp_path / "missing.gds"], "no such file"),
        ([garbled], "cannot read"),
        ([no_cut], "no contact or via in"),
        ([no_cut, "NOPE"], "no cell named NOPE"),
    ]
    for argv, message in cases:
        code = cut_inside.main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        assert (code, captured.out) == (2, "")
        assert captured.err.startswith("cut inside: error: ") and message in captured.err
