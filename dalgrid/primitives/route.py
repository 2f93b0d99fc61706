"""Routing over placed rows: Metal3 verticals from Metal2 terminals to one Metal4 track per net."""

from dataclasses import dataclass, field

from dalgrid.tech import HORIZONTAL_PITCH, VERTICAL_PITCH

# kit rules for Metal2 to Metal4 and their vias, nm
WIDTH = 200            # Mn.a
SPACE = 210            # Mn.b
LEAST_AREA = 144000    # Mn.d, nm2
VIA = 190              # Vn.a
ENDCAP = 50            # Vn.c1
REACH = VIA // 2 + ENDCAP
LEAST_LENGTH = -(-LEAST_AREA // WIDTH)


@dataclass
class Net:
    name: str
    track: int = None                                 # y of the Metal4 track
    span: tuple = None                                # x0, x1 the track may take, None for any
    drops: list = field(default_factory=list)         # x of each vertical that lands on the track
    taps: list = field(default_factory=list)          # x where the track only needs to pass


class Router:
    """Each net gets one horizontal Metal4 track. A terminal is a horizontal Metal2 segment
    (a row's strap, or a pad we draw); the router finds a free Metal3 column over it, on the
    0.48 um grid, and draws Via2, a Metal3 vertical to the net's track, and Via3 there.

    Two verticals on one column must not overlap in y (with the metal space between them). A
    vertical may cross any other net's strap or track, since it only connects where it has a via.
    """

    def __init__(self, origin_x=VERTICAL_PITCH // 2):
        self.origin_x = origin_x
        self.nets = {}
        self.columns = {}     # x -> [(y0, y1, net)]
        self.rects = []
        self.labels = []
        self.used_tracks = {}

    def net(self, name):
        return self.nets.setdefault(name, Net(name))

    def track(self, name, y, span=None):
        """The net's Metal4 track at height y. Tracks of two nets may share a height when both
        have a span (x0, x1) and the spans lie apart by the metal space."""
        if y % 5:
            raise ValueError(f"track of {name} at {y} nm is off the 5 nm grid")
        if span is not None and not span[0] < span[1]:
            raise ValueError(f"track of {name}: the span {span} is empty")
        for other, at in self.used_tracks.items():
            if other == name or abs(at - y) >= WIDTH + SPACE:
                continue
            theirs = self.nets[other].span
            if span is None or theirs is None or not (span[1] + SPACE <= theirs[0] or theirs[1] + SPACE <= span[0]):
                raise ValueError(f"tracks of {name} and {other} at {y} and {at} nm are closer than one pitch")
        self.net(name).track = y
        self.net(name).span = None if span is None else tuple(span)
        self.used_tracks[name] = y

    def _free(self, x, y0, y1):
        low, high = y0 - SPACE, y1 + SPACE
        return all(high <= a or b <= low for a, b, _ in self.columns.get(x, []))

    def _claim(self, x, y0, y1, name):
        self.columns.setdefault(x, []).append((y0, y1, name))

    def _extent(self, y_from, y_to):
        low, high = min(y_from, y_to) - REACH, max(y_from, y_to) + REACH
        if high - low < LEAST_LENGTH:
            grow = (LEAST_LENGTH - (high - low) + 9) // 10 * 5
            low, high = low - grow, high + grow
        return low, high

    def column_near(self, x0, x1, y_from, y_to, prefer=None):
        """Grid column inside [x0 + REACH, x1 - REACH] whose span from y_from to y_to is free, nearest `prefer`."""
        low, high = self._extent(y_from, y_to)
        first = -(-(x0 + REACH - self.origin_x) // VERTICAL_PITCH)
        last = (x1 - REACH - self.origin_x) // VERTICAL_PITCH
        if last < first:
            raise ValueError(f"the segment {x0}..{x1} holds no Metal3 column")
        centre = (x0 + x1) // 2 if prefer is None else prefer
        candidates = sorted(range(first, last + 1), key=lambda k: (abs(self.origin_x + k * VERTICAL_PITCH - centre), k))
        for k in candidates:
            x = self.origin_x + k * VERTICAL_PITCH
            if self._free(x, low, high):
                return x
        return None

    def _vertical(self, name, x0, x1, y_from, y_to, prefer):
        """Claim a free column over x0..x1 from y_from to y_to and draw its Metal3."""
        x = self.column_near(x0, x1, y_from, y_to, prefer)
        if x is None:
            raise ValueError(f"net {name}: no free Metal3 column over {x0}..{x1} from {y_from} to {y_to} nm")
        low, high = self._extent(y_from, y_to)
        self._claim(x, low, high, name)
        self.rects.append(("Metal3", (x - WIDTH // 2, low, x + WIDTH // 2, high)))
        return x

    def drop(self, name, x0, x1, y, prefer=None, to=None):
        """Join a Metal2 segment (x0..x1 at height y) to the net's track, or to height `to`."""
        net = self.net(name)
        target = net.track if to is None else to
        if target is None:
            raise ValueError(f"net {name} has no track")
        x = self._vertical(name, x0, x1, y, target, prefer)
        self.via("Via2", x, y)
        if to is None:
            self.via("Via3", x, target)
            net.drops.append(x)
        return x

    def riser(self, name, segments, reach=(), prefer=None):
        """One Metal3 vertical through several Metal2 segments [(x0, x1, y)] of one net, with
        Via2 on each, up or down to every height in `reach` as well. It lands on the net's
        track with Via3 when the net has one. Returns the column's x."""
        net = self.net(name)
        x0 = max(segment[0] for segment in segments)
        x1 = min(segment[1] for segment in segments)
        heights = [segment[2] for segment in segments] + list(reach)
        if net.track is not None:
            heights.append(net.track)
        x = self._vertical(name, x0, x1, min(heights), max(heights), prefer)
        for segment in segments:
            self.via("Via2", x, segment[2])
        if net.track is not None:
            self.via("Via3", x, net.track)
            net.drops.append(x)
        return x

    def pass_through(self, name, x):
        """The net's track must reach x, where something else lands on it."""
        self.net(name).taps.append(x)

    def via(self, layer, x, y):
        half = VIA // 2
        self.rects.append((layer, (x - half, y - half, x + half, y + half)))

    def pad(self, layer, x, y, length=LEAST_LENGTH):
        """A horizontal pad of least area, centred on (x, y)."""
        self.rects.append((layer, (x - length // 2, y - WIDTH // 2, x + length // 2, y + WIDTH // 2)))

    def label(self, layer, name, box):
        self.labels.append((layer, name, box))

    def finish(self):
        """Draw each track from its first to its last drop."""
        for net in self.nets.values():
            reach = net.drops + net.taps
            if net.track is None or not reach:
                continue
            x0, x1 = min(reach) - REACH, max(reach) + REACH
            if x1 - x0 < LEAST_LENGTH:
                grow = (LEAST_LENGTH - (x1 - x0) + 9) // 10 * 5
                x0, x1 = x0 - grow, x1 + grow
            if net.span is not None and (x0 < net.span[0] or x1 > net.span[1]):
                raise ValueError(f"the track of {net.name} runs {x0}..{x1}, outside its span {net.span}")
            self.rects.append(("Metal4", (x0, net.track - WIDTH // 2, x1, net.track + WIDTH // 2)))
        return self.rects

    def append_to(self, design):
        from laygo2.object.physical import Pin, Rect

        for layer, (x0, y0, x1, y1) in self.rects:
            design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
        for layer, name, (x0, y0, x1, y1) in self.labels:
            design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=name))
        return design


def pack(spans, space=SPACE):
    """Slots for spans {net: (x0, x1)}, left edge first, so that spans in one slot lie apart
    by `space`. Returns {net: slot}, slot 0 first."""
    ends, slots = [], {}
    for name, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for slot, end in enumerate(ends):
            if end + space <= x0:
                ends[slot] = x1
                slots[name] = slot
                break
        else:
            slots[name] = len(ends)
            ends.append(x1)
    return slots


def on_grid(y, pitch=HORIZONTAL_PITCH):
    return y // pitch * pitch
