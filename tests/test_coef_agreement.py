"""The agreement of coef_sweep and coef_bits, from code files written here."""

import pytest

from blocks.sc_integrator import coef_agreement

GAIN_DB = 60.0
GAIN = 1000.0


def write(path, values):
    path.write_text("code,coefficient\n" + "".join(f"{code},{value!r}\n" for code, value in enumerate(values)))
    return path


def pair_reading(code):
    return code / 256 * (1 - coef_agreement.R / (2 * GAIN))


def sweep_reading(code, sign):
    # a positive transfer ends a u below VCM and leaks r a u / A more than one that ends at VCM
    return code / 256 * ((1 - coef_agreement.R / GAIN) if sign > 0 else 1)


def files(tmp_path, shift_code=None, shift=0.0):
    signs = coef_agreement.signs()
    sweep = [sweep_reading(code, signs[code]) for code in range(256)]
    bits = [pair_reading(code) for code in range(256)]
    if shift_code is not None:
        sweep[shift_code] += shift
    return str(write(tmp_path / "sweep.csv", sweep)), str(write(tmp_path / "bits.csv", bits))


def test_leak_alone_agrees_once_taken_out(tmp_path, capsys):
    assert coef_agreement.main([*files(tmp_path), "--gain-db", str(GAIN_DB)]) == 0
    out = capsys.readouterr().out
    # as read, code 255's transfer is off by (255/256) (255/256) / 2000, 0.0496 % FS
    assert "largest difference 0.0496 % FS as read" in out


@pytest.mark.parametrize("shift,expected", [(0.000199, 0), (0.000201, 1)])
def test_difference_just_inside_and_past(tmp_path, shift, expected):
    assert coef_agreement.main([*files(tmp_path, 100, shift), "--gain-db", str(GAIN_DB)]) == expected


@pytest.mark.parametrize("first,second", [(20, 200), (200, 20)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    signs = coef_agreement.signs()
    sweep = [sweep_reading(code, signs[code]) for code in range(256)]
    bits = [pair_reading(code) for code in range(256)]
    sweep[first] += 1e-4
    sweep[second] += 3e-4
    _, corrected, code = coef_agreement.compare(sweep, bits, GAIN)
    assert code == second
    assert corrected == pytest.approx(0.03, rel=1e-3)


def test_sweep_signs_alternate_from_each_reset():
    signs = coef_agreement.signs()
    assert signs[0] == 0
    assert signs[1:17] == [1, -1] * 8
    assert signs[17] == 1


def test_missing_file_fails(tmp_path):
    sweep, _ = files(tmp_path)
    assert coef_agreement.main([sweep, str(tmp_path / "none.csv"), "--gain-db", "60"]) == 2


def test_garbled_line_fails(tmp_path):
    sweep, bits = files(tmp_path)
    text = (tmp_path / "bits.csv").read_text().replace("17,", "17,x", 1)
    (tmp_path / "bits.csv").write_text(text)
    assert coef_agreement.main([sweep, bits, "--gain-db", "60"]) == 2


def test_missing_code_fails(tmp_path):
    sweep, bits = files(tmp_path)
    lines = (tmp_path / "bits.csv").read_text().splitlines()
    (tmp_path / "bits.csv").write_text("\n".join(lines[:-1]) + "\n")
    assert coef_agreement.main([sweep, bits, "--gain-db", "60"]) == 2


def test_gain_that_cannot_be_right_fails(tmp_path):
    assert coef_agreement.main([*files(tmp_path), "--gain-db", "-3"]) == 2
