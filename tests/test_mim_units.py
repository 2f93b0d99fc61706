import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from drawn_cases import box

from dalgrid.checks import mim_units

CASES = Path(__file__).parent / "cases" / "mim_units.spice"
PITCH = 4.32
UNIT = (2.6, 2.6)


def drawn(tmp_path, name, sizes, dbu=0.001, extra=None, file_name=None):
    """A layout cell called name with one MIM box of each (width, height) in um, in a row."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for index, (width, height) in enumerate(sizes):
        box(cell, mim_units.MIM, index * PITCH, 0, index * PITCH + width, height)
    if extra:
        extra(layout, cell)
    path = tmp_path / f"{file_name or name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *argv):
    code = mim_units.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def check(tmp_path, capsys, name, sizes, **options):
    return run(capsys, drawn(tmp_path, name, sizes, **options), CASES, "--cell", name)


def report(name, counts, lines=(), verdict="FAIL"):
    head = f"mim units: {name}, {counts[0]} in the layout, {counts[1]} in the schematic\n"
    return head + "".join(f"mim units: {line}\n" for line in lines) + f"mim units: {verdict}\n"


def test_matching_units_pass(tmp_path, capsys):
    assert check(tmp_path, capsys, "four", [UNIT] * 4) == (0, report("four", (4, 4), verdict="PASS"), "")


def test_command_line_takes_the_top_cell(tmp_path):
    command = [sys.executable, "-m", "dalgrid.checks.mim_units", str(drawn(tmp_path, "four", [UNIT] * 4)), str(CASES)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (0, report("four", (4, 4), verdict="PASS"))


def test_unit_shrunk_in_layout_only_fails(tmp_path, capsys):
    code, out, err = check(tmp_path, capsys, "four", [(1.14, 1.14)] + [UNIT] * 3)
    assert (code, err) == (1, "")
    assert out == report("four", (4, 4), ["1140 x 1140 nm, layout 1, schematic 0",
                                          "2600 x 2600 nm, layout 3, schematic 4"])


def test_unit_shrunk_in_both_views_passes(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, "four_shrunk", [UNIT, UNIT, (1.14, 1.14), UNIT])
    assert (code, out) == (0, report("four_shrunk", (4, 4), verdict="PASS"))


@pytest.mark.parametrize("width, named", [(2.601, "2600 x 2601 nm"), (2.599, "2599 x 2600 nm")])
def test_one_nm_off_fails(tmp_path, capsys, width, named):
    code, out, _ = check(tmp_path, capsys, "four", [UNIT] * 3 + [(width, 2.6)])
    assert code == 1
    assert f"mim units: {named}, layout 1, schematic 0\n" in out
    assert "mim units: 2600 x 2600 nm, layout 3, schematic 4\n" in out


@pytest.mark.parametrize("sizes", [[(3.0, 2.6)], [(2.6, 3.0)]])
def test_width_and_length_in_either_order(tmp_path, capsys, sizes):
    code, out, _ = check(tmp_path, capsys, "oblong", sizes)
    assert (code, out) == (0, report("oblong", (1, 1), verdict="PASS"))


def test_units_are_read_through_the_hierarchy(tmp_path, capsys):
    # One unit cell of 3 x 2.6 um, placed once as drawn and once turned by 90 degrees
    def place_units(layout, cell):
        unit = layout.create_cell("UNIT")
        box(unit, mim_units.MIM, 0, 0, 3.0, 2.6)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, 0)))
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, 10, 0)))

    code, out, _ = check(tmp_path, capsys, "oblong", [], extra=place_units)
    assert (code, out) == (1, report("oblong", (2, 1), ["2600 x 3000 nm, layout 2, schematic 1"]))


LAYOUT_EXTRAS = ["2400 x 2400 nm, layout 2, schematic 0", "2500 x 2500 nm, layout 1, schematic 0",
                 "2600 x 2600 nm, layout 1, schematic 4"]
SCHEMATIC_EXTRAS = ["2400 x 2400 nm, layout 0, schematic 2", "2500 x 2500 nm, layout 0, schematic 1",
                    "2600 x 2600 nm, layout 4, schematic 1"]


@pytest.mark.parametrize("name, sizes, lines", [
    ("four", [(2.5, 2.5), (2.4, 2.4), (2.4, 2.4), UNIT], LAYOUT_EXTRAS),
    ("four", [UNIT, (2.4, 2.4), (2.4, 2.4), (2.5, 2.5)], LAYOUT_EXTRAS),
    ("mixed", [UNIT] * 4, SCHEMATIC_EXTRAS),
    ("mixed_reversed", [UNIT] * 4, SCHEMATIC_EXTRAS),
])
def test_two_unequal_differences_are_both_named(tmp_path, capsys, name, sizes, lines):
    code, out, _ = check(tmp_path, capsys, name, sizes)
    assert (code, out) == (1, report(name, (4, 4), lines))


@pytest.mark.parametrize("count", [3, 5])
def test_count_off_by_one_fails(tmp_path, capsys, count):
    code, out, _ = check(tmp_path, capsys, "four", [UNIT] * count)
    assert (code, out) == (1, report("four", (count, 4), [f"2600 x 2600 nm, layout {count}, schematic 4"]))


def test_no_mim_in_layout_fails(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, "four", [])
    assert (code, out) == (1, report("four", (0, 4), ["2600 x 2600 nm, layout 0, schematic 4"]))


@pytest.mark.parametrize("count, code", [(4, 0), (3, 1)])
def test_m_counts_parallel_units(tmp_path, capsys, count, code):
    assert check(tmp_path, capsys, "by_count", [UNIT] * count)[0] == code


@pytest.mark.parametrize("name", ["SPELLED", "nested"])
def test_other_spellings_read_as_four_units(tmp_path, capsys, name):
    code, out, _ = check(tmp_path, capsys, name, [UNIT] * 4)
    assert (code, out) == (0, report(name, (4, 4), verdict="PASS"))


def l_shape(layout, cell):
    box(cell, mim_units.MIM, 20, 0, 22.6, 2.6)
    box(cell, mim_units.MIM, 20, 2.6, 21, 4)


def two_tops(layout, cell):
    box(layout.create_cell("OTHER"), mim_units.MIM, 20, 0, 22.6, 2.6)


@pytest.mark.parametrize("name, options, message", [
    ("absent", {}, "no subcircuit absent in"),
    ("no_cap", {}, "no cap_cmim in subcircuit no_cap"),
    ("no_width", {}, "X1 has no w="),
    ("no_length", {}, "X1 has no l="),
    ("garbled_value", {}, "cannot read w= of X1"),
    ("expression", {}, "cannot read w= of X1"),
    ("off_grid", {}, "w= of X1 at"),
    ("zero_width", {}, "is 0 nm, not a size"),
    ("garbled_count", {}, "cannot read m= of X1"),
    ("twice", {}, "subcircuit twice is defined twice"),
    ("unterminated", {}, "subcircuit unterminated in"),
    ("four", {"extra": l_shape}, "MIM shape at (21.3, 2) um in four is not a rectangle"),
    ("four", {"dbu": 0.0005, "extra": lambda layout, cell: box(cell, mim_units.MIM, 20, 0, 22.6005, 2.6)},
     "width of the MIM shape at"),
])
def test_bad_schematic_or_layout(tmp_path, capsys, name, options, message):
    code, out, err = check(tmp_path, capsys, name, [UNIT] * 4, **options)
    assert (code, out) == (2, "")
    assert err.startswith("mim units: error: ") and message in err and len(err.splitlines()) == 1


def test_off_grid_messages(tmp_path, capsys):
    _, _, err = check(tmp_path, capsys, "off_grid", [UNIT])
    assert "is 2600.5000 nm, off the 1 nm grid" in err
    _, _, err = check(tmp_path, capsys, "four", [], dbu=0.0005,
                      extra=lambda layout, cell: box(cell, mim_units.MIM, 0, 0, 2.6005, 2.6))
    assert "is 2600.5000 nm, off the 1 nm grid" in err


def test_unreadable_files(tmp_path, capsys):
    good = drawn(tmp_path, "four", [UNIT] * 4)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout\n")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00.subckt four\n")
    cases = [
        ([tmp_path / "missing.gds", CASES], "no such file"),
        ([garbled, CASES], "cannot read"),
        ([good, tmp_path / "missing.spice"], "no such file"),
        ([good, binary], "cannot read"),
        ([good, CASES, "--cell", "NOPE"], "no cell named NOPE"),
        ([drawn(tmp_path, "four", [UNIT] * 4, extra=two_tops, file_name="two_tops"), CASES], "2 top cells"),
    ]
    for argv, message in cases:
        code, out, err = run(capsys, *argv)
        assert (code, out) == (2, ""), argv
        assert err.startswith("mim units: error: ") and message in err, argv
