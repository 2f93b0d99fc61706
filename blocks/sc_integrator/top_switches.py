"""The top-plate switch pair beside the OTA, and the reset switch across C2."""

from dalgrid import netlist as spice
from dalgrid.primitives.mosrow import MosRow
from dalgrid.primitives.switch import SwitchPair

CELL = "top_switches"
PORTS = ["CTOP", "SUM", "VCM", "OUT", "PH1E", "PH1EB", "PH2E", "PH2EB", "RST", "VDD", "VSS"]

# CTOP to VCM in phase 1 and to SUM in phase 2, 12.5 um a device. The offset step grows with
# the code and with |VIN - VCM| whatever the sign, and with the pair's size, which we read as the
# share of its channel charge that stays on SUM following the bit switches' Ron at VIN. At 50 um
# the step was 0.79 mV larger at code 255 than at code 0 (a full-scale step, tt, schematic), with 1.3 LSB
# of DNL in coef_sweep (extracted, with the array's first column order), whose transfers
# alternate in sign. With the SUM side alone resized, 25 um gave 0.28 mV and 12.5 um 0.09 mV.
# Settle at ss, -40 C and 1.08 V moved from 107 to 112 ns on the schematic.
TOP = (2500, 5)
RESET = (2500, 2)
LENGTH = 130
INVERTER = (1000, 2000)


def top_pair(strap_nm=0):
    """The PMOS sit in an NWell of their own on VCM. Every terminal of the pair stays near
    0.6 V, and a well on VDD reverse-biased their junctions on SUM and CTOP by 0.5 V: at ff,
    125 C and 1.08 V that leakage drifted OUT through phase 2 and held settling at 163 ns in
    the schematic, against 114 ns with the well on VCM."""
    sides = [("VCM", "PH1E", "PH1EB"), ("SUM", "PH2E", "PH2EB")]
    return SwitchPair("CTOP", sides, TOP[0], TOP[1], LENGTH, pmos_body="VCM", strap_nm=strap_nm)


def reset_rows(strap_nm=0):
    width, fingers = RESET
    rows = {
        "reset_n": ("nmos", width, ["NR"] * fingers + ["NI"], {"NR": ("SUM", "RST", "OUT"), "NI": ("RSTB", "RST", "VSS")}),
        "reset_p": ("pmos", width, ["PR"] * fingers + ["PI"], {"PR": ("SUM", "RSTB", "OUT"), "PI": ("RSTB", "RST", "VDD")}),
    }
    built = {}
    for name, (kind, finger, fingers, devices) in rows.items():
        body = "VSS" if kind == "nmos" else "VDD"
        built[name] = MosRow(kind, LENGTH, finger, fingers, devices, body, dummies=0, strap_nm=strap_nm)
    return built


def netlist(source):
    circuit = spice.Subckt(CELL, PORTS, source=source)
    top_pair().add_to(circuit, "T")
    for row in reset_rows().values():
        row.add_to(circuit)
    return circuit


# layout

RESET_STRAP = 3400


def strip():
    from dalgrid.primitives.strip import Strip

    pair = top_pair()
    reset = reset_rows(RESET_STRAP)
    columns = [("reset", reset["reset_n"], reset["reset_p"]), ("top", pair.nmos, pair.pmos)]
    exits = [("SUM", "top", "down"), ("CTOP", "top", "down")]
    return Strip(columns, ["VCM", "OUT", "PH1E", "PH1EB", "PH2E", "PH2EB", "RST"], exits)


def layout(tech):
    return strip().designs(CELL)
