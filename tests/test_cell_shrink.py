from pathlib import Path

import pytest

from blocks.sc_integrator import cell_shrink

CASE = Path(__file__).parent / "cases" / "cell_shrink_clean.spice"
DRAWN_FF = -99.968


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def moved(factor):
    """The clean case with bit 7's wiring lowered by factor times the drawn change."""
    return CASE.read_text().replace("Cw1 B7 CTOP 200f", f"Cw1 B7 CTOP {200 + DRAWN_FF * factor:.9f}f")


def units(size):
    lines = "\n".join(f"X{100 + index} CTOP B7 cap_cmim w={size}u l={size}u" for index in range(128))
    return CASE.read_text().replace("X1 CTOP B7 cap_cmim w=2.6u l=2.6u", lines)


def run(tmp_path, capsys, clean, faulted):
    code = cell_shrink.main([write(tmp_path, "clean.spice", clean), write(tmp_path, "faulted.spice", faulted)])
    return code, capsys.readouterr()


def test_drawn_change_by_hand():
    extracted, drawn, difference = cell_shrink.compare(1.0e-12, 1.0e-12 + DRAWN_FF * 1e-15)
    assert drawn * 1e15 == pytest.approx(DRAWN_FF, abs=1e-9)
    assert difference == pytest.approx(0.0, abs=1e-9)


def test_units_shrunk_in_the_netlist_match(tmp_path, capsys):
    code, out = run(tmp_path, capsys, units(2.6), units(2.5))
    assert code == 0
    assert "extracted_change_fF = -99.968" in out.out
    assert "cell shrink: PASS" in out.out


# just inside and just past 1 %, with the extracted change both larger and smaller than drawn
@pytest.mark.parametrize("factor, code", [(1.0099, 0), (0.9901, 0), (1.0101, 1), (0.9899, 1)])
def test_limit_of_either_sign(tmp_path, capsys, factor, code):
    result, out = run(tmp_path, capsys, CASE.read_text(), moved(factor))
    assert result == code
    assert ("cell shrink: PASS" if code == 0 else "cell shrink: FAIL") in out.out
    assert f"difference_pct = {(factor - 1) * 100:.3f}" in out.out


def test_unchanged_or_wrong_way_is_a_miss(tmp_path, capsys):
    assert run(tmp_path, capsys, CASE.read_text(), CASE.read_text())[0] == 1
    assert run(tmp_path, capsys, CASE.read_text(), moved(-1.0))[0] == 1
    assert run(tmp_path, capsys, moved(1.0), CASE.read_text())[0] == 1


def test_missing_file_fails(tmp_path, capsys):
    code = cell_shrink.main([str(CASE), str(tmp_path / "none.spice")])
    assert code == 2
    assert "no such file" in capsys.readouterr().err
    assert cell_shrink.main([str(tmp_path / "none.spice"), str(CASE)]) == 2


@pytest.mark.parametrize("line, message", [
    ("X9 CTOP B7 cap_cmim w=2.6u", "MIM line"),
    ("Cw9 B7 CTOP 1q", "value"),
    ("M1 a b c d sg13_lv_nmos", "cannot read the line"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    garbled = CASE.read_text().replace(".ends cap_array", line + "\n.ends cap_array")
    code, out = run(tmp_path, capsys, CASE.read_text(), garbled)
    assert code == 2
    assert message in out.err
    assert "PASS" not in out.out


def test_netlist_without_bit_or_feedback_fails(tmp_path, capsys):
    no_bit = CASE.read_text().replace("X1 CTOP B7 cap_cmim w=2.6u l=2.6u\n", "")
    code, out = run(tmp_path, capsys, CASE.read_text(), no_bit)
    assert code == 2 and "no MIM from CTOP to B7" in out.err
    no_feedback = CASE.read_text().replace("X2 SUM OUT cap_cmim w=2.6u l=2.6u\n", "")
    code, out = run(tmp_path, capsys, no_feedback, CASE.read_text())
    assert code == 2 and "no MIM from SUM to OUT" in out.err


def test_sizes_alike_fail(tmp_path, capsys):
    code = cell_shrink.main([str(CASE), str(CASE), "--shrunk-um", "2.6"])
    assert code == 2
    assert "alike" in capsys.readouterr().err
