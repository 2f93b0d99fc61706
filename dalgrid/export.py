"""laygo2 designs to GDS through klayout.db."""

import numpy as np

try:
    import klayout.db as db
except ImportError:
    import pya as db

from laygo2.object.physical import Instance, Pin, Rect, Text

from dalgrid.pcell import LIBRARY

VIA_LIBRARY = "dalgrid_via"


def box(rect):
    """A laygo2 rect's extent: its xy is the centre line when it has extensions."""
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    hx, vx = int(getattr(rect, "hextension", 0) or 0), int(getattr(rect, "vextension", 0) or 0)
    return db.Box(int(x0) - hx, int(y0) - vx, int(x1) + hx, int(y1) + vx)


class Writer:
    def __init__(self, tech):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu_um
        self.layout.technology_name = "sg13g2"
        self.cells = {}

    def layer(self, name, purpose="drawing"):
        number, datatype = self.tech.gds(name, purpose)
        return self.layout.layer(number, datatype)

    def via(self, name):
        """One cut with its two enclosures, centred on the origin."""
        key = (VIA_LIBRARY, name)
        if key not in self.cells:
            cuts, pads = self.tech.stacks.get(name, ((name,), {}))
            cell = self.layout.create_cell(name)
            for cut in cuts:
                rule = self.tech.vias[cut]
                half = rule.size // 2
                cell.shapes(self.layer(rule.cut)).insert(db.Box(-half, -half, half, half))
                for metal, enclosure in ((rule.bottom, rule.bottom_enclosure), (rule.top, rule.top_enclosure)):
                    cell.shapes(self.layer(metal)).insert(db.Box(-half - enclosure, -half - enclosure, half + enclosure, half + enclosure))
            for metal, size in pads.items():
                cell.shapes(self.layer(metal)).insert(db.Box(-size // 2, -size // 2, size // 2, size // 2))
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, name, parameters):
        key = (LIBRARY, name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, parameters)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {LIBRARY}.{name} did not load; run under klayout with KLAYOUT_PATH set")
            self.cells[key] = cell
        return self.cells[key]

    def master(self, instance):
        if instance.libname == LIBRARY:
            return self.pcell(instance.cellname, instance.params["pcell"])
        if instance.libname == VIA_LIBRARY:
            return self.via(instance.cellname)
        key = ("design", instance.cellname)
        if key not in self.cells:
            raise KeyError(f"instance of {instance.cellname}, which is not written before its user")
        return self.cells[key]

    def design(self, design):
        if ("design", design.cellname) in self.cells:
            raise ValueError(f"two designs are named {design.cellname}")
        cell = self.layout.create_cell(design.cellname)
        self.cells["design", design.cellname] = cell
        for item in design.elements.values():
            self.element(cell, item)
        return cell

    def element(self, cell, item):
        if isinstance(item, Pin):
            name, _ = item.layer
            shape = box(item)
            cell.shapes(self.layer(name, "pin")).insert(shape)
            cell.shapes(self.layer(name)).insert(shape)
            cell.shapes(self.layer(name, "text")).insert(db.Text(item.netname, db.Trans(shape.center())))
        elif isinstance(item, Rect):
            name, purpose = item.layer
            cell.shapes(self.layer(name, purpose)).insert(box(item))
        elif isinstance(item, Text):
            name, _ = item.layer
            x, y = np.asarray(item.xy).reshape(-1, 2)[0]
            cell.shapes(self.layer(name, "text")).insert(db.Text(item.text, db.Trans(int(x), int(y))))
        elif isinstance(item, Instance):
            code = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
                    "MX": db.Trans.M0, "MY": db.Trans.M90, "MXY": db.Trans.R180}[item.transform]
            x, y = (int(value) for value in np.asarray(item.xy).reshape(-1, 2)[0])
            place = db.Trans(db.Vector(x, y)) * db.Trans(code)
            cell.insert(db.CellInstArray(self.master(item).cell_index(), place))
        elif isinstance(item, list):
            for part in item:
                self.element(cell, part)
        else:
            raise TypeError(f"dalgrid.export cannot write {type(item).__name__}")

    def write(self, path, designs):
        for design in designs:
            self.design(design)
        self.layout.write(path)
        return self.layout


def write(path, designs, tech):
    """Write the designs, leaves first, and return the klayout.db layout."""
    return Writer(tech).write(path, designs)
