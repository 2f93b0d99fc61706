from pathlib import Path

import pytest

from blocks.sc_integrator import bit_weights as study

CASE = Path(__file__).parent / "cases" / "bit_weights_2bit.spice"


def test_hand_calculated_two_bits():
    weights, feedback = study.weights(CASE.read_text(), ["B0", "B1"])
    assert [w * 1e15 for w in weights] == pytest.approx([11.556, 21.112], abs=1e-9)
    assert feedback * 1e15 == pytest.approx(42.424, abs=1e-9)
    error, dnl, code = study.linearity(weights, feedback)
    assert error == pytest.approx(2.9857, abs=1e-3)
    assert dnl == pytest.approx(0.122444, abs=1e-5)
    assert code == 2


@pytest.mark.parametrize("weights, dnl, code", [
    ([1.0, 2.0, 4.4], 0.3243, 4),   # step 1.4 against an LSB of 7.4/7
    ([1.0, 2.0, 3.6], 0.3636, 4),   # step 0.6 against an LSB of 6.6/7
    ([1.0, 1.7, 4.0], 0.3582, 4),
    ([1.0, 2.3, 4.0], 0.3288, 4),
])
def test_worst_dnl_of_either_sign(weights, dnl, code):
    assert study.linearity(weights, 8.0)[1:] == (pytest.approx(dnl, abs=1e-4), code)


def test_equal_worst_dnl_takes_the_lowest_code():
    # steps alternate between two values, so codes 2, 4 and 6 are equally worst
    assert study.linearity([1.3, 2.0, 4.0], 8.0)[2] == 2
    assert study.linearity([0.7, 2.0, 4.0], 8.0)[2] == 2


def test_errors_of_either_sign():
    assert study.linearity([1.0, 2.0], 4.01)[0] == pytest.approx((0.75 - 3 / 4.01) / 0.75 * 100)
    assert study.linearity([1.0, 2.0], 3.99)[0] == pytest.approx((3 / 3.99 - 0.75) / 0.75 * 100)


@pytest.mark.parametrize("line, message", [
    ("X9 CTOP B0 cap_cmim w=2.6u", "MIM line"),
    ("Cw9 B0 CTOP 1q", "value"),
    ("M1 a b c d sg13_lv_nmos", "cannot read the line"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(study.NetlistError, match=message):
        study.read(CASE.read_text().replace(".ends two", line + "\n.ends two"))


def test_missing_bit_or_file_fails(tmp_path, capsys):
    with pytest.raises(study.NetlistError, match="no MIM from CTOP to B2"):
        study.weights(CASE.read_text(), ["B0", "B1", "B2"])
    assert study.main([str(tmp_path / "none.spice")]) == 2
    assert "no such file" in capsys.readouterr().err
