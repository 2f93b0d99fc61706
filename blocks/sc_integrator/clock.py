"""Two non-overlapping phases from CLK, each with an early copy for the top-plate switch.

Phase 1 follows CLK low and phase 2 CLK high. Each phase is a NOR of the clock and the other
phase's late copy, so neither phase rises before the other has fallen at the far end of its
chain. The early copy (PH1E, PH2E) drives the top-plate pair and the late one (PH1LB, PH2L)
the bit logic, so the top plate opens before the bottom plates.
"""

from dalgrid import netlist as spice
from dalgrid.primitives.mosrow import MosRow

CELL = "clock"
PORTS = ["CLK", "PH1E", "PH1EB", "PH2E", "PH2EB", "PH1LB", "PH2L", "VDD", "VSS"]
LENGTH = 130

# the late inverters are long, so each phase's late copy trails its early one by about a
# nanosecond, and the other phase waits for it
LATE_LENGTH = 1000

# name: kind, finger width, fingers left to right, devices (drain, gate, source)
ROWS = {
    "clock_n": ("nmos", 1000, ["NK"], {"NK": ("CLKB", "CLK", "VSS")}),
    "clock_p": ("pmos", 2000, ["PK"], {"PK": ("CLKB", "CLK", "VDD")}),
}


def phase_rows(phase, clock, other):
    """The NOR and the four inverters of one phase, two gate nets to a row."""
    n, eb, e, lb, l = (f"N{phase}", f"PH{phase}EB", f"PH{phase}E", f"PH{phase}LB", f"PH{phase}L")
    y = f"Y{phase}"
    return {
        f"nor{phase}_n": ("nmos", 1000, ["NA", "NB"], {"NA": (n, clock, "VSS"), "NB": (n, other, "VSS")}),
        f"nor{phase}_p": ("pmos", 2000, ["PA", "PB", "PB", "PA"], {"PA": (y, clock, "VDD"), "PB": (n, other, y)}),
        f"early{phase}_n": ("nmos", 1000, ["IE", "IE", "JE", "JE", "JE"], {"IE": (eb, n, "VSS"), "JE": (e, eb, "VSS")}),
        f"early{phase}_p": ("pmos", 2000, ["QE", "QE", "RE", "RE", "RE"], {"QE": (eb, n, "VDD"), "RE": (e, eb, "VDD")}),
        f"late{phase}_n": ("nmos", 1000, ["IL", "IL", "JL"], {"IL": (lb, e, "VSS"), "JL": (l, lb, "VSS")}),
        f"late{phase}_p": ("pmos", 2000, ["QL", "QL", "RL"], {"QL": (lb, e, "VDD"), "RL": (l, lb, "VDD")}),
    }


def row_table():
    table = dict(ROWS)
    table.update(phase_rows(1, "CLK", "PH2L"))
    table.update(phase_rows(2, "CLKB", "PH1L"))
    return table


def rows(strap_nm=0):
    built = {}
    for name, (kind, width, fingers, devices) in row_table().items():
        body = "VSS" if kind == "nmos" else "VDD"
        length = LATE_LENGTH if name.startswith("late") else LENGTH
        built[name] = MosRow(kind, length, width, fingers, devices, body, dummies=0, strap_nm=strap_nm)
    return built


def netlist(source):
    circuit = spice.Subckt(CELL, PORTS, source=source)
    for name, row in rows().items():
        row.add_to(circuit, name.split("_")[0].upper())
    return circuit


# layout

ROW_STRAP = 2900
GATES = ["clock", "nor1", "early1", "late1", "nor2", "early2", "late2"]


def strip():
    from dalgrid.primitives.strip import Strip

    built = rows(ROW_STRAP)
    columns = [(gate, built[f"{gate}_n"], built[f"{gate}_p"]) for gate in GATES]
    return Strip(columns, ["CLK", "PH1E", "PH1EB", "PH2E", "PH2EB", "PH1LB", "PH2L"])


def layout(tech):
    return strip().designs(CELL)
