"""The offset-walk comparison of two sweeps, from run folders written here."""

import pytest

from blocks.sc_integrator import offset_walk

LSB = 1 / 256


def run(folder, shift_code=None, shift=0.0, walk=40.0):
    folder.mkdir()
    values = [code * LSB for code in range(256)]
    if shift_code is not None:
        values[shift_code] += shift
    (folder / "codes.csv").write_text("code,coefficient\n" + "".join(f"{c},{v!r}\n" for c, v in enumerate(values)))
    (folder / "post.log").write_text(f"error_pct_fs = 0.1\ndnl_abs_lsb = 0.1\nwalk_mv = {walk}\n")
    return str(folder)


@pytest.mark.parametrize("shift,expected", [(0.000199, 0), (0.000201, 1), (-0.000201, 1)])
def test_difference_just_inside_and_past(tmp_path, shift, expected):
    assert offset_walk.main([run(tmp_path / "a"), run(tmp_path / "b", 128, shift)]) == expected


@pytest.mark.parametrize("walk,expected", [(119.9, 0), (120.1, 1), (-120.1, 1)])
def test_walk_just_inside_and_past(tmp_path, walk, expected):
    assert offset_walk.main([run(tmp_path / "a"), run(tmp_path / "b", walk=walk)]) == expected


@pytest.mark.parametrize("first,second", [(3, 250), (250, 3)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    clean = run(tmp_path / "a")
    other = run(tmp_path / "b", first, 1e-5)
    lines = (tmp_path / "b" / "codes.csv").read_text().splitlines()
    code, value = lines[second + 1].split(",")
    lines[second + 1] = f"{code},{float(value) + 5e-5!r}"
    (tmp_path / "b" / "codes.csv").write_text("\n".join(lines) + "\n")
    difference, worst, _ = offset_walk.compare(clean, other)
    assert worst == second
    assert difference == pytest.approx(0.005)


def test_missing_walk_fails(tmp_path):
    clean, other = run(tmp_path / "a"), run(tmp_path / "b")
    (tmp_path / "b" / "post.log").write_text("error_pct_fs = 0.1\n")
    assert offset_walk.main([clean, other]) == 2


def test_missing_run_fails(tmp_path):
    assert offset_walk.main([run(tmp_path / "a"), str(tmp_path / "none")]) == 2
