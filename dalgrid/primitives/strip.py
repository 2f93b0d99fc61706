"""A strip of rows: PMOS rows in an ntap ring at the bottom, NMOS rows in a ptap ring on top,
and a channel of Metal4 tracks between them.

Columns are placed left to right, each an NMOS row and the PMOS row under it (either may be
None), so a gate and its partner sit one above the other. Nets that reach the cell's left edge
get a full-width track, labelled at that edge. Other nets get a track only as long as their
straps, and tracks that do not overlap share a height. A net leaves through the top or the
bottom edge on Metal3 from a row's strap.
"""

from dalgrid.primitives.guard import GuardRing
from dalgrid.primitives.route import REACH, Router, pack
from dalgrid.tech import HORIZONTAL_PITCH, VERTICAL_PITCH

SIDE_GAP = 2 * VERTICAL_PITCH
CHANNEL_MARGIN = 2 * HORIZONTAL_PITCH
TRACK_PITCH = HORIZONTAL_PITCH
SUPPLY_PAD = 1200
SUPPLY_ROOM = 2 * SUPPLY_PAD + SIDE_GAP   # free of rows at the left end of each ring
WELL_GAP = 4000                           # two rings and NW.b1 between NWells on different nets


def up(value, grid):
    return -(-value // grid) * grid


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Strip:
    """columns: [(name, nmos_row, pmos_row)]; edge_nets: nets labelled at the left edge, in
    track order from the bottom; exits: [(net, row name, "up" or "down")]. Row names are the
    column's name with "_n" or "_p". Coordinates are nm, with the ntap ring's outer box at
    the origin."""

    def __init__(self, columns, edge_nets, exits=(), least_width=0):
        self.rows = {}
        for name, nmos, pmos in columns:
            if nmos is not None:
                self.rows[f"{name}_n"] = nmos
            if pmos is not None:
                self.rows[f"{name}_p"] = pmos
        self.columns = columns
        self.edge_nets = list(edge_nets)
        self.exits = list(exits)
        self.least_width = least_width
        self._place()
        self._route()

    # placement

    def _place_x(self):
        """Columns left to right. PMOS rows on another body net than the column before get an
        ntap ring of their own, so each well group starts with a gap and its own supply room."""
        x, place = SUPPLY_ROOM, {}
        self.wells = []
        for name, nmos, pmos in self.columns:
            rows = [row for row in (nmos, pmos) if row is not None]
            if pmos is not None and (not self.wells or self.wells[-1][0] != pmos.body):
                if self.wells:
                    x += WELL_GAP + SUPPLY_ROOM
                self.wells.append((pmos.body, x - SUPPLY_ROOM, []))
            if pmos is not None:
                self.wells[-1][2].append(f"{name}_p")
            dx = up(x - min(row.bbox[0] for row in rows), VERTICAL_PITCH)
            for suffix, row in (("_n", nmos), ("_p", pmos)):
                if row is not None:
                    place[name + suffix] = dx
            x = dx + max(row.bbox[2] for row in rows) + SIDE_GAP
        return place

    def _ring(self, kind, net, names, dx_of, floor, left=0):
        boxes = [moved(self.rows[name].bbox, dx_of[name], 0) for name in names]
        inside = union(boxes)
        inside = (left, inside[1], inside[2], inside[3])
        probe = GuardRing(kind, inside, net)
        dy = up(floor - probe.outer[1], HORIZONTAL_PITCH)
        ring = GuardRing(kind, moved(inside, 0, dy), net)
        for name in names:
            self.place[name] = (dx_of[name], dy)
        return ring

    def _place(self):
        dx_of = self._place_x()
        self.place = {}
        pmos = [name for name in self.rows if name.endswith("_p")]
        nmos = [name for name in self.rows if name.endswith("_n")]
        self.nets = sorted({net for row in self.rows.values() for net in row.straps})
        local = [net for net in self.nets if net not in self.edge_nets and net not in ("VDD", "VSS") and not self._lonely(net)]
        self.spans = {net: self._span(net, dx_of) for net in local}
        self.slots = pack(self.spans)
        count = len(self.edge_nets) + 2 + (max(self.slots.values()) + 1 if self.slots else 0)

        self.ntaps = [self._ring("ntap", net, names, dx_of, 0, left) for net, left, names in self.wells]
        self.ntap = self.ntaps[0] if self.ntaps else None
        floor = max((ring.outer[3] for ring in self.ntaps), default=0)
        self.channel = (floor + CHANNEL_MARGIN, floor + CHANNEL_MARGIN + (count - 1) * TRACK_PITCH)
        self.ptap = self._ring("ptap", "VSS", nmos, dx_of, self.channel[1] + CHANNEL_MARGIN) if nmos else None
        rings = [ring.outer for ring in self.ntaps + [self.ptap] if ring]
        outer = union(rings)
        self.bbox = (0, 0, max(outer[2], self.least_width), outer[3])

    def _span(self, net, dx_of):
        reach = []
        for name, row in self.rows.items():
            if net in row.straps:
                strap = row.straps[net]
                reach += [strap.x0 + dx_of[name], strap.x1 + dx_of[name]]
        return (min(reach), max(reach))

    def strap(self, row_name, net):
        dx, dy = self.place[row_name]
        found = self.rows[row_name].straps[net]
        return found.x0 + dx, found.x1 + dx, found.y + dy

    # routing

    def _route(self):
        router = self.router = Router()
        self.track_y = {}
        y = self.channel[0]
        for net in ["VDD"] + self.edge_nets + ["VSS"]:
            self.track_y[net] = y
            router.track(net, y)
            y += TRACK_PITCH
        for net, slot in self.slots.items():
            self.track_y[net] = y + slot * TRACK_PITCH
            router.track(net, self.track_y[net], span=self.spans[net])

        # one riser per net and column, through the straps of both rows, widest spans first
        self.exit_x = {}
        ways = {(net, column): way for net, column, way in self.exits}
        for name, nmos, pmos in self.columns:
            rows = [(f"{name}_{side}", row) for side, row in (("n", nmos), ("p", pmos)) if row is not None]
            nets = sorted({net for _, row in rows for net in row.straps})
            jobs = []
            for net in nets:
                segments = [self.strap(row_name, net) for row_name, row in rows if net in row.straps]
                way = ways.get((net, name))
                if net not in self.track_y and way is None and len(segments) == 1:
                    continue
                reach = []
                if way in ("up", "both"):
                    reach.append(self.bbox[3] - REACH)
                if way in ("down", "both"):
                    reach.append(self.bbox[1] + REACH)
                heights = [segment[2] for segment in segments] + reach + ([self.track_y[net]] if net in self.track_y else [])
                jobs.append((-(max(heights) - min(heights)), net, segments, reach, way))
            for _, net, segments, reach, way in sorted(jobs):
                x = router.riser(net, segments, reach)
                if way:
                    self.exit_x[net] = x
                    edge = self.bbox[3] if way in ("up", "both") else self.bbox[1]
                    box = (x - 100, edge - 600, x + 100, edge) if way in ("up", "both") else (x - 100, edge, x + 100, edge + 600)
                    router.label("Metal3", net, box)

        # supplies: a Metal2 pad on the channel side of each ring, through Via1 to its Metal1
        self.supply_pads = []
        for ring, side in [(ring, "top") for ring in self.ntaps] + [(self.ptap, "bottom")]:
            if ring is None:
                continue
            (ax0, ay0, ax1, ay1), (ix0, iy0, ix1, iy1) = ring.metal1
            y = (ay1 + iy1) // 2 if side == "top" else (ay0 + iy0) // 2
            for xm in (ix0 + SUPPLY_PAD,):
                self.supply_pads.append(("Metal2", (xm - SUPPLY_PAD, y - 100, xm + SUPPLY_PAD, y + 100)))
                router.via("Via1", xm - SUPPLY_PAD // 2, y)
                router.via("Via1", xm + SUPPLY_PAD // 2, y)
                router.drop(ring.net, xm - SUPPLY_PAD, xm + SUPPLY_PAD, y)

        # edge nets run the whole width and are labelled at the left edge
        for net in ["VDD", "VSS"] + self.edge_nets:
            router.pass_through(net, REACH)
            router.pass_through(net, self.bbox[2] - REACH)
        router.finish()
        for net in ["VDD", "VSS"] + self.edge_nets:
            y = self.track_y[net]
            router.label("Metal4", net, (0, y - 100, 400, y + 100))

    def _lonely(self, net):
        """A net within one column needs no track: its riser joins the column's two rows."""
        holders = {name for name, nmos, pmos in self.columns for row in (nmos, pmos) if row is not None and net in row.straps}
        return len(holders) == 1 and net not in self.edge_nets

    # drawing

    def designs(self, cell, libname="dalgrid"):
        from laygo2.object.database import Design
        from laygo2.object.physical import Rect
        from laygo2.object.template import NativeInstanceTemplate

        designs = []
        top = Design(name=cell, libname=libname)
        for name, row in self.rows.items():
            designs.append(row.design(f"{cell}_{name}", libname))
            instance = NativeInstanceTemplate(libname=libname, cellname=f"{cell}_{name}").generate(name=name.upper())
            instance.xy = list(self.place[name])
            top.append(instance)
        for ring in self.ntaps + [self.ptap]:
            if ring is not None:
                ring.append_to(top)
        for layer, (x0, y0, x1, y1) in self.supply_pads:
            top.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
        self.router.append_to(top)
        designs.append(top)
        return designs
