import subprocess
import sys

import klayout.db as db
import pytest

from dalgrid.checks import dummy_ring

PITCH_X, PITCH_Y = 4.32, 4.2

# Rows from the bottom. d is a tied dummy, a an active unit on the shared
# plates, x an active unit wired to nothing, and . an empty site.
GOOD = ["dddd", "daad", "daad", "dddd"]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))


def unit_cells(layout, layers):
    if layout.cell("ACTIVE") is None:
        active = layout.create_cell("ACTIVE")
        box(active, layers["MIM"], 0, 0, 2.6, 2.6)
        box(active, layers["Metal5"], -0.6, -0.6, 3.2, 3.2)
        box(active, layers["TopMetal1"], 0.04, 0.04, 2.56, 2.56)
        for x in (0.46, 1.72):
            for y in (0.46, 1.72):
                box(active, layers["Vmim"], x, y, x + 0.42, y + 0.42)

        # Dummy ties its top plate down to Metal5 and drops a Via4 to Metal4
        dummy = layout.create_cell("DUMMY")
        dummy.insert(db.DCellInstArray(active.cell_index(), db.DTrans()))
        box(dummy, layers["TopMetal1"], 0.04, 2.5, 0.6, 3.15)
        box(dummy, layers["TopVia1"], 0.1, 2.7, 0.5, 3.1)
        box(dummy, layers["Via4"], -0.5, -0.5, -0.1, -0.1)

    active, dummy = layout.cell("ACTIVE"), layout.cell("DUMMY")
    return {"a": active, "x": active, "d": dummy}


def draw_array(layout, top, pattern, ox, split):
    layers = {name: layout.layer(*spec) for name, spec in dummy_ring.LAYERS.items()}
    cells = unit_cells(layout, layers)

    for row, text in enumerate(pattern):
        line = layout.create_cell(f"ROW{layout.cells()}")
        for column, kind in enumerate(text):
            if kind != ".":
                line.insert(db.DCellInstArray(cells[kind].cell_index(), db.DTrans(column * PITCH_X, 0)))
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(ox, row * PITCH_Y)))

    # Active plates share one TopMetal1 and one Metal5 sheet
    sites = [(c, r) for r, text in enumerate(pattern) for c, kind in enumerate(text) if kind == "a"]
    if sites:
        left, right = ox + min(c for c, _ in sites) * PITCH_X, ox + max(c for c, _ in sites) * PITCH_X
        bottom, upper = min(r for _, r in sites) * PITCH_Y, max(r for _, r in sites) * PITCH_Y
        box(top, layers["TopMetal1"], left + 0.04, bottom + 0.04, right + 2.56, upper + 2.56)
        box(top, layers["Metal5"], left - 0.6, bottom - 0.6, right + 3.2, upper + 3.2)

    # Dummies meet on Metal4, cut between columns 1 and 2 when split
    width, height = len(pattern[0]) * PITCH_X, len(pattern) * PITCH_Y
    for x0, x1 in [(-0.6, 7.6), (7.9, width)] if split else [(-0.6, width)]:
        box(top, layers["Metal4"], ox + x0, -0.6, ox + x1, height)


def gds(tmp_path, *patterns, split=False, name="array"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for index, pattern in enumerate(patterns):
        draw_array(layout, top, pattern, 100 * index, split)

    # Drop the unit cells a pattern left unused, they would be extra top cells
    for cell in layout.top_cells():
        if cell.name != "TOP":
            layout.delete_cell(cell.cell_index())

    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def run(capsys, *argv):
    code = dummy_ring.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def test_full_ring_passes(tmp_path, capsys):
    code, text = run(capsys, gds(tmp_path, GOOD))
    assert code == 0
    assert text == "dummy ring: pass array at (0, 0) um, 4 rows x 4 columns, 4 active, 12 dummies\n"


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "dalgrid.checks.dummy_ring", gds(tmp_path, GOOD), "TOP"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("dummy ring: pass")


@pytest.mark.parametrize("pattern, split, reason", [
    (["dddd", "daad", "daad", "dd.d"], False, "ring unit missing at (9.94, 13.9)"),
    (["dddd", "daad", "daad", "ddxd"], False, "active unit in ring at (9.94, 13.9)"),
    (GOOD, True, "ring dummies on 2 nets"),
    (["aa", "aa"], False, "active unit in ring"),
])
def test_broken_ring_fails(tmp_path, capsys, pattern, split, reason):
    code, text = run(capsys, gds(tmp_path, pattern, split=split))
    assert code == 1
    assert text.startswith("dummy ring: FAIL array at (0, 0)")
    assert reason in text


def test_bad_array_is_named(tmp_path, capsys):
    code, text = run(capsys, gds(tmp_path, GOOD, ["aa", "aa"]))
    assert code == 1
    good, bad = text.splitlines()
    assert good.startswith("dummy ring: pass array at (0, 0)")
    assert bad.startswith("dummy ring: FAIL array at (100, 0)")


def test_unjudgeable_inputs(tmp_path, capsys):
    notes = tmp_path / "notes.gds"
    notes.write_text("not a layout\n")

    layout = db.Layout()
    box(layout.create_cell("BARE"), layout.layer(67, 0), 0, 0, 5, 5)
    layout.create_cell("OTHER")
    bare = str(tmp_path / "bare.gds")
    layout.write(bare)

    good = gds(tmp_path, GOOD)
    only_dummies = gds(tmp_path, ["ddd", "ddd", "ddd"], name="dummies")
    cases = [
        ([tmp_path / "missing.gds"], "no such file"),
        ([notes], "cannot read"),
        ([bare], "2 top cells"),
        ([bare, "BARE"], "no MIM array in"),
        ([only_dummies], "no active unit"),
        ([good, "NOPE"], "no cell named NOPE"),
    ]
    for argv, message in cases:
        code, text = run(capsys, *argv)
        assert code != 0
        assert len(text.splitlines()) == 1 and message in text
