"""Operating point of the integrator's OTA as a follower, at the sign-off corners and four crossings."""

import argparse
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dalgrid import ngspice

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sc_integrator.limits.toml"
SUBCIRCUIT = "ota"
PORTS = {"SUM": "out", "VCM": "vcm", "OUT": "out", "IBIAS": "ibias", "VDD": "vdd_ota", "VSS": "0"}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
QUANTITIES = ("ids", "vgs", "vds", "vdss", "gm", "gds")
CHECKED = ("XM1", "XM2", "XM3", "XM4")
VCM = 0.6
IREF = 5e-6
PARALLEL_RUNS = 2

# the integrator's phase-2 network
C_FEEDBACK = 2.7e-12
C_SAMPLE = 3.3e-12
BETA = C_FEEDBACK / (C_FEEDBACK + C_SAMPLE)

# cap_cmim of the kit. cornerCAP.lib scales only the area term (CJ), the 40 aF/um sidewall stays.
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# process, temperature, supply and passives of each crossing
CROSSINGS = (
    ("ss_cold", "ss", -40.0, 1.08, "wcs", "wcs"),
    ("ff_hot", "ff", 125.0, 1.08, "bcs", "bcs"),
    ("ss_hot_bcs", "ss", 125.0, 1.08, "bcs", "bcs"),
    ("ff_cold_wcs", "ff", -40.0, 1.32, "wcs", "wcs"),
)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float
    fingers: int
    multiplier: int

    @property
    def pmos(self):
        return self.model == "sg13_lv_pmos"

    @property
    def diode(self):
        return self.drain == self.gate

    @property
    def dummy(self):
        """A row's end dummy has its drain and source on one net and carries no current."""
        return self.drain == self.source

    @property
    def probe(self):
        return f"@n.xdut.{self.name.lower()}.n{self.model}"


@dataclass(frozen=True)
class Netlist:
    ports: tuple
    transistors: tuple
    mims: tuple
    nets: tuple


def number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise StudyError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


# conditions

def conditions(limits=None):
    path = Path(limits or LIMITS)
    if not path.is_file():
        raise StudyError(f"no limits file {path}")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None

    found = []
    for corner in corners:
        try:
            found.append(Condition(corner["name"], corner["process"], float(corner["temp"]), float(corner["vdd"]),
                                   corner.get("res", "typ"), corner.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: cannot read the corner {corner!r}") from None
    if [corner.name for corner in found] != ["tt", "ss_hot", "ff_cold"]:
        raise StudyError(f"{path}: corners are {[corner.name for corner in found]}, expected tt, ss_hot and ff_cold")
    return found + [Condition(*crossing) for crossing in CROSSINGS]


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    body, ports = None, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == SUBCIRCUIT:
            ports, body = tuple(words[2:]), []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(line)
    if body is None:
        raise StudyError(f"{path}: no subcircuit {SUBCIRCUIT}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise StudyError(f"{path}: ports {' '.join(ports)} are not {' '.join(PORTS)}")

    transistors, mims, nets = [], [], []
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise StudyError(f"{path}: cannot read the line {line!r}")
        positional = [word for word in words if "=" not in word]
        params = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model, nodes = positional[-1], positional[1:-1]
        nets += [node for node in nodes if node not in ports and node not in nets]

        if model in TRANSISTORS:
            if len(nodes) != 4 or "w" not in params or "l" not in params:
                raise StudyError(f"{path}: cannot read the transistor {line!r}")
            transistors.append(Transistor(words[0], *nodes, model, params["w"] * 1e6, params["l"] * 1e6,
                                          int(params.get("ng", 1)), int(params.get("m", 1))))
        elif model == "cap_cmim":
            if len(nodes) != 2 or "w" not in params or "l" not in params:
                raise StudyError(f"{path}: cannot read the capacitor {line!r}")
            mims.append((words[0], *nodes, params["w"] * 1e6, params["l"] * 1e6))
    if not transistors:
        raise StudyError(f"{path}: no transistor in the subcircuit {SUBCIRCUIT}")
    names = [transistor.name.upper() for transistor in transistors]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a transistor name is used twice")
    return Netlist(ports, tuple(transistors), tuple(mims), tuple(nets))


# simulation

def probes(netlist):
    names = [f"{transistor.probe}[{quantity}]" for transistor in netlist.transistors for quantity in QUANTITIES]
    return names + ["i(vota)", "i(vpin)", "v(ibias)", "v(out)"] + [f"v(xdut.{net.lower()})" for net in netlist.nets]


def deck(netlist, condition):
    nodes = " ".join(PORTS[port.upper()] for port in netlist.ports)
    names = probes(netlist)
    prints = "\n".join(f"print {' '.join(names[start:start + 6])} {'>' if start == 0 else '>>'} op.txt"
                       for start in range(0, len(names), 6))
    return f"""* OTA follower operating point at {condition.name}
.lib cornerMOSlv.lib mos_{condition.process}
.lib cornerRES.lib res_{condition.res}
.lib cornerCAP.lib cap_{condition.cap}
.include ota.spice
.temp {condition.temp:g}

vsupply vdd 0 {condition.vdd:g}
vcm vcm 0 {VCM:g}
vota vdd vdd_ota 0
xdut {nodes} {SUBCIRCUIT}

* IBIAS mirror from VDD
xdiode gate gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmirror mirror gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vpin mirror ibias 0
iref gate 0 {IREF:g}

.control
op
{prints}
.endc
.end
"""


def run_ngspice(folder, deck_text, name="op.sp"):
    return ngspice.run(folder, deck_text, name, StudyError)


def read_values(path, names):
    return ngspice.read_values(path, names, StudyError)


def operating_point(netlist, values):
    """Per transistor id, vgs, vds, vdsat, gm, gds and vds - vdsat, as magnitudes for the PMOS."""
    devices = {}
    for transistor in netlist.transistors:
        point = {quantity: values[f"{transistor.probe}[{quantity}]"] for quantity in QUANTITIES}
        if transistor.pmos:
            point = {quantity: abs(value) for quantity, value in point.items()}
        devices[transistor.name] = {"id": point["ids"], "vgs": point["vgs"], "vds": point["vds"],
                                    "vdsat": point["vdss"], "gm": point["gm"], "gds": point["gds"],
                                    "margin": point["vds"] - point["vdss"]}
    return devices


def simulate(netlist_path, netlist, condition, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist_path, folder / "ota.spice")

    # values of an earlier run in the same folder must never be read as this run's
    (folder / "op.txt").unlink(missing_ok=True)
    run_ngspice(folder, deck(netlist, condition))
    values = read_values(folder / "op.txt", probes(netlist))
    return {"devices": operating_point(netlist, values),
            "supply": values["i(vota)"], "bias_current": values["i(vpin)"], "bias_voltage": values["v(ibias)"],
            "out": values["v(out)"],
            "nets": {net: values[f"v(xdut.{net.lower()})"] for net in netlist.nets}}


def simulate_all(netlist_path, netlist, all_conditions, work):
    # one ngspice thread per run and at most two runs at once
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = pool.map(lambda condition: simulate(netlist_path, netlist, condition, Path(work) / condition.name),
                           all_conditions)
        return dict(zip((condition.name for condition in all_conditions), results))


# margins

def least(margins):
    """(device, margin) of the smallest margin in {device: margin}, the first listed on a tie."""
    if not margins:
        raise StudyError("no margin to compare")
    device = min(margins, key=lambda name: margins[name])
    return device, margins[device]


def checked_margins(devices):
    by_name = {name.upper(): name for name in devices}
    missing = [name for name in CHECKED if name not in by_name]
    if missing:
        raise StudyError(f"the netlist has no {', '.join(missing)}")
    return {by_name[name]: devices[by_name[name]]["margin"] for name in CHECKED}


def failures(results):
    """(device, condition, margin) of every pair or cascode device with a negative margin."""
    return [(device, condition, margin) for condition, result in results.items()
            for device, margin in checked_margins(result["devices"]).items() if margin < 0]


# hand estimates

def mim_farads(width_um, length_um, corner):
    if corner not in AREA_SCALE:
        raise StudyError(f"no capacitor corner {corner}")
    return (AREA_F_PER_UM2 * AREA_SCALE[corner] * width_um * length_um
            + PERIMETER_F_PER_UM * 2 * (width_um + length_um))


def compensation_farads(netlist, corner):
    units = [mim for mim in netlist.mims if {mim[1].upper(), mim[2].upper()} == {"CZ", "OUT"}]
    if not units:
        raise StudyError("no cap_cmim between CZ and OUT")
    return sum(mim_farads(mim[3], mim[4], corner) for mim in units)


def estimates(netlist, condition, result):
    by_name = {name.upper(): point for name, point in result["devices"].items()}
    missing = [name for name in ("XM2", "XM4", "XM6", "XM7", "XM8") if name not in by_name]
    if missing:
        raise StudyError(f"the netlist has no {', '.join(missing)}")
    m2, m4, m6, m7, m8 = (by_name[name] for name in ("XM2", "XM4", "XM6", "XM7", "XM8"))

    first = m2["gm"] / (m6["gds"] + m2["gds"] * m4["gds"] / m4["gm"])
    second = m7["gm"] / (m7["gds"] + m8["gds"])
    compensation = compensation_farads(netlist, condition.cap)
    return {"a0_db": 20 * math.log10(first * second), "first_db": 20 * math.log10(first),
            "second_db": 20 * math.log10(second), "cc_pf": compensation * 1e12,
            "crossover_mhz": BETA * m2["gm"] / (2 * math.pi * compensation) / 1e6,
            "supply_ua": result["supply"] * 1e6, "bias_ua": result["bias_current"] * 1e6,
            "total_ua": (result["supply"] + result["bias_current"]) * 1e6, "bias_v": result["bias_voltage"]}


# report

def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(count):
    return "|" + "---|" * count


def report(netlist_path, out_path, netlist, all_conditions, results):
    corners = all_conditions[:3]
    names = [condition.name for condition in all_conditions]
    lines = [
        f"Generated by `build/venv/bin/python -m blocks.sc_integrator.ota_op {netlist_path} {out_path}` "
        f"from {netlist_path} and must not be edited by hand.",
        "",
        "# Operating point of the OTA",
        "",
        f"The OTA runs as a unity-gain follower (SUM tied to OUT) with VCM = {VCM:g} V. Its IBIAS pin is fed "
        f"from VDD by a 1:1 mirror of two sg13_lv_pmos (W = 4 um, L = 2 um) whose diode carries an ideal "
        f"{IREF * 1e6:g} uA, and the OTA's own VDD lead has a 0 V source that measures its current. "
        "Every value is the PSP operating point that ngspice prints for the device, one ngspice thread per run. "
        "Voltages, currents and the saturation voltage (vdss) of the PMOS are magnitudes.",
        "",
        "The first three conditions are the corners of signoff/sc_integrator.limits.toml, and the last four "
        "cross the process with the other temperature, supply and passive corners.",
        "",
        row(["condition", "MOS", "temperature (C)", "VDD (V)", "rppd", "cap_cmim"]),
        rule(6),
    ]
    lines += [row([c.name, f"mos_{c.process}", f"{c.temp:g}", f"{c.vdd:g}", f"res_{c.res}", f"cap_{c.cap}"])
              for c in all_conditions]

    # saturation margins
    lines += ["", "## Saturation margin", "",
              "Vds - Vdsat (V) of every transistor at every condition. The input pair and the cascodes "
              "(XM1 to XM4) must keep a positive margin at every condition, or the script prints a FAIL line "
              "and exits with status 1. Diode-connected devices are marked, because their drain sits at their "
              "gate and they cannot leave saturation.", "",
              row(["device"] + names), rule(len(names) + 1)]
    active = [transistor for transistor in netlist.transistors if not transistor.dummy]
    dummies = len(netlist.transistors) - len(active)
    for transistor in active:
        label = f"{transistor.name} (diode)" if transistor.diode else transistor.name
        lines.append(row([label] + [f"{results[name]['devices'][transistor.name]['margin']:.3f}" for name in names]))
    pair = {name: least(checked_margins(results[name]["devices"])) for name in names}
    lines.append(row(["least of XM1 to XM4"] + [f"{pair[name][1]:.3f} ({pair[name][0]})" for name in names]))

    counted = {transistor.name for transistor in active}
    overall = {(device, name): point["margin"] for name in names for device, point in results[name]["devices"].items()
               if device in counted}
    (device, where), margin = least(overall)
    (pair_device, pair_where), pair_margin = least({(pair[name][0], name): pair[name][1] for name in names})
    lines += ["", f"The least margin of all is {margin:.3f} V, of {device} at {where}. Among the input pair and "
              f"the cascodes it is {pair_margin:.3f} V, of {pair_device} at {pair_where}."]
    if dummies:
        lines += ["", f"The {dummies} shorted dummies at the ends of the rows (drain and source on one net, "
                  "no current) are left out of these tables."]

    # operating points
    for condition in corners:
        lines += ["", f"## Operating point at {condition.name}", "",
                  row(["device", "type", "W/L (um)", "fingers", "Id (uA)", "Vgs (V)", "Vds (V)", "Vdsat (V)",
                       "gm (uS)", "gm/Id (1/V)", "gm/gds"]),
                  rule(11)]
        for transistor in active:
            point = results[condition.name]["devices"][transistor.name]
            size = f"{transistor.width_um:g}/{transistor.length_um:g}"
            if transistor.multiplier != 1:
                size += f" x {transistor.multiplier}"
            lines.append(row([transistor.name, "pmos" if transistor.pmos else "nmos", size, str(transistor.fingers),
                              f"{point['id'] * 1e6:.2f}", f"{point['vgs']:.3f}", f"{point['vds']:.3f}",
                              f"{point['vdsat']:.3f}", f"{point['gm'] * 1e6:.1f}",
                              f"{point['gm'] / point['id']:.1f}", f"{point['gm'] / point['gds']:.1f}"]))

    # hand estimates
    hand = {condition.name: estimates(netlist, condition, results[condition.name]) for condition in corners}
    lines += ["", "## Hand estimates", "",
              "The DC gain is taken as A0 = [gm2 / (gds6 + gds2 gds4 / gm4)] x [gm7 / (gds7 + gds8)], "
              "which leaves out the body effect of the cascode. The loop crossover in the integrator's phase-2 "
              f"network is beta gm2 / (2 pi Cc) with beta = 2.7 pF / (2.7 pF + 3.3 pF) = {BETA:.3f}. "
              "Cc is the sum of the cap_cmim units between CZ and OUT at 1.5 fF/um2 of area and 40 aF/um of "
              "perimeter. Like the kit's cmim_core model, the area term alone is scaled, by 0.9 at cap_bcs and "
              "1.1 at cap_wcs, and the temperature coefficient is left out.",
              "",
              "The OTA's current is that of its VDD lead, and IBIAS is the current that the mirror drives into "
              "the IBIAS pin.",
              "",
              row(["corner", "first stage (dB)", "second stage (dB)", "A0 (dB)", "Cc (pF)", "crossover (MHz)",
                   "OTA current (uA)", "IBIAS (uA)", "OTA with IBIAS (uA)", "V(IBIAS) (V)"]),
              rule(10)]
    for name, figures in hand.items():
        lines.append(row([name, f"{figures['first_db']:.1f}", f"{figures['second_db']:.1f}",
                          f"{figures['a0_db']:.1f}", f"{figures['cc_pf']:.4f}", f"{figures['crossover_mhz']:.2f}",
                          f"{figures['supply_ua']:.1f}", f"{figures['bias_ua']:.2f}", f"{figures['total_ua']:.1f}",
                          f"{figures['bias_v']:.3f}"]))
    Path(out_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ota_op")
    parser.add_argument("netlist", help="SPICE netlist holding the subcircuit ota")
    parser.add_argument("out", help="markdown file to write")
    parser.add_argument("--work", default="build/ota_op", help="folder for the decks, logs and printed values")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist)
        all_conditions = conditions()
        results = simulate_all(args.netlist, netlist, all_conditions, args.work)
        report(args.netlist, args.out, netlist, all_conditions, results)
        failed = failures(results)
    except StudyError as error:
        print(f"ota_op: error: {error}", file=sys.stderr)
        return 2

    for device, condition, margin in failed:
        print(f"ota_op: FAIL {device} has Vds - Vdsat = {margin:.3f} V at {condition}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
