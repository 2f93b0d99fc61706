"""The integrator: the unit-MIM array, the OTA, the switches and the clock, placed whole."""

from dalgrid import netlist as spice
from blocks.sc_integrator import cap_array, clock, ota, switch_pairs, top_switches

CELL = "sc_integrator"
BITS = range(8)
PORTS = ["VIN", "VCM", "OUT", "CLK", "RST"] + [f"CODE{bit}" for bit in BITS] + ["IBIAS", "VDD", "VSS"]


def netlist(source):
    circuit = spice.Subckt(CELL, PORTS, source=source)
    buses = [f"B{bit}" for bit in BITS]
    codes = [f"CODE{bit}" for bit in BITS]
    circuit.add("XARRAY", ["CTOP", "SUM", *buses, "OUT", "VCM"], "cap_array")
    circuit.add("XOTA", ["SUM", "VCM", "OUT", "IBIAS", "VDD", "VSS"], "ota")
    circuit.add("XTOP", ["CTOP", "SUM", "VCM", "OUT", "PH1E", "PH1EB", "PH2E", "PH2EB", "RST", "VDD", "VSS"], "top_switches")
    circuit.add("XBOTTOM", [*buses, "VIN", "VCM", *codes, "PH2L", "PH1LB", "VDD", "VSS"], "switch_pairs")
    circuit.add("XCLOCK", ["CLK", "PH1E", "PH1EB", "PH2E", "PH2EB", "PH1LB", "PH2L", "VDD", "VSS"], "clock")
    return circuit


# layout

GRID_X, GRID_Y = 480, 420
REACH = 145
JOG_Y = -5040             # Metal4 jogs of the bit buses, under the array's lowest bus
SUM_Y, CTOP_Y = 85260, 86100
TOP_ROW_Y = 87360         # the OTA and the top-plate switches
OTA_X = 25440
SUM_STACK_X = 130080
CTOP_RISER_X = 141600
CHANNEL = ["RST", "PH2EB", "PH2E", "PH1EB", "PH1E", "PH1LB", "PH2L", "VSS", "VDD", "VCM", "OUT"]
GAP_NETS = ["OUT", "VCM", "VDD", "VSS"]


def snap(value, grid, offset=0):
    return (value - offset) // grid * grid + offset


class Floor:
    """Where each child sits in the integrator, in nm, with the array at the origin."""

    def __init__(self, array_box, ota_box, strips):
        sp, ts, ck = strips["switch_pairs"], strips["top_switches"], strips["clock"]
        self.sp = (-2400, snap(JOG_Y - 1400 - sp.bbox[3], GRID_Y))
        self.ck = (snap(self.sp[0] + sp.bbox[2] - ck.bbox[2], GRID_X), snap(self.sp[1] - 840 - ck.bbox[3], GRID_Y))
        self.ota = (OTA_X, TOP_ROW_Y)
        self.ts = (snap(CTOP_RISER_X - 1500 - ts.exit_x["CTOP"], GRID_X), TOP_ROW_Y)
        self.origin = {"switch_pairs": self.sp, "top_switches": self.ts, "clock": self.ck}
        if OTA_X + ota_box[2] + GRID_X * (len(GAP_NETS) + 3) > self.ts[0]:
            raise ValueError("the OTA and the top-plate switches overlap; move one")
        right = max(array_box[2], self.sp[0] + sp.bbox[2], self.ck[0] + ck.bbox[2], self.ts[0] + ts.bbox[2])
        first = snap(right + 1200, GRID_X, 240) + GRID_X
        self.channel = {net: first + index * GRID_X for index, net in enumerate(CHANNEL)}
        self.gap = {net: snap(OTA_X + ota_box[2] + 600, GRID_X, 240) + GRID_X * (index + 1) for index, net in enumerate(GAP_NETS)}


def layout(tech):
    from laygo2.object.database import Design
    from laygo2.object.physical import Pin, Rect
    from laygo2.object.template import NativeInstanceTemplate

    from dalgrid.primitives import caparray

    array = cap_array.array()
    array_plan = caparray.Plan(array)
    designs = caparray.draw(array, tech, cap_array.CELL)
    array_design = designs[-1]
    ota_designs, ota_ports, ota_plan = ota.draw()
    designs += ota_designs
    strips = {"switch_pairs": switch_pairs.strip(), "top_switches": top_switches.strip(), "clock": clock.strip()}
    for name, strip in strips.items():
        designs += strip.designs(name)

    # the array's outline, as its GDS gives it
    array_box = (-2600, -4560, 146880, 83670)
    ota_box = ota_extent(ota_designs[-1], ota_plan)
    floor = Floor(array_box, ota_box, strips)
    top = Design(name=CELL, libname="dalgrid")

    def rect(layer, box):
        top.append(Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"]))

    def label(layer, net, box):
        top.append(Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net))

    def place(cell, name, xy):
        instance = NativeInstanceTemplate(libname="dalgrid", cellname=cell).generate(name=name)
        instance.xy = list(xy)
        top.append(instance)

    def via(layer, x, y, size=190):
        rect(layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def vertical(layer, x, y0, y1, width=200):
        low, high = min(y0, y1) - REACH, max(y0, y1) + REACH
        rect(layer, (x - width // 2, low, x + width // 2, high))

    def horizontal(layer, y, x0, x1, width=200):
        low, high = min(x0, x1) - REACH, max(x0, x1) + REACH
        rect(layer, (low, y - width // 2, high, y + width // 2))

    def stack_to_metal5(x, y, metal3=True):
        """Via3 (when Metal3 arrives) and Via4 at one point, with least-area pads on Metal4 and Metal5."""
        if metal3:
            via("Via3", x, y)
        rect("Metal4", (x - 400, y - 200, x + 400, y + 200))
        via("Via4", x, y)
        rect("Metal5", (x - 400, y - 200, x + 400, y + 200))

    def stack_to_topmetal1(x, y, metal3=True):
        stack_to_metal5(x, y, metal3)
        top.append(caparray.via("topvia1", x, y))
        rect("TopMetal1", (x - 950, y - 950, x + 950, y + 950))

    place(cap_array.CELL, "XARRAY", (0, 0))
    place(ota.CELL, "XOTA", floor.ota)
    for name, strip in strips.items():
        place(name, f"X{name.upper()}", floor.origin[name])
    sp, ts, ck = strips["switch_pairs"], strips["top_switches"], strips["clock"]

    # bit buses: each exit of the switch pairs jogs on Metal4 to a column the array leaves free
    taken = []
    for col in range(array.cols):
        for net, track in array_plan.column_tracks[col].items():
            x = array_plan.track_x(col + array_plan.margin, track)
            taken.append((x - 100, array_plan.bus_y(net) - REACH, x + 100, array_box[3]))

    def free(x, y0, y1):
        return all(x + 100 + 210 <= a or b <= x - 100 - 210 or y1 + 210 <= c or d <= y0 - 210 for a, c, b, d in taken)

    for bit in BITS:
        net = f"B{bit}"
        exit_x = floor.sp[0] + sp.exit_x[net]
        bus = array_plan.bus_y(net)
        sp_top = floor.sp[1] + sp.bbox[3]
        columns = sorted(range(exit_x - 20 * GRID_X, exit_x + 20 * GRID_X + 1, GRID_X), key=lambda x: (abs(x - exit_x), x))
        column = next((x for x in columns if free(x, JOG_Y - REACH, bus + REACH)), None)
        if column is None:
            raise ValueError(f"no free column near {exit_x} for {net}")
        if column == exit_x:
            vertical("Metal3", exit_x, sp_top - REACH, bus)
        else:
            vertical("Metal3", exit_x, sp_top - REACH, JOG_Y)
            via("Via3", exit_x, JOG_Y)
            horizontal("Metal4", JOG_Y, exit_x, column)
            via("Via3", column, JOG_Y)
            vertical("Metal3", column, JOG_Y, bus)
        via("Via3", column, bus)

    # SUM: the OTA's input and the top-plate pair each reach a TopMetal2 tab on the SUM bar
    sum_bar_top = array_box[3]
    ota_sum_x = floor.ota[0] + 5040
    for x in (ota_sum_x, SUM_STACK_X):
        stack_to_topmetal1(x, SUM_Y, metal3=x == ota_sum_x)
        via("TopVia2", x, SUM_Y, 900)
        rect("TopMetal2", (x - 1000, sum_bar_top - 1000, x + 1000, SUM_Y + 1000))
    vertical("Metal3", ota_sum_x, SUM_Y, floor.ota[1] + ota_box[1] + 300)
    ts_sum_x = floor.ts[0] + ts.exit_x["SUM"]
    vertical("Metal3", ts_sum_x, SUM_Y, floor.ts[1] + REACH)
    via("Via3", ts_sum_x, SUM_Y)
    horizontal("Metal4", SUM_Y, ts_sum_x, SUM_STACK_X)

    # CTOP: the TopMetal1 bar runs on past its end and up beside the SUM bar to the top-plate pair
    ctop_bar = pin_box(array_design, "CTOP")
    rect("TopMetal1", (ctop_bar[2] - 1000, ctop_bar[1], CTOP_RISER_X + 820, ctop_bar[3]))
    rect("TopMetal1", (CTOP_RISER_X - 820, ctop_bar[1], CTOP_RISER_X + 820, CTOP_Y + 950))
    stack_to_topmetal1(CTOP_RISER_X, CTOP_Y, metal3=False)
    ts_ctop_x = floor.ts[0] + ts.exit_x["CTOP"]
    horizontal("Metal4", CTOP_Y, ts_ctop_x, CTOP_RISER_X)
    via("Via3", ts_ctop_x, CTOP_Y)
    vertical("Metal3", ts_ctop_x, CTOP_Y, floor.ts[1] + REACH)

    # gap between the OTA and the top-plate pair: the OTA's tracks jog to the pair's
    for net in GAP_NETS:
        x = floor.gap[net]
        y_ota, left = ota_ports[net]
        y_ota += floor.ota[1]
        y_ts = floor.ts[1] + ts.track_y[net]
        if abs(y_ota - y_ts) < 600:
            # too close for two vias: the step stays on Metal4, drawn flush to avoid notches
            rect("Metal4", (floor.ota[0] + left - REACH, y_ota - 100, x + 100, y_ota + 100))
            rect("Metal4", (x - 100, min(y_ota, y_ts) - 100, x + 100, max(y_ota, y_ts) + 100))
            rect("Metal4", (x - 100, y_ts - 100, floor.ts[0] + 300 + REACH, y_ts + 100))
        else:
            horizontal("Metal4", y_ota, floor.ota[0] + left, x)
            horizontal("Metal4", y_ts, x, floor.ts[0] + 300)
            via("Via3", x, y_ota)
            vertical("Metal3", x, y_ota, y_ts)
            via("Via3", x, y_ts)

    # channel on the right: a Metal3 column per net, with Metal4 stubs from each child's tracks
    reach = {net: [] for net in CHANNEL}
    for strip, origin in ((sp, floor.sp), (ts, floor.ts), (ck, floor.ck)):
        for net in CHANNEL:
            if net in strip.track_y:
                y = origin[1] + strip.track_y[net]
                x = floor.channel[net]
                horizontal("Metal4", y, origin[0] + strip.bbox[2] - 300, x)
                via("Via3", x, y)
                reach[net].append(y)
    for net in ("OUT", "VCM"):
        box = pin_box(array_design, net)
        y = (box[1] + box[3]) // 2
        x = floor.channel[net]
        horizontal("Metal4", y, array_box[2] - 300, x)
        via("Via3", x, y)
        reach[net].append(y)
    # RST enters here, so its column runs on to its pin
    reach["RST"].append(max(reach["RST"]) + 2000)
    for net, ys in reach.items():
        if len(ys) < 2:
            raise ValueError(f"channel net {net} reaches {len(ys)} places")
        vertical("Metal3", floor.channel[net], min(ys), max(ys))

    # ports
    for net in ["VIN", "VCM", "VDD", "VSS"] + [f"CODE{bit}" for bit in BITS]:
        y = floor.sp[1] + sp.track_y[net]
        label("Metal4", net, (floor.sp[0], y - 100, floor.sp[0] + 400, y + 100))
    y = floor.ck[1] + ck.track_y["CLK"]
    label("Metal4", "CLK", (floor.ck[0], y - 100, floor.ck[0] + 400, y + 100))
    y, left = ota_ports["IBIAS"]
    y += floor.ota[1]
    label("Metal4", "IBIAS", (floor.ota[0] + left - 95, y - 100, floor.ota[0] + left + 95, y + 100))
    for net in ("RST", "OUT"):
        x, y = floor.channel[net], max(reach[net])
        label("Metal3", net, (x - 100, y - 400, x + 100, y + REACH))

    designs.append(top)
    return designs


def pin_box(design, net):
    """The box of a net's pin shape in a child's design."""
    for item in design.pins.values():
        if item.netname == net:
            (x0, y0), (x1, y1) = item.xy.tolist()
            return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    raise ValueError(f"{design.name} has no pin {net}")


def ota_extent(design, plan):
    """The OTA's outline: its rings, its own shapes and the level-shift resistors."""
    boxes = [ring.outer for ring in plan.rings.values()]
    for item in design.rects.values():
        (x0, y0), (x1, y1) = item.xy.tolist()
        boxes.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    boxes.append((plan.shift_x - ota.SHIFT[1] - 500, plan.shift_y, plan.shift_x + 500, plan.shift_y + ota.SHIFT[2] * plan.shift_pitch))
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
