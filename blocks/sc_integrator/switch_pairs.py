"""The bottom-plate switch pairs of the eight bits, each with its bit logic."""

from dalgrid import netlist as spice
from dalgrid.primitives.mosrow import MosRow
from dalgrid.primitives.switch import SwitchPair

CELL = "switch_pairs"
BITS = range(8)
PORTS = [f"B{bit}" for bit in BITS] + ["VIN", "VCM"] + [f"CODE{bit}" for bit in BITS] + ["PH2L", "PH1LB", "VDD", "VSS"]

# finger width and fingers per device, from Ron at ss, -40 C and 1.08 V (doc/switches.md).
# The MSB is 48 um a device, because 35 um gave 2.9 kOhm at its worst level near 0.57 V
# against the 2.2 kOhm that its 1.35 pF allows for 3 ns. Each bit below takes half, down to 1 um.
SWITCHES = {7: (4800, 10), 6: (4800, 5), 5: (2400, 5), 4: (2000, 3), 3: (1500, 2), 2: (1500, 1), 1: (1000, 1), 0: (1000, 1)}
LENGTH = 130

# bit logic: GV = PH2L and CODE, GC = PH1L or not CODE, each with its complement
LOGIC_N, LOGIC_P = 1000, 2000

# the inverters drive the switch gates, and GV must fall well before GC rises at the end of
# phase 2; with 1 um NMOS the two bottom-plate gates of bit 7 were 0.17 ns apart at ff_cold
DRIVER_N, DRIVER_P = 2500, 4000


def switch(bit, strap_nm=0):
    width, fingers = SWITCHES[bit]
    sides = [("VIN", f"GV{bit}", f"GVB{bit}"), ("VCM", f"GC{bit}", f"GCB{bit}")]
    return SwitchPair(f"B{bit}", sides, width, fingers, LENGTH, strap_nm=strap_nm)


def logic_rows(bit, strap_nm=0):
    """The four gates of one bit as rows of at most two gate nets: two NAND2 and two inverters."""
    code, gv, gvb, gc, gcb = (f"{name}{bit}" for name in ("CODE", "GV", "GVB", "GC", "GCB"))
    xv, xc = f"XV{bit}", f"XC{bit}"
    rows = {
        "nand_v_n": ("nmos", LOGIC_N, {"NV1": (gvb, "PH2L", xv), "NV2": (xv, code, "VSS")}),
        "nand_c_n": ("nmos", LOGIC_N, {"NC1": (gc, "PH1LB", xc), "NC2": (xc, code, "VSS")}),
        "inv_n": ("nmos", DRIVER_N, {"IV": (gv, gvb, "VSS"), "IC": (gcb, gc, "VSS")}),
        "nand_v_p": ("pmos", LOGIC_P, {"PV1": (gvb, "PH2L", "VDD"), "PV2": (gvb, code, "VDD")}),
        "nand_c_p": ("pmos", LOGIC_P, {"PC1": (gc, "PH1LB", "VDD"), "PC2": (gc, code, "VDD")}),
        "inv_p": ("pmos", DRIVER_P, {"QV": (gv, gvb, "VDD"), "QC": (gcb, gc, "VDD")}),
    }
    built = {}
    for name, (kind, width, devices) in rows.items():
        body = "VSS" if kind == "nmos" else "VDD"
        built[name] = MosRow(kind, LENGTH, width, list(devices), devices, body, dummies=0, strap_nm=strap_nm)
    return built


def netlist(source):
    circuit = spice.Subckt(CELL, PORTS, source=source)
    for bit in BITS:
        switch(bit).add_to(circuit, f"S{bit}")
        for row in logic_rows(bit).values():
            row.add_to(circuit, f"L{bit}")
    return circuit


# layout

ROW_STRAP = {"switch": 4400, "logic": 2400}


def strip():
    from dalgrid.primitives.strip import Strip

    columns, exits = [], []
    for bit in BITS:
        pair = switch(bit, ROW_STRAP["switch"])
        logic = logic_rows(bit, ROW_STRAP["logic"])
        columns.append((f"switch{bit}", pair.nmos, pair.pmos))
        for gate in ("nand_v", "nand_c", "inv"):
            columns.append((f"{gate}{bit}", logic[f"{gate}_n"], logic[f"{gate}_p"]))
        exits.append((f"B{bit}", f"switch{bit}", "up"))
    codes = [f"CODE{bit}" for bit in BITS]
    return Strip(columns, ["VIN", "VCM", "PH2L", "PH1LB"] + codes, exits)


def layout(tech):
    return strip().designs(CELL)
