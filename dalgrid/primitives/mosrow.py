"""A row of MOS fingers on shared diffusion, with a Metal2 strap for every net."""

from dataclasses import dataclass

from dalgrid import pcell
from dalgrid.tech import HORIZONTAL_PITCH

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# kit rules, nm
ACTIV_SPACE = 210          # Act.b
POLY_SPACE = 180           # Gat.b
POLY_TO_ACTIV = 70         # Gat.d
POLY_CONTACT_TO_ACTIV = 140  # Cnt.e
POLY_ENCLOSURE = 70        # Cnt.d
CONTACT_SPACE = 180        # Cnt.b
METAL1_SPACE = 180         # M1.b
VIA1 = 190                 # V1.a
METAL2_WIDTH = 200         # M2.a

# our own pads: Via1 on a 0.16 um strip needs 0.21 um of Metal1 (V1.c) and 0.05 um more
# along the strip (V1.c1); the gate bar's Metal1 is 0.26 um, 0.05 um around its contacts
STRIP_PAD = (210, 290)
BAR_METAL1 = 260
BAR_POLY = pcell.CONTACT + 2 * POLY_ENCLOSURE
BAR_LEAST_METAL1 = 360
BAR_OVERHANG = VIA1 // 2 + 50   # V1.c1 endcap past the last via or strip
DUMMY_PAD = (210, 440)
STRIP_LEAST_LENGTH = 570   # 0.16 um wide, over the 0.09 um2 of M1.d
CONTACT_PITCH = pcell.CONTACT + CONTACT_SPACE

# a dummy's gate pad sits between its two strips, which may carry Via1 pads
LEAST_DUMMY_LENGTH = 2 * (METAL1_SPACE + DUMMY_PAD[0] // 2 + STRIP_PAD[0] // 2) - pcell.gate_pitch(0)


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str


@dataclass
class Finger:
    owner: str          # device name, None for a dummy
    left: str           # net of the left diffusion
    right: str
    gate: str
    flipped: bool       # drain on the left
    x: int = 0          # left edge of its Activ


@dataclass(frozen=True)
class Strap:
    y: int              # centre of the Metal2 strap
    x0: int
    x1: int
    width: int = METAL2_WIDTH


def as_device(name, value):
    if isinstance(value, Device):
        return value
    if isinstance(value, dict):
        value = (value.get("drain"), value.get("gate"), value.get("source"))
    if not isinstance(value, (tuple, list)) or len(value) != 3:
        raise ValueError(f"device {name!r}: give drain, gate and source nets")
    for role, net in zip(("drain", "gate", "source"), value):
        if not isinstance(net, str) or not net.strip():
            raise ValueError(f"device {name!r} has no {role} net")
    return Device(*value)


def box_union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class MosRow:
    """Fingers left to right, each flipped so that neighbours share a diffusion of one net.

    Every net of the row has one Metal2 strap across the whole row, on a track of the 0.42 um
    grid (y = k * HORIZONTAL_PITCH in the row's own coordinates). A gate net gets a poly bar above
    (the first gate net) or below (the second) the diffusion, and a diffusion net a track between
    the bars. A net that is both, such as a diode's drain, is strapped at its gate bar. Dummy gates
    get their own contacts onto the body net's track, which sits above the diffusion.

    A row takes at most two gate nets besides the dummies', and with dummies a gate length of
    LEAST_DUMMY_LENGTH (0.4 um) or more. Lengths and widths are in nm, as is every coordinate:
    x = 0 is the left edge of the first Activ. After construction the row holds
    fingers (Finger, left to right, dummies included), breaks (index of each finger followed by
    a diffusion break), straps ({net: Strap}, each at least strap_nm long, so that a narrow row
    still has room for a Metal3 column per net), bbox (x0, y0, x1, y1 over Activ, poly, Metal1,
    Metal2 and the PMOS pSD) and rects (its own shapes, beside the PCells).
    """

    def __init__(self, kind, length_nm, width_nm, fingers, devices, body, dummies=1, strap_nm=0):
        if kind not in MODELS:
            raise ValueError(f"kind {kind!r}: nmos or pmos")
        pcell.check_finger(width_nm, length_nm)
        if not isinstance(devices, dict) or not devices:
            raise ValueError("the row needs a dict of at least one device")
        if not isinstance(body, str) or not body.strip():
            raise ValueError("the row needs a body net")
        if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
            raise ValueError(f"the dummy count per side is a whole number, not {dummies!r}")
        if dummies and length_nm < LEAST_DUMMY_LENGTH:
            raise ValueError(f"dummies need a gate length of {LEAST_DUMMY_LENGTH} nm or more, not {length_nm} nm, "
                             "to fit their gate contact between the strips")
        if not isinstance(fingers, (list, tuple)) or not fingers:
            raise ValueError("the row needs a list of at least one finger")
        self.kind, self.model = kind, MODELS[kind]
        self.length, self.width = length_nm, width_nm
        self.devices = {name: as_device(name, value) for name, value in devices.items()}
        for owner in fingers:
            if owner not in self.devices:
                raise ValueError(f"finger of {owner!r}, which is no device of the row")
        unused = [name for name in self.devices if name not in fingers]
        if unused:
            raise ValueError(f"devices {unused} have no finger")
        if isinstance(strap_nm, bool) or not isinstance(strap_nm, int) or strap_nm < 0:
            raise ValueError(f"the least strap length is a whole number of nm, not {strap_nm!r}")
        self.body, self.dummies, self.strap_nm = body, dummies, strap_nm
        self.pitch = pcell.gate_pitch(length_nm)
        self.span = pcell.COLUMN + self.pitch

        self.fingers = self._orient(list(fingers))
        self._place_x()
        self._assign_sides()
        self._place_y()
        self._draw()

    # flips

    def _orient(self, owners):
        """Fewest diffusion breaks, then fewest drains at the row's ends, then fewest flips."""
        def sides(owner, flipped):
            device = self.devices[owner]
            return (device.drain, device.source) if flipped else (device.source, device.drain)

        def end_cost(owner, net):
            return int(net == self.devices[owner].drain and net != self.devices[owner].source)

        # dynamic programme over each finger's flip, keyed by the last finger's flip
        best = {}
        for flipped in (False, True):
            left, _ = sides(owners[0], flipped)
            best[flipped] = ((0, end_cost(owners[0], left), int(flipped)), [flipped])
        for before_owner, owner in zip(owners, owners[1:]):
            step = {}
            for flipped in (False, True):
                left, _ = sides(owner, flipped)
                options = []
                for before, ((breaks, ends, flips), path) in best.items():
                    _, right = sides(before_owner, before)
                    options.append(((breaks + int(right != left), ends, flips + int(flipped)), path + [flipped]))
                step[flipped] = min(options)
            best = step
        finals = []
        for flipped, ((breaks, ends, flips), path) in best.items():
            _, right = sides(owners[-1], flipped)
            finals.append(((breaks, ends + end_cost(owners[-1], right), flips), path))
        _, path = min(finals)

        row = []
        for owner, flipped in zip(owners, path):
            left, right = sides(owner, flipped)
            row.append(Finger(owner, left, right, self.devices[owner].gate, flipped))
        outer_left, outer_right = row[0].left, row[-1].right
        dummy = lambda net: Finger(None, net, net, self.body, False)
        return [dummy(outer_left) for _ in range(self.dummies)] + row + [dummy(outer_right) for _ in range(self.dummies)]

    def _place_x(self):
        x = 0
        self.breaks = []
        for index, finger in enumerate(self.fingers):
            if index:
                before = self.fingers[index - 1]
                if before.right == finger.left:
                    x += self.pitch
                else:
                    x += self.span + ACTIV_SPACE
                    self.breaks.append(index - 1)
            finger.x = x

    # columns: (x of the strip's centre, net), shared columns once
    def columns(self):
        result = []
        for index, finger in enumerate(self.fingers):
            left = finger.x + pcell.COLUMN // 2
            if index == 0 or index - 1 in self.breaks:
                result.append((left, finger.left))
            result.append((left + self.pitch, finger.right))
        return result

    def gate_centre(self, finger):
        """The same for both flips, as the finger is symmetric."""
        return finger.x + pcell.CONTACT_ENCLOSURE + pcell.CONTACT + pcell.CONTACT_TO_GATE + self.length // 2

    # nets

    def _assign_sides(self):
        gates = list(dict.fromkeys(finger.gate for finger in self.fingers if finger.owner))
        if len(gates) > 2:
            raise ValueError(f"gate nets {gates}: a row holds two, one bar above and one below")
        self.top_gate = gates[0]
        self.bottom_gate = gates[1] if len(gates) > 1 else None
        self.gate_nets = [net for net in (self.top_gate, self.bottom_gate) if net]
        diffusion = list(dict.fromkeys(net for _, net in self.columns()))
        self.band_nets = [net for net in diffusion if net not in self.gate_nets]
        self.body_track = bool(self.dummies) and self.body not in self.gate_nets
        if self.body_track and self.body in self.band_nets:
            self.band_nets.remove(self.body)

    def bar_fingers(self, net):
        return [index for index, finger in enumerate(self.fingers)
                if finger.gate == net and (finger.owner or net == self.body)]

    def _bar_clearance(self, net):
        """Activ edge to bar track: the bar's contacts, its Metal1 past the strips, and poly that passes under it."""
        members = self.bar_fingers(net)
        foreign = any(index not in members for index in range(members[0], members[-1] + 1))
        poly = pcell.GATE_ENDCAP + POLY_SPACE + BAR_POLY // 2 if foreign else POLY_TO_ACTIV + BAR_POLY // 2
        return max(poly, POLY_CONTACT_TO_ACTIV + pcell.CONTACT // 2, METAL1_SPACE + BAR_METAL1 // 2)

    def _place_y(self):
        track = HORIZONTAL_PITCH
        index = 0
        self.tracks = {}
        if self.bottom_gate:
            self.tracks[self.bottom_gate] = 0
            index = 2
        self.activ_y = index * track - STRIP_PAD[1] // 2
        if self.bottom_gate:
            self.activ_y = max(self.activ_y, self._bar_clearance(self.bottom_gate))
        for net in self.band_nets:
            self.tracks[net] = index
            index += 1
        top = self.activ_y + self.width
        if self.body_track:
            least = top + POLY_CONTACT_TO_ACTIV + pcell.CONTACT // 2
            index = max(index, -(-least // track))
            self.tracks[self.body] = index
            index += 1
        if self.top_gate:
            index = max(index + 1, -(-(top + self._bar_clearance(self.top_gate)) // track))
            self.tracks[self.top_gate] = index

    # drawing

    def _draw(self):
        self.rects = []
        self.implied = []
        self.straps = {}
        track = HORIZONTAL_PITCH
        ya, w = self.activ_y, self.width
        left, right = 0, max(self.fingers[-1].x + self.span, self.strap_nm)

        # PCell shapes, for the outline and the tests
        geometry = pcell.finger_geometry(w, self.length)
        for finger in self.fingers:
            for layer, boxes in (("Activ", [geometry["activ"]]), ("GatPoly", geometry["gates"]), ("Metal1", geometry["strips"])):
                for x0, y0, x1, y1 in boxes:
                    if finger.flipped:
                        x0, x1 = self.span - x1, self.span - x0
                    self.implied.append((layer, (finger.x + x0, ya + y0, finger.x + x1, ya + y1)))
            if self.kind == "pmos":
                sx, sy = pcell.PSD_ENCLOSURE
                self.implied.append(("pSD", (finger.x - sx, ya - sy, finger.x + self.span + sx, ya + w + sy)))

        # diffusion strips out to their net's track or gate bar
        self.vias = []
        for x, net in self.columns():
            y = self.tracks[net] * track
            half = pcell.CONTACT // 2
            if net in self.gate_nets:
                reach = (y - BAR_METAL1 // 2, y + BAR_METAL1 // 2)
            else:
                reach = (y - STRIP_PAD[1] // 2, y + STRIP_PAD[1] // 2)
                self.rects.append(("Metal1", (x - STRIP_PAD[0] // 2, reach[0], x + STRIP_PAD[0] // 2, reach[1])))
                self.vias.append((x, y))
            low, high = min(ya, reach[0]), max(ya + w, reach[1])
            if high - low < STRIP_LEAST_LENGTH:
                ceiling = self.tracks[self.top_gate] * track - BAR_METAL1 // 2 - METAL1_SPACE if self.top_gate else high + STRIP_LEAST_LENGTH
                floor = self.tracks[self.bottom_gate] * track + BAR_METAL1 // 2 + METAL1_SPACE if self.bottom_gate else low - STRIP_LEAST_LENGTH
                high = min(ceiling, low + STRIP_LEAST_LENGTH)
                low = max(floor, high - STRIP_LEAST_LENGTH)
            if low < ya:
                self.rects.append(("Metal1", (x - half, low, x + half, ya)))
            if high > ya + w:
                self.rects.append(("Metal1", (x - half, ya + w, x + half, high)))

        # gate bars
        for net, side in ((self.top_gate, 1), (self.bottom_gate, -1)):
            if net:
                self._bar(net, side)

        # dummy gates onto the body track
        if self.body_track:
            y = self.tracks[self.body] * track
            for finger in self.fingers:
                if finger.owner:
                    continue
                x = self.gate_centre(finger)
                gate = (x - self.length // 2, x + self.length // 2)
                self.rects.append(("GatPoly", (gate[0], ya + w + pcell.GATE_ENDCAP, gate[1], y + BAR_POLY // 2)))
                self._contact(x, y)
                self.rects.append(("Metal1", (x - DUMMY_PAD[0] // 2, y - DUMMY_PAD[1] // 2, x + DUMMY_PAD[0] // 2, y + DUMMY_PAD[1] // 2)))
                self.vias.append((x, y))

        # straps across the row
        for net, index in self.tracks.items():
            y = index * track
            self.straps[net] = Strap(y, left, right)
            self.rects.append(("Metal2", (left, y - METAL2_WIDTH // 2, right, y + METAL2_WIDTH // 2)))
        for x, y in self.vias:
            self.rects.append(("Via1", (x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)))

        self.bbox = box_union(box for layer, box in self.rects + self.implied if layer != "NWell")

    def _contact(self, x, y):
        half = pcell.CONTACT // 2
        self.rects.append(("Cont", (x - half, y - half, x + half, y + half)))

    def _bar(self, net, side):
        track = HORIZONTAL_PITCH
        ya, w = self.activ_y, self.width
        y = self.tracks[net] * track
        members = [self.fingers[index] for index in self.bar_fingers(net)]
        edge = ya + w + pcell.GATE_ENDCAP if side > 0 else ya - pcell.GATE_ENDCAP
        contacts, poly = [], []
        for finger in members:
            x = self.gate_centre(finger)
            gate = (x - self.length // 2, x + self.length // 2)
            poly.append(gate)
            self.rects.append(("GatPoly", (gate[0], min(edge, y), gate[1], max(edge, y))))
            count = max(1, (self.length - 2 * POLY_ENCLOSURE + CONTACT_SPACE) // CONTACT_PITCH)
            first = x - (count - 1) * CONTACT_PITCH // 2
            for step in range(count):
                contacts.append(first + step * CONTACT_PITCH)
                self._contact(contacts[-1], y)
            self.vias.append((x, y))

        half = BAR_POLY // 2
        x0 = min(min(gate[0] for gate in poly), contacts[0] - half)
        x1 = max(max(gate[1] for gate in poly), contacts[-1] + half)
        self.rects.append(("GatPoly", (x0, y - half, x1, y + half)))

        # the bar's Metal1 also takes in the strips of its net, which run up or down to it
        reach = [x for x, column_net in self.columns() if column_net == net] + [self.gate_centre(f) for f in members]
        x0 = min(contacts + reach) - BAR_OVERHANG
        x1 = max(contacts + reach) + BAR_OVERHANG
        if x1 - x0 < BAR_LEAST_METAL1:
            grow = (BAR_LEAST_METAL1 - (x1 - x0) + 1) // 2
            x0, x1 = x0 - grow, x1 + grow
        self.rects.append(("Metal1", (x0, y - BAR_METAL1 // 2, x1, y + BAR_METAL1 // 2)))

    # views

    def add_to(self, circuit, prefix="", per_finger=False, dummy="DUMMY"):
        """Add the row's devices to a dalgrid.netlist.Subckt, named prefix + device name, and its
        dummies named prefix + dummy + a count, so rows of one cell give their dummies own names.

        Each device gets one line with its total width and ng, or one line per finger with
        per_finger=True. Magic extracts every finger as a device of its own width, and signoff's
        LVS merges parallel devices before it compares W and L (within 1 %), so both forms match;
        ng is not compared. The dummies are written too, one line per diffusion net, because the
        LVS keeps a dummy whose gate is on the body rather than on its own diffusion.
        """
        counts = {}
        for finger in self.fingers:
            if finger.owner:
                counts[finger.owner] = counts.get(finger.owner, 0) + 1
        length = pcell.um(self.length)
        for name, device in self.devices.items():
            nodes = [device.drain, device.gate, device.source, self.body]
            if per_finger:
                for index in range(counts[name]):
                    circuit.add(f"{prefix}{name}_{index}", nodes, self.model, w=pcell.um(self.width), l=length, ng=1)
            else:
                circuit.add(f"{prefix}{name}", nodes, self.model, w=pcell.um(self.width * counts[name]), l=length, ng=counts[name])

        # signoff's LVS keeps a dummy whose gate is off but not on its diffusion net
        dummies = {}
        for finger in self.fingers:
            if not finger.owner:
                dummies[finger.left] = dummies.get(finger.left, 0) + 1
        for index, (net, count) in enumerate(dummies.items()):
            nodes = [net, self.body, net, self.body]
            if per_finger:
                for step in range(count):
                    circuit.add(f"{prefix}{dummy}{index}_{step}", nodes, self.model, w=pcell.um(self.width), l=length, ng=1)
            else:
                circuit.add(f"{prefix}{dummy}{index}", nodes, self.model, w=pcell.um(self.width * count), l=length, ng=count)

    def design(self, cellname, libname="dalgrid"):
        """The row as a laygo2 Design: one PCell per finger, and the row's own shapes."""
        from laygo2.object.database import Design
        from laygo2.object.physical import Rect

        template = pcell.mos(self.kind, self.width, self.length)
        design = Design(name=cellname, libname=libname)
        for index, finger in enumerate(self.fingers):
            instance = template.generate(name=f"F{index}", transform="MY" if finger.flipped else "R0")
            instance.xy = [finger.x + self.span if finger.flipped else finger.x, self.activ_y]
            design.append(instance)
        for layer, (x0, y0, x1, y1) in self.rects:
            design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
        return design
