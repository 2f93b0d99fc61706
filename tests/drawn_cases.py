"""Small layouts drawn at run time for the tests of the layout checks."""

import klayout.db as db


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def gds(tmp_path, draw, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell("TOP"))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path
