"""The integrator's OTA: a cascoded NMOS pair whose cascode gate is set by a replica branch from
VCM, a PMOS mirror load, a PMOS output stage with an NMOS sink, and Miller compensation by MIM
units with a series rppd. Sizes are in nm and held here once, for both views.
"""

from dalgrid import netlist as spice
from dalgrid import pcell
from dalgrid.primitives.guard import GuardRing
from dalgrid.primitives.mosrow import MosRow
from dalgrid.primitives.route import Router
from dalgrid.primitives.strip import moved, union, up
from dalgrid.tech import HORIZONTAL_PITCH, VERTICAL_PITCH

CELL = "ota"
PORTS = ["SUM", "VCM", "OUT", "IBIAS", "VDD", "VSS"]

# name: kind, length, finger width, fingers left to right, devices (drain, gate, source)
ROWS = {
    "pair": ("nmos", 1000, 2500, ["M2", "M1", "M1", "M2"],
             {"M1": ("N1", "SUM", "TAIL"), "M2": ("N2", "VCM", "TAIL")}),
    "cascode": ("nmos", 1000, 5000, ["M3", "M3", "M4", "M4", "M4", "M4", "M3", "M3"],
                {"M3": ("D1", "VCASC", "N1"), "M4": ("X", "VCASC", "N2")}),
    "bias": ("nmos", 1000, 2000, ["MT", "MT", "MT", "MB0", "MTR", "MB0", "MT", "MT", "MT"],
             {"MB0": ("IBIAS", "IBIAS", "VSS"), "MT": ("TAIL", "IBIAS", "VSS"), "MTR": ("TR", "IBIAS", "VSS")}),
    "sink": ("nmos", 1000, 2000, ["M8"] * 17, {"M8": ("OUT", "IBIAS", "VSS")}),
    "replica": ("nmos", 1000, 830, ["MR"], {"MR": ("PR", "VCM", "TR")}),
    "replica_cascode": ("nmos", 1000, 3330, ["MCR"], {"MCR": ("VCASC", "VCASC", "SR")}),
    "load": ("pmos", 1000, 7500, ["M5", "M6", "M6", "M5"] * 4,
             {"M5": ("D1", "D1", "VDD"), "M6": ("X", "D1", "VDD")}),
    "output": ("pmos", 500, 9000, ["M7"] * 24, {"M7": ("OUT", "X", "VDD")}),
    "replica_load": ("pmos", 1000, 4000, ["MPR", "MPC"],
                     {"MPR": ("PR", "PR", "VDD"), "MPC": ("VCASC", "PR", "VDD")}),
}

# rows of each guard ring, bottom to top; a list inside is placed side by side
GROUPS = {
    "input": ("ptap", "VSS", ["pair", "cascode"]),
    "bias": ("ptap", "VSS", ["bias", "sink", ["replica", "replica_cascode"]]),
    "load": ("ntap", "VDD", [["load", "replica_load"]]),
    "output": ("ntap", "VDD", ["output"]),
}

# nulling resistor, level shift (segments in series from SR to TR) and Cc units
RZ = (500, 19500)
SHIFT = (500, 51400, 8)
CC_UNIT, CC_GRID = 9000, (2, 2)


def rows():
    built = {}
    for name, (kind, length, width, fingers, devices) in ROWS.items():
        body = "VSS" if kind == "nmos" else "VDD"
        built[name] = MosRow(kind, length, width, fingers, devices, body)
    return built


def shift_nets():
    count = SHIFT[2]
    return ["SR"] + [f"S{index}" for index in range(1, count)] + ["TR"]


def netlist(source):
    circuit = spice.Subckt(CELL, PORTS, source=source)
    for name, row in rows().items():
        row.add_to(circuit, dummy=f"D{name.upper()}_")
    circuit.add("RZ", ["X", "CZ", "VSS"], "rppd", w=pcell.um(RZ[0]), l=pcell.um(RZ[1]), b=0)
    for index in range(CC_GRID[0] * CC_GRID[1]):
        circuit.add(f"CC{index + 1}", ["CZ", "OUT"], "cap_cmim", w=pcell.um(CC_UNIT), l=pcell.um(CC_UNIT))
    nets = shift_nets()
    for index in range(SHIFT[2]):
        circuit.add(f"RL{index + 1}", [nets[index], nets[index + 1], "VSS"], "rppd",
                    w=pcell.um(SHIFT[0]), l=pcell.um(SHIFT[1]), b=0)
    return circuit


# layout

ROW_GAP = HORIZONTAL_PITCH      # between the boxes of two rows in one ring
SIDE_GAP = 2 * VERTICAL_PITCH   # between rows side by side


class Plan:
    """Where every row, ring and passive sits in the cell, in nm."""

    def __init__(self):
        self.rows = rows()
        self.place = {}          # row name -> (dx, dy) of its origin
        self.rings = {}
        self._groups()
        self._passives()

    def _stack(self, members):
        """Row origins of one group relative to the group's bottom left, rows on the 0.42 um grid."""
        place, y = {}, 0
        for tier in members:
            tier = tier if isinstance(tier, list) else [tier]
            boxes = [self.rows[name].bbox for name in tier]
            dy = up(y - min(box[1] for box in boxes), HORIZONTAL_PITCH)
            x = 0
            for name, box in zip(tier, boxes):
                dx = up(x - box[0], 5)
                place[name] = (dx, dy)
                x = dx + box[2] + SIDE_GAP
            y = dy + max(box[3] for box in boxes) + ROW_GAP
        return place

    def _group(self, name, origin):
        kind, net, members = GROUPS[name]
        local = self._stack(members)
        inside = union(moved(self.rows[row].bbox, *local[row]) for row in local)
        probe = GuardRing(kind, inside, net)
        dx = up(origin[0] - probe.outer[0], VERTICAL_PITCH)
        dy = up(origin[1] - probe.outer[1], HORIZONTAL_PITCH)
        for row, (x, y) in local.items():
            self.place[row] = (x + dx, y + dy)
        self.rings[name] = GuardRing(kind, moved(inside, dx, dy), net)
        return self.rings[name].outer

    def _groups(self):
        first = self._group("input", (0, 0))
        second = self._group("bias", (first[2], 0))
        lower_top = max(first[3], second[3])
        third = self._group("load", (0, lower_top))
        self._group("output", (third[2] + 1800, lower_top))

    def _passives(self):
        outer = union(ring.outer for ring in self.rings.values())
        self.core = outer

        # Cc to the right of the rings, the bottom plates on one Metal5 slab
        pitch = CC_UNIT + 1600
        cx = up(outer[2] + 4000, VERTICAL_PITCH)
        cy = up(outer[1] + 2000, HORIZONTAL_PITCH)
        self.cc = [(cx + col * pitch, cy + row * pitch) for row in range(CC_GRID[1]) for col in range(CC_GRID[0])]
        self.cc_plate = (cx - 600, cy - 600, cx + (CC_GRID[0] - 1) * pitch + CC_UNIT + 600,
                         cy + (CC_GRID[1] - 1) * pitch + CC_UNIT + 600)

        # Rz lying along x (R90) over the capacitor, X at its left head and CZ at its right
        self.rz = (up(self.cc_plate[0] + RZ[1] + 1000, 5), up(self.cc_plate[3] + 1500, 5))

        # level shift above the rings, segments lying along x (R90), the first at the bottom
        length = SHIFT[1]
        self.shift_pitch = 1350
        self.shift_x = up(outer[0] + length + 2000, 5)
        self.shift_y = up(max(outer[3], self.rz[1] + RZ[0] + 700) + 1500, 5)


def layout(tech):
    return draw()[0]


def draw():
    """The OTA's designs, and where its port tracks lie: {net: (y, x of the left end)}."""
    from laygo2.object.database import Design
    from laygo2.object.physical import Pin, Rect
    from laygo2.object.template import NativeInstanceTemplate

    plan = Plan()
    designs = []
    top = Design(name=CELL, libname="dalgrid")

    def rect(layer, box):
        top.append(Rect(xy=[list(box[:2]), list(box[2:])], layer=[layer, "drawing"]))

    def place(template, name, xy, transform="R0"):
        instance = template.generate(name=name, transform=transform)
        instance.xy = list(xy)
        top.append(instance)

    # rows and rings
    for name, row in plan.rows.items():
        designs.append(row.design(f"{CELL}_{name}"))
        template = NativeInstanceTemplate(libname="dalgrid", cellname=f"{CELL}_{name}")
        place(template, name.upper(), plan.place[name])
    for ring in plan.rings.values():
        ring.append_to(top)

    router = Router()

    def strap(row, net):
        dx, dy = plan.place[row]
        found = plan.rows[row].straps[net]
        return found.x0 + dx, found.x1 + dx, found.y + dy

    # bodies: each row's body strap reaches the nearer side of its ring's Metal1 through Via1,
    # so a row beside another never crosses its neighbour's straps
    ring_of = {row: group for group, (_, _, members) in GROUPS.items()
               for tier in members for row in (tier if isinstance(tier, list) else [tier])}
    for name, row in plan.rows.items():
        if row.body not in row.straps:
            continue
        x0, x1, y = strap(name, row.body)
        (ax0, _, ax1, _), (ix0, _, ix1, _) = plan.rings[ring_of[name]].metal1
        if (x0 + x1) // 2 <= (ax0 + ax1) // 2:
            x_ring = (ax0 + ix0) // 2
            rect("Metal2", (x_ring - 145, y - 100, x0 + 200, y + 100))
        else:
            x_ring = (ax1 + ix1) // 2
            rect("Metal2", (x1 - 200, y - 100, x_ring + 145, y + 100))
        router.via("Via1", x_ring, y)

    # Metal4 tracks: one per net, stacked over the rows from the bottom of the core
    nets = ["TAIL", "N1", "N2", "D1", "X", "VCASC", "IBIAS", "OUT", "TR", "PR", "SR", "CZ", "VCM", "VSS", "VDD"]
    track_y = {}
    ring_tops = {name: ring.outer for name, ring in plan.rings.items()}
    base = up(ring_tops["input"][1] + 1500, HORIZONTAL_PITCH)
    for index, net in enumerate(nets):
        track_y[net] = base + 2 * HORIZONTAL_PITCH * index
        router.track(net, track_y[net])

    # row terminals of every net that leaves its row
    local = {"VSS", "VDD"}
    for name, row in plan.rows.items():
        for net in row.straps:
            if net in local:
                continue
            x0, x1, y = strap(name, net)
            if name == "pair" and net == "SUM":
                continue
            router.drop(net, x0, x1, y)

    # SUM leaves straight down to the cell's bottom edge, towards the array
    x0, x1, y = strap("pair", "SUM")
    bottom = plan.core[1]
    x = router.drop("SUM", x0, x1, y, to=bottom + 300)
    router.label("Metal3", "SUM", (x - 100, bottom, x + 100, bottom + 600))
    rect("Metal3", (x - 100, bottom, x + 100, y))

    # supplies: a Metal2 pad on the top side of each ring, down to Metal1
    for name, ring in plan.rings.items():
        (ax0, ay0, ax1, ay1), (ix0, iy0, ix1, iy1) = ring.metal1
        y = (ay1 + iy1) // 2
        xm = (ax0 + ax1) // 2
        rect("Metal2", (xm - 1200, y - 100, xm + 1200, y + 100))
        router.via("Via1", xm - 600, y)
        router.via("Via1", xm + 600, y)
        router.drop(ring.net, xm - 1200, xm + 1200, y)

    # nulling resistor: after R90 its upper head (MINUS) lies left of the body and the lower (PLUS) right
    rz = pcell.rppd(*RZ)
    place(rz, "RZ", plan.rz, transform="R90")
    y = plan.rz[1] + RZ[0] // 2
    for net, x in (("X", plan.rz[0] - RZ[1] - 280), ("CZ", plan.rz[0] + 280)):
        router.via("Via1", x, y)
        rect("Metal2", (x - 700, y - 100, x + 700, y + 100))
        router.drop(net, x - 700, x + 700, y)

    # level shift: segments along x, joined head to head in a serpentine from SR to TR
    segment = pcell.rppd(SHIFT[0], SHIFT[1])
    length = SHIFT[1]
    heads = []
    for index in range(SHIFT[2]):
        xy = (plan.shift_x, plan.shift_y + index * plan.shift_pitch)
        place(segment, f"RL{index + 1}", xy, transform="R90")
        # after R90 the lower head (PLUS) lies right of the body and the upper head left of it
        right = (xy[0] + 130, xy[1] + 20, xy[0] + 430, xy[1] + 480)
        left = (xy[0] - length - 430, xy[1] + 20, xy[0] - length - 130, xy[1] + 480)
        heads.append((left, right))
    for index in range(SHIFT[2] - 1):
        side = 1 if index % 2 == 0 else 0
        lower, upper = heads[index][side], heads[index + 1][side]
        rect("Metal1", (lower[0], lower[1], lower[2], upper[3]))
    for net, head in (("SR", heads[0][0]), ("TR", heads[-1][0])):
        x, y = (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
        router.via("Via1", x, y)
        rect("Metal2", (x - 150, y - 100, x + 1300, y + 100))
        router.drop(net, x - 150, x + 1300, y)

    # compensation capacitor: bottom plates on OUT through Via4, top plates on CZ
    unit = pcell.cmim(CC_UNIT, CC_UNIT)
    for index, xy in enumerate(plan.cc):
        place(unit, f"CC{index + 1}", xy)
    rect("Metal5", plan.cc_plate)
    pad_inset = 40
    x_lo = plan.cc[0][0] + pad_inset
    x_hi = plan.cc[-1][0] + CC_UNIT - pad_inset
    for column in range(CC_GRID[0]):
        x = plan.cc[column][0]
        rect("TopMetal1", (x + pad_inset, plan.cc[0][1] + pad_inset, x + CC_UNIT - pad_inset, plan.cc[-1][1] + CC_UNIT - pad_inset))
    bridge_y = plan.cc[0][1] + CC_UNIT // 2
    rect("TopMetal1", (x_lo, bridge_y - 1000, x_hi, bridge_y + 1000))

    # CZ leaves the top plates on TopMetal1 to a Metal5 pad right of the slab
    cz_x = plan.cc_plate[2] + 2000
    rect("TopMetal1", (x_hi - 100, bridge_y - 1000, cz_x + 900, bridge_y + 1000))
    cz_y = track_y["CZ"]
    rect("Metal5", (cz_x - 500, min(bridge_y, cz_y) - 500, cz_x + 500, max(bridge_y, cz_y) + 500))
    rect("TopVia1", (cz_x - 210, bridge_y - 210, cz_x + 210, bridge_y + 210))
    router.via("Via4", cz_x, cz_y)
    router.pass_through("CZ", cz_x)

    # OUT meets the slab wherever its track runs under it
    out_y = track_y["OUT"]
    if not plan.cc_plate[1] + 600 < out_y < plan.cc_plate[3] - 600:
        raise ValueError("the OUT track misses the Cc plate; move the capacitor")
    for x in range(plan.cc_plate[0] + 1000, plan.cc_plate[2] - 1000, 2000):
        router.via("Via4", x, out_y)
        router.pass_through("OUT", x)

    # port labels on the Metal4 tracks, at their left end
    router.finish()
    for net in ("VCM", "OUT", "IBIAS", "VDD", "VSS"):
        xs = router.nets[net].drops + router.nets[net].taps
        x = min(xs)
        router.label("Metal4", net, (x - 95, track_y[net] - 100, x + 95, track_y[net] + 100))
    router.append_to(top)

    designs.append(top)
    ports = {net: (track_y[net], min(router.nets[net].drops + router.nets[net].taps)) for net in ("VCM", "OUT", "IBIAS", "VDD", "VSS")}
    return designs, ports, plan
