import re
import subprocess
import sys

import pytest
from drawn_cases import box, gds

from dalgrid.checks import substrate_tie

ACTIV, CONT, PSD, NWELL = (substrate_tie.LAYERS[name] for name in ("Activ", "Cont", "pSD", "NWell"))
GATPOLY = (5, 0)


def tie(cell, x0, y0, x1, y1, contacted=True):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if contacted:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def n_plus(cell, x0, y0, x1, y1, gate=False):
    box(cell, ACTIV, x0, y0, x1, y1)
    if gate:
        middle = (x0 + x1) / 2
        box(cell, GATPOLY, middle - 0.065, y0 - 0.18, middle + 0.065, y1 + 0.18)


def check(tmp_path, capsys, draw):
    code = substrate_tie.main([str(gds(tmp_path, draw))])
    captured = capsys.readouterr()
    assert captured.err == ""
    assert len(captured.out.splitlines()) == 1
    return code, captured.out


def figure(out):
    return float(re.search(r"largest distance (\d+\.\d{3}) um", out).group(1))


def farthest(out):
    """The first farthest place. It is the centre of a sliver 1 nm wide, so it reads within 1 nm."""
    x, y = re.search(r"farthest at \((-?[\d.]+), (-?[\d.]+)\)", out).groups()
    return float(x), float(y)


# Every case has one tie at (0, 0)-(1, 1) unless it says otherwise.

@pytest.mark.parametrize("far_end, code, distance", [
    (20.9, 0, 19.9),  # far edge x = 20.9 faces the tie edge x = 1 over its full height, 20.9 - 1 = 19.9
    (21.0, 0, 20.0),  # 21 - 1 = 20, on the limit
    (21.001, 1, 20.001),  # 1 nm past the limit
    (21.1, 1, 20.1),  # 21.1 - 1 = 20.1
])
def test_distance_at_the_limit(tmp_path, capsys, far_end, code, distance):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, far_end - 2, 0, far_end, 1, gate=True)

    result, out = check(tmp_path, capsys, draw)
    assert result == code
    assert figure(out) == distance
    verdict = "pass" if code == 0 else "FAIL"
    assert out.startswith(f"substrate tie: {verdict} largest distance {distance:.3f} um from N+ Activ to a tie")


@pytest.mark.parametrize("corner, code, distance", [
    (15.1, 0, 19.940),  # far corner (15.1, 15.1) to tie corner (1, 1), 14.1 x sqrt(2) = 19.940
    (15.2, 1, 20.082),  # 14.2 x sqrt(2) = 20.082, where a square growth would read 14.2
])
def test_diagonal_distance_is_euclidean(tmp_path, capsys, corner, code, distance):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, corner - 1, corner - 1, corner, corner)

    result, out = check(tmp_path, capsys, draw)
    assert result == code

    # The growth polygon lies inside its circle, so the figure may read up to 2 nm high
    assert distance <= figure(out) <= distance + 0.002


def test_far_end_of_long_strip_fails(tmp_path, capsys):
    # Strip from x = 1.5 to 25, near end 0.5 um from the tie, far end 25 - 1 = 24 um
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, 1.5, 0, 25, 1)

    code, out = check(tmp_path, capsys, draw)
    assert code == 1
    assert figure(out) == 24.0
    assert farthest(out) == pytest.approx((25, 0.5), abs=0.0015)
    assert "beyond the limit at (23, 0.5) um" in out


@pytest.mark.parametrize("left, right", [(12, 18), (18, 12)])
def test_larger_of_two_areas_is_reported(tmp_path, capsys, left, right):
    # Left area's far edge at x = -left, right area's at x = 1 + right, so 18 either way
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, -left, 0, -left + 1, 1)
        n_plus(cell, right, 0, right + 1, 1)

    code, out = check(tmp_path, capsys, draw)
    assert code == 0
    assert figure(out) == 18.0


@pytest.mark.parametrize("sides", [("left", "right"), ("right", "left")])
def test_farther_of_two_failing_areas_is_reported(tmp_path, capsys, sides):
    # Far edges 22 and 25 um from the tie, 25 is reported and both are named
    near, far = sides
    ends = {near: 22, far: 25}

    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, -ends["left"], 0, -ends["left"] + 1, 1)
        n_plus(cell, ends["right"], 0, ends["right"] + 1, 1)

    code, out = check(tmp_path, capsys, draw)
    assert code == 1
    assert figure(out) == 25.0
    assert farthest(out) == pytest.approx((-25, 0.5) if far == "left" else (26, 0.5), abs=0.0015)
    beyond = "(-24.5, 0.5), (22.5, 0.5)" if far == "left" else "(-21.5, 0.5), (25.5, 0.5)"
    assert out.endswith(f"beyond the limit at {beyond} um\n")


def test_uncontacted_psd_activ_is_no_tie(tmp_path, capsys):
    def draw(cell):
        tie(cell, 0, 0, 1, 1, contacted=False)
        n_plus(cell, 2, 0, 4, 1)

    code, out = check(tmp_path, capsys, draw)
    assert code == 1
    assert out == "substrate tie: FAIL no substrate tie in TOP, N+ Activ at (3, 0.5) um\n"


def test_uncontacted_psd_activ_is_not_credited(tmp_path, capsys):
    # An uncontacted piece 1 um away, the contacted tie at x = 34 is 34 - 2 = 32 um from the near edge
    def draw(cell):
        tie(cell, 0, 0, 1, 1, contacted=False)
        n_plus(cell, 2, 0, 5, 1)
        tie(cell, 34, 0, 35, 1)

    code, out = check(tmp_path, capsys, draw)
    assert code == 1
    assert figure(out) == 32.0


def test_n_plus_in_nwell_is_not_counted(tmp_path, capsys):
    # The Activ at x = 50 lies in NWell, the counted one ends 6 - 1 = 5 um from the tie
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, 5, 0, 6, 1)
        n_plus(cell, 50, 0, 52, 1)
        box(cell, NWELL, 49.5, -0.5, 52.5, 1.5)

    code, out = check(tmp_path, capsys, draw)
    assert code == 0
    assert figure(out) == 5.0


def test_no_n_plus_passes_at_zero(tmp_path, capsys):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        n_plus(cell, 50, 0, 52, 1)
        box(cell, NWELL, 49.5, -0.5, 52.5, 1.5)

    code, out = check(tmp_path, capsys, draw)
    assert code == 0
    assert out == "substrate tie: pass largest distance 0.000 um, no N+ Activ outside NWell in TOP\n"


def test_point_inside_ring_hole(tmp_path, capsys):
    # A contacted ptap ring with a 50 um square hole. The N+ box spans 24 to 26 on both axes
    # and its centre (25, 25) lies 25 um from every inner edge.
    def draw(cell):
        for bar in [(-1, -1, 51, 0), (-1, 50, 51, 51), (-1, 0, 0, 50), (50, 0, 51, 50)]:
            tie(cell, *bar)
        n_plus(cell, 24, 24, 26, 26)

    code, out = check(tmp_path, capsys, draw)
    assert code == 1
    assert figure(out) == 25.0


def test_command_line(tmp_path):
    path = gds(tmp_path, lambda cell: (tie(cell, 0, 0, 1, 1), n_plus(cell, 2, 0, 4, 1)))
    command = [sys.executable, "-m", "dalgrid.checks.substrate_tie", str(path), "TOP"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == ("substrate tie: pass largest distance 3.000 um from N+ Activ to a tie, "
                             "limit 20 um\n")


def test_unreadable_inputs(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout\n")
    good = gds(tmp_path, lambda cell: tie(cell, 0, 0, 1, 1))
    cases = [
        ([tmp_path / "missing.gds"], "no such file"),
        ([garbled], "cannot read"),
        ([good, "NOPE"], "no cell named NOPE"),
    ]
    for argv, message in cases:
        code = substrate_tie.main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        assert (code, captured.out) == (2, "")
        assert captured.err.startswith("substrate tie: error: ") and message in captured.err
