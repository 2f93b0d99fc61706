"""On-resistance and off leakage of the integrator's transmission gates, from ngspice."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.sc_integrator import switch_pairs, top_switches
from dalgrid import ngspice

SUPPLY = 1.08
VCM = 0.6
LEVELS = (0.3, 0.57, 0.6, 0.9)
DIFFERENCE = 1e-3
PARALLEL_RUNS = 2

# the table's levels are picked from the sweep, so they must lie on its grid
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.3, 0.9, 0.001
SWEEP_POINTS = 601
LEVEL_TOLERANCE = 1e-6

# process and temperature, both at VDD = 1.08 V
CONDITIONS = {"crossing": ("ss", -40.0), "ss_hot": ("ss", 125.0)}

# unit capacitor of the array, the MSB's plates and C2
UNIT = 10.56e-15
MSB_LOAD = 128 * UNIT
C2 = 256 * UNIT
HOLD = 250e-9

# MSB settling in 3 ns at the crossing
BUDGET_OHM = 2.2e3

# off leakage into SUM in phase 1, with the SUM-side devices again one by one
OUT_LEVELS = (0.3, 0.9)
PARTS = ("top NMOS", "top PMOS", "reset NMOS", "reset PMOS")
PART_TOLERANCE = 0.01

# transient check of the MSB switch
STEP = 0.01
STEP_AT = 1e-9
STEP_RISE = 1e-12
AGREEMENT = 0.10
TRANSIENT_LEVELS = (0.57, 0.6)
SETTLED = 1 - math.exp(-1)

# Ron W of a transmission gate in the architecture
ARCHITECTURE_KOHM_UM = {"crossing at mid-rail": 77.0, "crossing near 0.57 V": 100.0, "ss_hot at mid-rail": 15.0}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    finger_nm: int
    fingers: int
    length_nm: int
    well: str = "vdd"

    @property
    def width_um(self):
        return self.finger_nm * self.fingers / 1000

    @property
    def node(self):
        return self.name.replace(" ", "")


def switches():
    bits = sorted(switch_pairs.SWITCHES, reverse=True)
    found = [Switch(f"bit {bit}", *switch_pairs.SWITCHES[bit], switch_pairs.LENGTH) for bit in bits]
    found.append(Switch("top", *top_switches.TOP, top_switches.LENGTH, well="vcm"))
    found.append(Switch("reset", *top_switches.RESET, top_switches.LENGTH))
    return found


def msb():
    return next(switch for switch in switches() if switch.name == "bit 7")


def gate(switch, a, b, suffix=""):
    """One transmission gate from a to b, switched on."""
    size = f"w={switch.width_um:g}u l={switch.length_nm / 1000:g}u ng={switch.fingers}"
    return [f"xn{switch.node}{suffix} {a} vdd {b} 0 sg13_lv_nmos {size}",
            f"xp{switch.node}{suffix} {a} 0 {b} {switch.well} sg13_lv_pmos {size}"]


# decks

def ron_deck(condition, chosen):
    process, celsius = CONDITIONS[condition]
    lines = [f"* Ron of the integrator's switches at {condition}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".temp {celsius:g}",
             "",
             f"vdd vdd 0 {SUPPLY:g}",
             f"vvcm vcm 0 {VCM:g}",
             f"vlevel level 0 {VCM:g}",
             f"vdiff high level {DIFFERENCE / 2:g}"]
    for switch in chosen:
        lines += [f"vsw{switch.node} high a{switch.node} 0", *gate(switch, f"a{switch.node}", "level")]
    sweep = f"dc vlevel {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}"
    columns = " ".join(f"i(vsw{switch.node})" for switch in chosen)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              sweep, f"wrdata plus.txt {columns}",
              f"alter vdiff dc={-DIFFERENCE / 2:g}",
              sweep, f"wrdata minus.txt {columns}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def part_node(part):
    return "sum" + "".join(word[0] for word in part.lower().split())


def leakage_deck():
    process, celsius = CONDITIONS["ss_hot"]
    start, stop = OUT_LEVELS
    top, reset = switches()[-2:]
    sizes = {switch: f"w={switch.width_um:g}u l={switch.length_nm / 1000:g}u ng={switch.fingers}"
             for switch in (top, reset)}

    # the same devices as XTNB, XTPB, XNR and XPR, each on its own SUM source
    parts = {"top NMOS": f"vcm 0 {{node}} 0 sg13_lv_nmos {sizes[top]}",
             "top PMOS": f"vcm vdd {{node}} {top.well} sg13_lv_pmos {sizes[top]}",
             "reset NMOS": f"{{node}} 0 out 0 sg13_lv_nmos {sizes[reset]}",
             "reset PMOS": f"{{node}} vdd out vdd sg13_lv_pmos {sizes[reset]}"}
    separate = []
    for part in PARTS:
        node = part_node(part)
        separate += [f"v{node} {node} 0 {VCM:g}", f"x{node} " + parts[part].format(node=node)]
    columns = " ".join(["i(vsum)"] + [f"i(v{part_node(part)})" for part in PARTS])
    return f"""* off leakage into SUM at ss_hot
.lib cornerMOSlv.lib mos_{process}
.temp {celsius:g}
{top_switches.netlist(None).text()}
vdd vdd 0 {SUPPLY:g}
vcm vcm 0 {VCM:g}
vsum sum 0 {VCM:g}
vout out 0 {start:g}
vph1e ph1e 0 {SUPPLY:g}
vph1eb ph1eb 0 0
vph2e ph2e 0 0
vph2eb ph2eb 0 {SUPPLY:g}
vrst rst 0 0
xdut ctop sum vcm out ph1e ph1eb ph2e ph2eb rst vdd 0 top_switches

{chr(10).join(separate)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vout {start:g} {stop:g} {stop - start:g}
wrdata leakage.txt {columns}
.endc
.end
"""


def transient_deck(switch, levels=TRANSIENT_LEVELS):
    process, celsius = CONDITIONS["crossing"]
    lines = [f"* {switch.name} switch charging its plates at the crossing",
             f".lib cornerMOSlv.lib mos_{process}",
             f".temp {celsius:g}",
             "",
             f"vdd vdd 0 {SUPPLY:g}"]
    measures, names = [], []
    for index, level in enumerate(levels):
        low, high = level - STEP / 2, level + STEP / 2
        lines += [f"vdrive{index} drive{index} 0 pwl(0 {low:g} {STEP_AT:g} {low:g} {STEP_AT + STEP_RISE:g} {high:g})",
                  *gate(switch, f"drive{index}", f"plate{index}", str(index)),
                  f"cload{index} plate{index} 0 {MSB_LOAD:g}"]
        measures.append(f"meas tran cross{index} when v(plate{index})={low + STEP * SETTLED:.7g} rise=1")
        names.append(f"cross{index}")
    lines += [".control", "tran 1p 30n 0 2p", *measures, f"print {' '.join(names)} > transient.txt",
              ".endc", ".end", ""]
    return "\n".join(lines)


# reading ngspice output

def read_columns(path, names, points):
    """{name: [values]} of a wrdata file with one scale column, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != len(names) + 1 or [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise TableError(f"{path}: header {lines[0]!r} does not list {' '.join(names)}")

    rows = []
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise TableError(f"{path}:{count}: {len(words)} columns, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{count}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{count}: {line.strip()!r} is not finite")
        rows.append(values)
    if len(rows) != points:
        raise TableError(f"{path}: {len(rows)} points, expected {points}")
    return {name: [row[index] for row in rows] for index, name in enumerate(["scale", *names])}


def read_values(path, names):
    return ngspice.read_values(path, names, TableError)


# arithmetic

def resistance(plus, minus, difference=DIFFERENCE):
    """Ohms from the currents into the switch at +difference/2 and -difference/2 across it."""
    conductance = (plus - minus) / difference
    if not math.isfinite(conductance) or conductance <= 0:
        raise TableError(f"currents {plus:g} A and {minus:g} A give no positive conductance")
    return 1 / conductance


def at_level(levels, values, level):
    matches = [index for index, found in enumerate(levels) if abs(found - level) <= LEVEL_TOLERANCE]
    if len(matches) != 1:
        raise TableError(f"the sweep has no single point at {level:g} V")
    return values[matches[0]]


def worst(values):
    """(key, value) of the greatest value in {key: value}, the first listed on a tie."""
    if not values:
        raise TableError("no value to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def worst_leakage(currents):
    """(OUT level, current) of the largest leakage in magnitude, the first listed on a tie."""
    if not currents:
        raise TableError("no leakage to compare")
    level = max(currents, key=lambda name: abs(currents[name]))
    return level, currents[level]


def drift(current, hold=HOLD, capacitor=C2):
    """Change of OUT in volts while current flows into SUM for hold seconds, SUM held by the OTA."""
    return -current * hold / capacitor


def time_constant(crossing, at=STEP_AT, rise=STEP_RISE):
    tau = crossing - (at + rise / 2)
    if not math.isfinite(tau) or tau <= 0:
        raise TableError(f"the plate crosses 63 % at {crossing:g} s, before the step")
    return tau


def disagreement(transient_ohm, ron_ohm):
    if ron_ohm <= 0:
        raise TableError(f"Ron of {ron_ohm:g} Ohm is not positive")
    return transient_ohm / ron_ohm - 1


# simulation

def run(folder, deck_text, name, outputs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # values of an earlier run in the same folder must never be read as this run's
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    ngspice.run(folder, deck_text, name, TableError)
    return folder


def ron_results(folder, plus_path, minus_path, chosen):
    names = [f"i(vsw{switch.node})" for switch in chosen]
    plus = read_columns(plus_path, names, SWEEP_POINTS)
    minus = read_columns(minus_path, names, SWEEP_POINTS)
    if any(abs(a - b) > LEVEL_TOLERANCE for a, b in zip(plus["scale"], minus["scale"])):
        raise TableError(f"{folder}: the two sweeps do not share their levels")

    levels = plus["scale"]
    results = {}
    for switch, name in zip(chosen, names):
        rons = [resistance(a, b) for a, b in zip(plus[name], minus[name])]
        results[switch.name] = {"levels": {level: at_level(levels, rons, level) for level in LEVELS},
                                "sweep": {round(level, 4): ron for level, ron in zip(levels, rons)}}
    return results


def simulate_ron(condition, folder, chosen=None):
    chosen = chosen or switches()
    folder = run(folder, ron_deck(condition, chosen), "ron.sp", ("plus.txt", "minus.txt"))
    return ron_results(folder, folder / "plus.txt", folder / "minus.txt", chosen)


def leakage_results(path):
    """Per OUT level the current into SUM of the netlist and of each part, the parts adding up to the whole."""
    names = ["i(vsum)"] + [f"i(v{part_node(part)})" for part in PARTS]
    columns = read_columns(path, names, len(OUT_LEVELS))
    results = {}
    for level in OUT_LEVELS:
        found = {"total": at_level(columns["scale"], columns["i(vsum)"], level)}
        for part, name in zip(PARTS, names[1:]):
            found[part] = at_level(columns["scale"], columns[name], level)
        parts = sum(found[part] for part in PARTS)
        if not abs(parts - found["total"]) <= PART_TOLERANCE * abs(found["total"]):
            raise TableError(f"{path}: at OUT = {level:g} V the parts give {parts:g} A, "
                             f"the netlist {found['total']:g} A")
        results[level] = found
    return results


def simulate_leakage(folder):
    folder = run(folder, leakage_deck(), "leakage.sp", ("leakage.txt",))
    return leakage_results(folder / "leakage.txt")


def simulate_transient(folder, switch=None, levels=TRANSIENT_LEVELS):
    switch = switch or msb()
    folder = run(folder, transient_deck(switch, levels), "transient.sp", ("transient.txt",))
    names = [f"cross{index}" for index in range(len(levels))]
    values = read_values(folder / "transient.txt", names)
    return {level: time_constant(values[name]) for level, name in zip(levels, names)}


def simulate_all(work):
    work = Path(work)
    jobs = {"crossing": lambda: simulate_ron("crossing", work / "ron_crossing"),
            "ss_hot": lambda: simulate_ron("ss_hot", work / "ron_ss_hot"),
            "leakage": lambda: simulate_leakage(work / "leakage"),
            "transient": lambda: simulate_transient(work / "transient")}

    # one ngspice thread per run and at most two runs at once
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# checks

def failures(results):
    found = []
    level, ron = worst(results["crossing"][msb().name]["sweep"])
    if ron > BUDGET_OHM:
        found.append(f"bit 7 has Ron = {ron / 1e3:.2f} kOhm at {level:g} V at the crossing, "
                     f"the budget is {BUDGET_OHM / 1e3:g} kOhm")
    if not results["transient"]:
        raise TableError("no transient time constant to compare")
    for level, tau in results["transient"].items():
        ron = results["crossing"][msb().name]["levels"][level]
        error = disagreement(tau / MSB_LOAD, ron)
        if abs(error) > AGREEMENT:
            found.append(f"bit 7 at {level:g} V: the transient gives {tau / MSB_LOAD / 1e3:.3f} kOhm "
                         f"against {ron / 1e3:.3f} kOhm, {error * 100:+.1f} %")
    return found


# report

def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(count):
    return "|" + "---|" * count


def kohm(ohm):
    return f"{ohm / 1e3:.2f}"


def ron_table(results, chosen):
    header = ["switch", "W per device (um)", "fingers"] + [f"{level:g} V" for level in LEVELS]
    header += ["worst (kOhm at V)", "Ron W at 0.6 V (kOhm um)", "worst Ron W (kOhm um)"]
    lines = [row(header), rule(len(header))]
    for switch in chosen:
        result = results[switch.name]
        level, ron = worst(result["sweep"])
        cells = [switch.name, f"{switch.width_um:g}", str(switch.fingers)]
        cells += [kohm(result["levels"][found]) for found in LEVELS]
        cells += [f"{kohm(ron)} at {level:g}", f"{result['levels'][0.6] * switch.width_um / 1e3:.1f}",
                  f"{ron * switch.width_um / 1e3:.1f}"]
        lines.append(row(cells))
    return lines


def report(out_path, command, results):
    chosen = switches()
    bit7 = msb()
    crossing = results["crossing"][bit7.name]
    worst_level, worst_ron = worst(crossing["sweep"])
    products = {switch.name: results["crossing"][switch.name]["levels"][0.6] * switch.width_um / 1e3
                for switch in chosen}
    highest, _ = worst(products)
    lines = [
        f"Generated by `make switch-table` (`{command}`) and must not be edited by hand.",
        "",
        "# Switches of the integrator",
        "",
        "Every switch is a transmission gate, an sg13_lv_nmos and an sg13_lv_pmos of equal width and "
        f"L = {bit7.length_nm / 1000:g} um in parallel, the PMOS gate driven by the complement. The bottom-plate "
        "pair of each bit takes the bit's plates to VIN or to VCM, the top pair takes CTOP to VCM in phase 1 and "
        "to SUM in phase 2, and the reset switch joins SUM and OUT while RST is high. Both sides of a pair have "
        "the same size, so one row stands for either side. The sizes are those of the switch_pairs and "
        "top_switches cells.",
        "",
        "## On-resistance",
        "",
        f"Ron is the small-signal resistance of one gate that is switched on (NMOS gate at {SUPPLY:g} V, PMOS gate "
        f"at 0 V, bodies at VSS and VDD = {SUPPLY:g} V, but the top pair's PMOS in their well on VCM = {VCM:g} V) "
        "with both terminals at the level. One terminal is held at "
        "the level and the other at the level + 0.5 mV and then - 0.5 mV, and Ron is the 1 mV over the change of "
        "current, so the junction leakage of the terminals cancels. The level is swept from "
        f"{SWEEP_START:g} to {SWEEP_STOP:g} V in {SWEEP_STEP * 1e3:g} mV steps, and the worst column gives the "
        "highest Ron of the sweep and its level. Every deck takes the MOS corner from cornerMOSlv.lib of the PDK "
        "and runs on one ngspice thread.",
        "",
        row(["condition", "MOS", "temperature (C)", "VDD (V)"]),
        rule(4),
    ]
    lines += [row([name, f"mos_{process}", f"{celsius:g}", f"{SUPPLY:g}"])
              for name, (process, celsius) in CONDITIONS.items()]
    for condition in CONDITIONS:
        lines += ["", f"### Ron (kOhm) at {condition}", "", *ron_table(results[condition], chosen)]

    # Ron W against the architecture
    hot = results["ss_hot"][bit7.name]["levels"][0.6]
    compared = [("crossing, 0.6 V", crossing["levels"][0.6], ARCHITECTURE_KOHM_UM["crossing at mid-rail"]),
                (f"crossing, worst ({worst_level:g} V)", worst_ron, ARCHITECTURE_KOHM_UM["crossing near 0.57 V"]),
                ("ss_hot, 0.6 V", hot, ARCHITECTURE_KOHM_UM["ss_hot at mid-rail"])]
    lines += [
        "",
        "### Ron W against the architecture",
        "",
        f"Ron W of bit 7 ({bit7.width_um:g} um a device) is set against the architecture's estimates for a "
        f"transmission gate. Over all the switches Ron W at the crossing and 0.6 V spans "
        f"{min(products.values()):.1f} to {max(products.values()):.1f} kOhm um, highest for {highest}.",
        "",
        row(["point", "Ron W (kOhm um)", "architecture (kOhm um)"]),
        rule(3),
    ]
    lines += [row([point, f"{ron * bit7.width_um / 1e3:.1f}", f"{estimate:g}"]) for point, ron, estimate in compared]
    lines += [
        "",
        f"The MSB pair must settle its {MSB_LOAD * 1e12:.2f} pF in 3 ns, which asks for Ron <= "
        f"{BUDGET_OHM / 1e3:g} kOhm at the crossing over the whole sweep. Its worst Ron is {kohm(worst_ron)} kOhm "
        f"at {worst_level:g} V, so the budget is "
        f"{'met' if worst_ron <= BUDGET_OHM else 'exceeded and the script exits with status 1'}.",
    ]

    # transient check
    lines += [
        "",
        "## Transient check of the MSB switch",
        "",
        f"To catch a slip in the DC method, bit 7's gate charges {MSB_LOAD * 1e12:.3f} pF (128 x 10.56 fF) at the "
        f"crossing through a {STEP * 1e3:g} mV step centred on the level, which rises in {STEP_RISE * 1e12:g} ps at "
        f"{STEP_AT * 1e9:g} ns. The time constant is read where the plate has gone 63.2 % of the step, and tau / "
        f"{MSB_LOAD * 1e12:.3f} pF must agree with the DC Ron within {AGREEMENT * 100:g} %, or the script exits "
        "with status 1. The transient also charges the gate's own capacitance on the plate side, which the DC "
        "Ron leaves out.",
        "",
        row(["level (V)", "tau (ns)", "tau / C (kOhm)", "DC Ron (kOhm)", "difference"]),
        rule(5),
    ]
    for level, tau in results["transient"].items():
        ron = crossing["levels"][level]
        lines.append(row([f"{level:g}", f"{tau * 1e9:.3f}", f"{tau / MSB_LOAD / 1e3:.3f}", f"{ron / 1e3:.3f}",
                          f"{disagreement(tau / MSB_LOAD, ron) * 100:+.1f} %"]))

    # leakage
    leakage = results["leakage"]
    level, current = worst_leakage({out_level: found["total"] for out_level, found in leakage.items()})
    lines += [
        "",
        "## Off leakage into SUM",
        "",
        "SUM holds its charge in phase 1, when the top pair's SUM side and the reset switch are both off, and "
        f"we count the leakage over that phase alone ({HOLD * 1e9:g} ns of the 500 ns period). The top_switches "
        f"netlist runs at ss_hot (mos_ss, 125 C, VDD = {SUPPLY:g} V) with SUM held at {VCM:g} V as the OTA holds "
        f"it. PH1E is high, so CTOP sits at VCM = {VCM:g} V, PH2E and RST are low with their complements at VDD, "
        "and OUT is at either end of its range. The current is that of the source holding SUM, positive into SUM. "
        f"It flows onto C2 (256 x 10.56 fF = {C2 * 1e12:.2f} pF), so OUT moves by -I x {HOLD * 1e9:g} ns / C2 "
        "each period. In phase 2 the top pair is on and the junctions on CTOP add to the leakage into SUM, "
        "which this table does not cover.",
        "",
        f"The four devices with a terminal on SUM are also run one by one, each with its own {VCM:g} V source on "
        f"that terminal, and their sum must be within {PART_TOLERANCE * 100:g} % of the netlist's current.",
        "",
        row(["OUT (V)", "into SUM (nA)", "OUT drift per period (uV)"] + [f"{part} (nA)" for part in PARTS]),
        rule(3 + len(PARTS)),
    ]
    for out_level, found in leakage.items():
        lines.append(row([f"{out_level:g}", f"{found['total'] * 1e9:.4f}", f"{drift(found['total']) * 1e6:+.2f}"]
                         + [f"{found[part] * 1e9:.4f}" for part in PARTS]))
    part, share = worst({part: abs(leakage[level][part]) for part in PARTS})
    lines += ["", f"The larger leakage is {current * 1e9:.3f} nA with OUT at {level:g} V, a drift of "
              f"{drift(current) * 1e6:+.1f} uV per period, and {share / abs(current) * 100:.0f} % of it is the "
              f"{part}."]
    Path(out_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="switch_table")
    parser.add_argument("out", help="markdown file to write, normally doc/switches.md")
    parser.add_argument("--work", default="build/switch_table", help="folder for the decks, logs and sweeps")
    args = parser.parse_args(argv)
    command = f"build/venv/bin/python -m blocks.sc_integrator.switch_table {args.out} --work {args.work}"
    try:
        results = simulate_all(args.work)
        report(args.out, command, results)
        failed = failures(results)
    except TableError as error:
        print(f"switch_table: error: {error}", file=sys.stderr)
        return 2

    for failure in failed:
        print(f"switch_table: FAIL {failure}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
