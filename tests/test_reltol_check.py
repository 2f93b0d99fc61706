"""The reltol comparison of two coefficient runs, from run folders written here."""

import pytest

from blocks.sc_integrator import reltol_check

LSB = 1 / 256


def run(folder, shift_code=None, shift_lsb=0.0, dnl=0.1, error=0.2):
    folder.mkdir()
    values = [code * LSB for code in range(256)]
    if shift_code is not None:
        values[shift_code] += shift_lsb * LSB
    (folder / "codes.csv").write_text("code,coefficient\n" + "".join(f"{c},{v!r}\n" for c, v in enumerate(values)))
    (folder / "post.log").write_text(f"error_pct_fs = {error}\ndnl_abs_lsb = {dnl}\ncoef_255 = 0.99\n")
    return str(folder)


@pytest.mark.parametrize("shift,expected", [(0.049, 0), (0.051, 1)])
def test_coefficient_move_just_inside_and_past(tmp_path, shift, expected):
    assert reltol_check.main([run(tmp_path / "a"), run(tmp_path / "b", 77, shift)]) == expected


@pytest.mark.parametrize("dnl,expected", [(0.149, 0), (0.151, 1)])
def test_dnl_move_just_inside_and_past(tmp_path, dnl, expected):
    assert reltol_check.main([run(tmp_path / "a"), run(tmp_path / "b", dnl=dnl)]) == expected


def test_error_move_in_lsb(tmp_path, capsys):
    # 0.02 % of full scale is 0.0512 LSB
    assert reltol_check.main([run(tmp_path / "a"), run(tmp_path / "b", error=0.22)]) == 1
    assert "largest error: moved 0.0512 LSB" in capsys.readouterr().out


@pytest.mark.parametrize("first,second", [(5, 250), (250, 5)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    coarse = run(tmp_path / "a")
    fine = run(tmp_path / "b", first, 0.01)
    text = (tmp_path / "b" / "codes.csv").read_text().splitlines()
    code, value = text[second + 1].split(",")
    text[second + 1] = f"{code},{float(value) + 0.03 * LSB!r}"
    (tmp_path / "b" / "codes.csv").write_text("\n".join(text) + "\n")
    found = reltol_check.moves(coarse, fine)
    assert f"coefficient at code {second}" in found


def test_missing_codes_fail(tmp_path):
    fine = run(tmp_path / "b")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "post.log").write_text("error_pct_fs = 0.2\ndnl_abs_lsb = 0.1\n")
    assert reltol_check.main([str(tmp_path / "a"), fine]) == 2


def test_garbled_post_log_fails(tmp_path):
    coarse, fine = run(tmp_path / "a"), run(tmp_path / "b")
    (tmp_path / "b" / "post.log").write_text("error_pct_fs = 0.2\ndnl_abs_lsb = lots\n")
    assert reltol_check.main([coarse, fine]) == 2


def test_missing_figure_fails(tmp_path):
    coarse, fine = run(tmp_path / "a"), run(tmp_path / "b")
    (tmp_path / "b" / "post.log").write_text("error_pct_fs = 0.2\n")
    assert reltol_check.main([coarse, fine]) == 2
