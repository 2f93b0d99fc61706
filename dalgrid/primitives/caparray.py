"""Common-centroid unit-MIM array with a dummy ring and a bottom-plate bus per group."""

import math
from dataclasses import dataclass

from dalgrid import netlist as spice
from dalgrid.quantise import quantise_group
from dalgrid.tech import HORIZONTAL_PITCH, STACKS, VERTICAL_PITCH

# kit's cmim: Metal5 encloses MIM by 0.6 um, TopMetal1 sits 40 nm inside MIM
PLATE_ENCLOSURE = 600
PAD_INSET = 40
TOPMETAL1_SPACE = 1640
METAL5_SPACE = 240


@dataclass(frozen=True)
class Group:
    units: int
    top: str
    bottom: str


def as_group(name, value):
    if isinstance(value, Group):
        value = (value.units, value.top, value.bottom)
    if isinstance(value, dict):
        value = (value.get("units"), value.get("top"), value.get("bottom"))
    if not isinstance(value, (tuple, list)) or len(value) != 3:
        raise ValueError(f"group {name!r}: give units, top-plate net and bottom-plate net")
    units, top, bottom = value
    if isinstance(units, bool) or not isinstance(units, int):
        raise ValueError(f"group {name!r}: the unit count {units!r} is not a whole number")
    if units <= 0:
        raise ValueError(f"group {name!r}: the unit count must be positive, not {units}")
    for role, net in (("top-plate", top), ("bottom-plate", bottom)):
        if not isinstance(net, str) or not net.strip():
            raise ValueError(f"group {name!r} has no {role} net")
    if top == bottom:
        raise ValueError(f"group {name!r}: top and bottom plates are both on {top}")
    return Group(units, top, bottom)


class CapArray:
    """Units of each group on a rows x cols core, inside `ring` rings of dummies.

    Core positions are (row, col) from the bottom left. Every column carries one top-plate net,
    and dummies inside the core sit only at the ends of a column, because the top plates of a
    column are joined by one TopMetal1 strap.
    """

    def __init__(self, groups, unit_um=2.6, rows=None, cols=None, ring=1, dummy_net="VCM", placement=None,
                 column_order=None):
        if not isinstance(groups, dict) or not groups:
            raise ValueError("the array needs a dict of at least one group")
        self.groups = {name: as_group(name, value) for name, value in groups.items()}
        if not isinstance(ring, int) or ring < 0:
            raise ValueError(f"the ring width is a whole number of units, not {ring!r}")
        self.ring = ring
        self.dummy_net = dummy_net
        self.unit_nm = round(unit_um * 1000)
        if self.unit_nm < 1140:
            raise ValueError(f"a unit of {unit_um} um is under the least MIM width of 1.14 um")
        for name, group in self.groups.items():
            if dummy_net in (group.top, group.bottom):
                raise ValueError(f"group {name!r} uses the dummy net {dummy_net}")

        self.top_nets = list(dict.fromkeys(group.top for group in self.groups.values()))
        self.bottom_nets = list(dict.fromkeys(group.bottom for group in self.groups.values()))
        self.pitch = self._pitch()
        self.column_order = column_order
        self.quantised = None

        if placement is not None:
            self.cells = self._read_placement(placement)
            self.rows, self.cols = len(self.cells), len(self.cells[0])
        else:
            total = sum(group.units for group in self.groups.values())
            self.rows, self.cols = self._shape(total, rows, cols)
            self.cells = self._assign()
        self._check_columns()
        self._check_centroids()

    @classmethod
    def from_values(cls, groups, r_values, total_limit=None, **options):
        """An array of one capacitor group given as values, the integrating capacitor first.

        groups maps each name to (value, top-plate net, bottom-plate net). The units are those of
        quantise_group, which is kept as the array's `quantised`.
        """
        if not isinstance(groups, dict):
            raise ValueError("give the group as a dict of name: (value, top-plate net, bottom-plate net)")
        for name, value in groups.items():
            if not isinstance(value, (tuple, list)) or len(value) != 3:
                raise ValueError(f"group {name!r}: give value, top-plate net and bottom-plate net")
        result = quantise_group([value[0] for value in groups.values()], r_values, total_limit)
        units = {name: (count, top, bottom) for (name, (_, top, bottom)), count in zip(groups.items(), result.units)}
        array = cls(units, **options)
        array.quantised = result
        return array

    # geometry

    def _pitch(self):
        pad = self.unit_nm - 2 * PAD_INSET
        plate = self.unit_nm + 2 * PLATE_ENCLOSURE
        x = math.ceil(max(pad + TOPMETAL1_SPACE, plate + METAL5_SPACE) / VERTICAL_PITCH) * VERTICAL_PITCH
        y = math.ceil(max(pad + TOPMETAL1_SPACE, plate + METAL5_SPACE) / HORIZONTAL_PITCH) * HORIZONTAL_PITCH
        return x, y

    def _shape(self, total, rows, cols):
        if rows is None or cols is None:
            raise ValueError("give rows and cols of the core")
        for label, value in (("rows", rows), ("cols", cols)):
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0 or value % 2:
                raise ValueError(f"{label} must be a positive even number, not {value!r}")
        if total > rows * cols:
            raise ValueError(f"{total} units do not fit in {rows} x {cols} positions")
        return rows, cols

    # placement

    def partner(self, row, col):
        return self.rows - 1 - row, self.cols - 1 - col

    def _distance(self, position):
        row, col = position
        return math.hypot((col - (self.cols - 1) / 2) * self.pitch[0], (row - (self.rows - 1) / 2) * self.pitch[1])

    def _column_nets(self):
        """One top-plate net per column, mirrored about the centre and interleaved from it outwards,
        or in the column order given, which names the nets of one half from the centre out."""
        need = {}
        for group in self.groups.values():
            need[group.top] = need.get(group.top, 0) + group.units
        half = {}
        for net, units in need.items():
            columns = math.ceil(units / self.rows)
            half[net] = (columns + 1) // 2
        if 2 * sum(half.values()) > self.cols:
            raise ValueError(f"the groups need {2 * sum(half.values())} columns of {self.rows}, the core has {self.cols}")
        if self.column_order is not None:
            return self._given_columns(half)

        order, given = [], dict.fromkeys(half, 0)
        steps = sum(half.values())
        for step in range(steps):
            net = max(half, key=lambda name: (half[name] * (step + 1) / steps - given[name], -self.top_nets.index(name)))
            given[net] += 1
            order.append(net)
        order += [None] * (self.cols // 2 - len(order))

        columns = [None] * self.cols
        for distance, net in enumerate(order):
            columns[self.cols // 2 + distance] = net
            columns[self.cols // 2 - 1 - distance] = net
        return columns

    def _given_columns(self, half):
        order = [None if net in (None, ".") else net for net in self.column_order]
        if len(order) != self.cols // 2:
            raise ValueError(f"the column order names {len(order)} columns, half the core is {self.cols // 2}")
        unknown = sorted({net for net in order if net is not None} - set(half))
        if unknown:
            raise ValueError(f"the column order names {unknown}, which carry no group")
        for net, columns in half.items():
            if order.count(net) < columns:
                raise ValueError(f"net {net} needs {columns} columns a side, the column order gives {order.count(net)}")
        columns = [None] * self.cols
        for distance, net in enumerate(order):
            columns[self.cols // 2 + distance] = net
            columns[self.cols // 2 - 1 - distance] = net
        return columns

    def _assign(self):
        columns = self._column_nets()
        cells = [[None] * self.cols for _ in range(self.rows)]
        for net in self.top_nets:
            self._assign_net(net, [c for c, name in enumerate(columns) if name == net], cells)
        return cells

    def _assign_net(self, net, columns, cells):
        members = {name: group.units for name, group in self.groups.items() if group.top == net}
        free = {(row, col) for row in range(self.rows) for col in columns}
        spare = len(free) - sum(members.values())

        def take(position, name):
            free.discard(position)
            cells[position[0]][position[1]] = name

        # dummies at the column ends, bottom row first, nearest the centre column first
        ends = sorted(((row, col) for row in range(self.rows // 2) for col in columns),
                      key=lambda p: (p[0], abs(p[1] - (self.cols - 1) / 2), p[1]))
        loose = []
        for index in range(spare // 2):
            free.discard(ends[index])
            free.discard(self.partner(*ends[index]))
        if spare % 2:
            single = ends[spare // 2]
            free.discard(single)
            loose.append(self.partner(*single))

        # odd groups share the pairs nearest the centre
        odd = sorted((name for name, units in members.items() if units % 2), key=lambda name: (members[name], name))
        central = sorted((p for p in free if p < self.partner(*p)), key=lambda p: (self._distance(p), p))
        left = dict(members)
        for index in range(0, len(odd), 2):
            position = central.pop(0)
            take(position, odd[index])
            left[odd[index]] -= 1
            if index + 1 < len(odd):
                take(self.partner(*position), odd[index + 1])
                left[odd[index + 1]] -= 1
            else:
                loose.append(self.partner(*position))

        # an unpaired dummy and an unpaired odd unit leave two loose places for the largest group
        if loose:
            if len(loose) != 2:
                raise ValueError(f"net {net}: cannot balance the odd groups against the dummies")
            largest = max((name for name in left if left[name] >= 2), key=lambda name: (left[name], name), default=None)
            if largest is None:
                raise ValueError(f"net {net}: no group of two or more units takes the unpaired places")
            for position in loose:
                take(position, largest)
            left[largest] -= 2

        # the rest goes in quads, two pairs mirrored left to right, so that each group is centred
        # by both mirrors and not only by the point reflection
        pairs = sorted((p for p in free if p < self.partner(*p)), key=lambda p: (self._distance(p), p))
        need = {name: count // 2 for name, count in left.items() if count}
        if sum(need.values()) > len(pairs):
            raise ValueError(f"net {net}: {2 * sum(need.values())} units left for {2 * len(pairs)} places")
        quads, singles, seen = [], [], set()
        for position in pairs:
            if position in seen:
                continue
            row, col = position
            mate = min((row, self.cols - 1 - col), self.partner(row, self.cols - 1 - col))
            if mate in free and mate not in seen and mate != position:
                quads.append((position, mate))
                seen.update((position, mate))
            else:
                singles.append(position)
                seen.add(position)

        def take_pair(position, name):
            take(position, name)
            take(self.partner(*position), name)
            need[name] -= 1

        # odd pair counts take the single pairs, the smallest group nearest the centre
        odd_pairs = sorted((name for name in need if need[name] % 2), key=lambda name: (need[name], name))
        while len(singles) < len(odd_pairs) and quads:
            singles += sorted(quads.pop())
        for name in odd_pairs:
            take_pair(singles.pop(0), name)
        for position in singles:
            name = max((g for g in need if need[g]), key=lambda g: (need[g], g))
            take_pair(position, name)
        singles = []

        # deal the quads so that every group samples every distance from the centre
        need_quads = {name: count // 2 for name, count in need.items() if count // 2}
        total, given = sum(need_quads.values()), dict.fromkeys(need_quads, 0)
        for index, (first, second) in enumerate(quads[:total]):
            name = max(need_quads, key=lambda g: (need_quads[g] * (index + 1) / total - given[g], need_quads[g], g))
            given[name] += 1
            take_pair(first, name)
            take_pair(second, name)
        if any(need.values()):
            raise ValueError(f"net {net}: the quads and pairs left do not hold {need}")

    def _read_placement(self, placement):
        rows = [list(row) for row in reversed(placement)]
        if not rows or not rows[0] or any(len(row) != len(rows[0]) for row in rows):
            raise ValueError("the placement must be a non-empty rectangle")
        count = dict.fromkeys(self.groups, 0)
        for row in rows:
            for index, name in enumerate(row):
                if name in (None, "."):
                    row[index] = None
                elif name not in self.groups:
                    raise ValueError(f"the placement names {name!r}, which is no group")
                else:
                    count[name] += 1
        for name, group in self.groups.items():
            if count[name] != group.units:
                raise ValueError(f"group {name!r} has {group.units} units but {count[name]} places")
        return rows

    # checks on any placement

    def _check_columns(self):
        for col in range(self.cols):
            names = [self.cells[row][col] for row in range(self.rows)]
            nets = {self.groups[name].top for name in names if name}
            if len(nets) > 1:
                raise ValueError(f"column {col} holds top plates on {sorted(nets)}; one net per column")
            used = [row for row, name in enumerate(names) if name]
            if used and len(used) != used[-1] - used[0] + 1:
                raise ValueError(f"column {col} has a dummy between active units; dummies go to the column ends")

    def centroid_error_um(self):
        """{group: (dx, dy)} from the core's centre, in um."""
        sums = {name: [0.0, 0.0, 0] for name in self.groups}
        for row in range(self.rows):
            for col in range(self.cols):
                name = self.cells[row][col]
                if name:
                    sums[name][0] += col
                    sums[name][1] += row
                    sums[name][2] += 1
        errors = {}
        for name, (cols, rows, units) in sums.items():
            dx = (cols / units - (self.cols - 1) / 2) * self.pitch[0] / 1000
            dy = (rows / units - (self.rows - 1) / 2) * self.pitch[1] / 1000
            errors[name] = (round(dx, 6), round(dy, 6))
        return errors

    def _check_centroids(self):
        check_centroids(self.centroid_error_um(), self.pitch)

    # views

    def positions(self):
        """Every unit of the whole array, ring included: (row, col, group or None), from the bottom left."""
        size_rows, size_cols = self.rows + 2 * self.ring, self.cols + 2 * self.ring
        for row in range(size_rows):
            for col in range(size_cols):
                core_row, core_col = row - self.ring, col - self.ring
                inside = 0 <= core_row < self.rows and 0 <= core_col < self.cols
                yield row, col, self.cells[core_row][core_col] if inside else None

    def instance_name(self, row, col, name):
        return f"X{(name or 'dummy').upper()}_R{row}C{col}"

    def plates(self, name):
        if name is None:
            return self.dummy_net, self.dummy_net
        group = self.groups[name]
        return group.top, group.bottom

    def ports(self):
        return self.top_nets + self.bottom_nets + [self.dummy_net]

    def subckt(self, cell, source):
        circuit = spice.Subckt(cell, self.ports(), source=source)
        unit = f"{self.unit_nm / 1000:g}u"
        for row, col, name in self.positions():
            top, bottom = self.plates(name)
            circuit.add(self.instance_name(row, col, name), [top, bottom], "cap_cmim", w=unit, l=unit)
        return circuit

    def describe(self):
        """Rows of the core as text, top row first, one character per unit."""
        marks = {name: chr(ord("a") + index) if index < 26 else "?" for index, name in enumerate(self.groups)}
        return ["".join(marks[name] if name else "." for name in row) for row in reversed(self.cells)]


def check_centroids(errors, pitch):
    """Refuse any group whose centroid lies more than half a pitch off the centre in x or y."""
    bound_x, bound_y = pitch[0] / 2000, pitch[1] / 2000
    for name, (dx, dy) in errors.items():
        if abs(dx) > bound_x + 1e-9 or abs(dy) > bound_y + 1e-9:
            raise ValueError(f"group {name!r}: centroid off by ({dx:.3f}, {dy:.3f}) um, "
                             f"more than half a pitch ({bound_x:.3f}, {bound_y:.3f}) um")




# layout

STRIP_OVERLAP = 300


class Plan:
    """Where the array's parts go, in nm, with the origin at the bottom-left ring position.

    Bottom plates reach Metal3 tracks inside their own column, and a Metal4 strip on the dummy
    net covers each gap between rows, so no bus wire is seen by a top plate. Buses that crossed
    the column gaps picked up about 1 fF each from CTOP and SUM, whatever the bit's size, which
    cost 0.6 LSB of DNL at code 128.
    """

    def __init__(self, array):
        self.array = array
        self.px, self.py = array.pitch
        self.margin = max(array.ring, 1)
        self.full_rows = array.rows + 2 * self.margin
        self.full_cols = array.cols + 2 * self.margin
        unit = array.unit_nm
        self.ux = (self.px - unit) // 2 // 5 * 5
        self.uy = (self.py - unit) // 2 // 5 * 5
        self.buses = list(array.bottom_nets)
        low, _, high, _ = self.plate(0, 0)
        reach = STACKS["via34"][1]["Metal4"] // 2
        self.bus_tracks = [track for track in range(self.px // VERTICAL_PITCH)
                           if low <= self.track_x(0, track) - reach and self.track_x(0, track) + reach <= high]
        if len(array.top_nets) > 2:
            raise ValueError(f"at most two top-plate nets cross the array, not {array.top_nets}")
        self.column_tracks = [self._tracks(col) for col in range(array.cols)]

    def _tracks(self, col):
        nets = [net for net in self.buses
                if any(self.array.cells[row][col] and self.array.groups[self.array.cells[row][col]].bottom == net
                       for row in range(self.array.rows))]
        if len(nets) > len(self.bus_tracks):
            raise ValueError(f"column {col} needs {len(nets)} bus tracks, a column holds {len(self.bus_tracks)}")
        return {net: self.bus_tracks[index] for index, net in enumerate(nets)}

    def pad(self, row, col):
        """TopMetal1 of the unit at a full position, as drawn by the PCell."""
        x, y = col * self.px + self.ux, row * self.py + self.uy
        unit = self.array.unit_nm
        return x + PAD_INSET, y + PAD_INSET, x + unit - PAD_INSET, y + unit - PAD_INSET

    def plate(self, row, col):
        x, y = col * self.px + self.ux, row * self.py + self.uy
        unit = self.array.unit_nm
        return x - PLATE_ENCLOSURE, y - PLATE_ENCLOSURE, x + unit + PLATE_ENCLOSURE, y + unit + PLATE_ENCLOSURE

    def centre(self, row, col):
        return col * self.px + self.ux + self.array.unit_nm // 2, row * self.py + self.uy + self.array.unit_nm // 2

    def track_x(self, full_col, track):
        return full_col * self.px + VERTICAL_PITCH // 2 + VERTICAL_PITCH * track

    def strip(self, boundary):
        """Metal4 on the dummy net over the gap under full row `boundary`."""
        low = self.plate(boundary - 1, 0)[3] if boundary > 0 else self.plate(0, 0)[1] - 2 * STRIP_OVERLAP
        high = self.plate(boundary, 0)[1] if boundary < self.full_rows else low + 2 * STRIP_OVERLAP
        return low - STRIP_OVERLAP, high + STRIP_OVERLAP

    def bus_y(self, net):
        """Metal4 bus lines below the array, on the 0.42 um grid."""
        first = (self.strip(0)[0] - 350) // HORIZONTAL_PITCH * HORIZONTAL_PITCH + HORIZONTAL_PITCH // 2
        return first - HORIZONTAL_PITCH * self.buses.index(net)


def rect(layer, x0, y0, x1, y1):
    from laygo2.object.physical import Rect

    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


def pin(layer, net, x0, y0, x1, y1):
    from laygo2.object.physical import Pin

    return Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net)


def via(name, x, y):
    from laygo2.object.template import NativeInstanceTemplate

    instance = NativeInstanceTemplate(libname="dalgrid_via", cellname=name).generate()
    instance.xy = [x, y]
    return instance


def draw(array, tech, cell):
    """laygo2 designs of the unit cells and the array, leaves first."""
    from laygo2.object.database import Design
    from laygo2.object.template import NativeInstanceTemplate

    from dalgrid import pcell

    plan = Plan(array)
    unit = array.unit_nm
    cmim = pcell.cmim(unit, unit)
    grid = tech.routing_grid(cell + "_bus", vertical_offset=VERTICAL_PITCH // 2, horizontal_pitch=HORIZONTAL_PITCH // 2)
    place_grid = tech.placement_grid(cell + "_units", plan.px, plan.py)
    designs = []

    # one unit cell per group and one for the dummies, all alike in a clean build
    templates = {}
    for name in [None, *array.groups]:
        unit_cell = Design(name=f"{cell}_unit_{name or 'dummy'}", libname="dalgrid")
        mim = cmim.generate(name="C0")
        mim.xy = [plan.ux, plan.uy]
        unit_cell.append(mim)
        designs.append(unit_cell)
        templates[name] = NativeInstanceTemplate(libname="dalgrid", cellname=unit_cell.cellname,
                                                 bbox=[[0, 0], [plan.px, plan.py]])

    top = Design(name=cell, libname="dalgrid")
    shift = plan.margin - array.ring
    for row, col, name in array.positions():
        top.place(grid=place_grid, inst=templates[name].generate(name=array.instance_name(row, col, name)),
                  mn=[col + shift, row + shift])

    def m(x):
        return (x - VERTICAL_PITCH // 2) // VERTICAL_PITCH

    def n(y):
        return y // (HORIZONTAL_PITCH // 2)

    # dummy-net strips over the row gaps, joined on Metal3 at the left
    left, right = -2600, plan.full_cols * plan.px
    for row in range(plan.full_rows + 1):
        low, high = plan.strip(row)
        top.append(rect("Metal4", left, low, right, high))
        top.append(via("via3", -2400 + VERTICAL_PITCH // 2, (low + high) // 2))
    top.append(rect("Metal3", -2400 + VERTICAL_PITCH // 2 - 100, plan.strip(0)[0], -2400 + VERTICAL_PITCH // 2 + 100,
                    plan.strip(plan.full_rows)[1]))
    top.append(pin("Metal4", array.dummy_net, left, plan.strip(0)[0], left + 1000, plan.strip(0)[1]))

    # dummy plates drop to the strip below them, active plates to their column's track
    for row, col, name in array.positions():
        full_row, full_col = row + shift, col + shift
        cx, cy = plan.centre(full_row, full_col)
        if name is None:
            for offset in (-205, 205):
                top.append(via("via4", cx + offset, plan.plate(full_row, full_col)[1] + STRIP_OVERLAP // 2))
        else:
            track = plan.column_tracks[full_col - plan.margin][array.groups[name].bottom]
            top.append(via("via34", plan.track_x(full_col, track), cy))

    # one Metal3 track per net and column, down to the net's bus line below the array
    for col in range(array.cols):
        full_col = col + plan.margin
        for net, track in plan.column_tracks[col].items():
            rows = [row for row in range(array.rows)
                    if array.cells[row][col] and array.groups[array.cells[row][col]].bottom == net]
            x, top_y = plan.track_x(full_col, track), plan.centre(rows[-1] + plan.margin, full_col)[1]
            top.route(grid=grid, mn=[[m(x), n(plan.bus_y(net))], [m(x), n(top_y)]])
            top.via(grid=grid, mn=[[m(x), n(plan.bus_y(net))]])
    for net in plan.buses:
        y = plan.bus_y(net)
        top.append(rect("Metal4", left, y - 100, right, y + 100))
        top.append(pin("Metal4", net, left, y - 100, left + 1000, y + 100))

    # dummy net on TopMetal1: ring rows and columns, widened on the left and tied down to the strips
    pads = [[plan.pad(row, col) for col in range(plan.full_cols)] for row in range(plan.full_rows)]
    for row in list(range(plan.margin)) + list(range(plan.full_rows - plan.margin, plan.full_rows)):
        top.append(rect("TopMetal1", pads[row][0][0], pads[row][0][1], pads[row][-1][2], pads[row][-1][3]))
    for col in list(range(plan.margin)) + list(range(plan.full_cols - plan.margin, plan.full_cols)):
        top.append(rect("TopMetal1", pads[0][col][0], pads[0][col][1], pads[-1][col][2], pads[-1][col][3]))
    top.append(rect("TopMetal1", -1920, pads[0][0][1], pads[0][0][0] + 1, pads[-1][0][3]))
    for row in range(1, plan.full_rows):
        low, high = plan.strip(row)
        y = (low + high) // 2
        top.append(rect("Metal5", -1600, y - 500, -600, y + 500))
        top.append(via("via4", -1100, y))
        top.append(via("topvia1", -1100, y))

    # top plates: a TopMetal1 strap per core column, up to TopMetal2 at its last unit
    first_bar = pads[-1][0][3] + TOPMETAL1_SPACE + 60
    via_y = first_bar + (unit - 2 * PAD_INSET) // 2
    second_bar = via_y + 450 + 500 + 2000
    reach = {}
    inner_low, inner_high = plan.margin - 1, plan.margin + array.rows
    for col in range(array.cols):
        full_col = col + plan.margin
        used = [row for row in range(array.rows) if array.cells[row][col]]
        x0, x2 = pads[0][full_col][0], pads[0][full_col][2]
        if not used:
            top.append(rect("TopMetal1", x0, pads[inner_low][full_col][1], x2, pads[inner_high][full_col][3]))
            continue
        low, high = used[0] + plan.margin, used[-1] + plan.margin
        net = array.groups[array.cells[used[0]][col]].top
        top.append(rect("TopMetal1", x0, pads[low][full_col][1], x2, pads[high][full_col][3]))
        if low > plan.margin:
            top.append(rect("TopMetal1", x0, pads[inner_low][full_col][1], x2, pads[low - 1][full_col][3]))
        if high < inner_high - 1:
            top.append(rect("TopMetal1", x0, pads[high + 1][full_col][1], x2, pads[inner_high][full_col][3]))

        cx, cy = plan.centre(high, full_col)
        top.append(via("topvia2", cx, cy))
        if net == array.top_nets[0]:
            end = via_y + 950
            top.append(via("topvia2", cx, via_y))
        else:
            end = second_bar + 3000
        top.append(rect("TopMetal2", cx - 1000, cy - 950, cx + 1000, end))
        reach.setdefault(net, []).append(cx)

    # the first top-plate net on a TopMetal1 bar, the second on a TopMetal2 bar above it, each
    # across the whole core, so that a net whose columns lie inside still reaches both sides
    ends = [x for columns in reach.values() for x in columns]
    for index, net in enumerate(array.top_nets):
        x0, x1 = min(ends) - 1260, max(ends) + 1260
        if index == 0:
            top.append(pin("TopMetal1", net, x0, first_bar, x1, first_bar + unit - 2 * PAD_INSET))
        else:
            top.append(pin("TopMetal2", net, x0, second_bar, x1, second_bar + 3000))

    designs.append(top)
    return designs
