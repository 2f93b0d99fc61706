"""Check that the MIM units of a layout have the sizes and counts that its schematic gives.

LVS merges parallel cap_cmim devices and compares their summed area, so one unit of a large bit
drawn at another size can pass it. We compare the units one by one instead, as two multisets of
sizes in nm, with w x l and l x w taken as one size. Only cap_cmim lines placed directly in the
subcircuit are read, so units inside its child subcircuits show up as layout extras.
"""

import argparse
import re
import sys
from collections import Counter

from dalgrid.checks.common import InputError, flat_region, load_cell, place

MIM = (36, 0)
MODEL = "cap_cmim"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)")

# A size off the whole nm by more than this cannot be compared without rounding it
GRID_TOLERANCE_NM = 1e-6


def whole_nm(value, what):
    nearest = round(value)
    if abs(value - nearest) > GRID_TOLERANCE_NM:
        raise InputError(f"{what} is {value:.4f} nm, off the 1 nm grid")
    if nearest <= 0:
        raise InputError(f"{what} is {nearest} nm, not a size")
    return nearest


def size(width, length):
    return tuple(sorted((width, length)))


# layout

def layout_units(layout, cell):
    units = Counter()
    for polygon in flat_region(layout, cell, *MIM).merged().each():
        box = polygon.bbox()
        where = f"MIM shape at {place(box.center().x, box.center().y, layout.dbu)} um in {cell.name}"
        if not polygon.is_box():
            raise InputError(f"{where} is not a rectangle")
        width = whole_nm(box.width() * layout.dbu * 1000, f"width of the {where}")
        height = whole_nm(box.height() * layout.dbu * 1000, f"height of the {where}")
        units[size(width, height)] += 1
    return units


# schematic

def logical_lines(text):
    """(line number, text) of each statement, with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def spice_nm(text, what):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise InputError(f"cannot read {what} {text!r}")
    return whole_nm(float(match[1]) * SCALE[match[2]] * 1e9, what)


def instance_units(line, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words if "=" not in word]
    if not nodes or nodes[-1].lower() != MODEL:
        return None, 0
    params = dict(word.split("=", 1) for word in words if "=" in word)
    params = {key.lower(): value for key, value in params.items()}

    lengths = []
    for key in ("w", "l"):
        if key not in params:
            raise InputError(f"{where}: {nodes[0]} has no {key}=")
        lengths.append(spice_nm(params[key], f"{key}= of {nodes[0]} at {where}"))

    # m= on a kit device is a count of parallel units
    count = params.get("m", "1")
    if not re.fullmatch(r"[1-9]\d*", count):
        raise InputError(f"{where}: cannot read m= of {nodes[0]} {count!r} as a count")
    return size(*lengths), int(count)


def schematic_units(path, name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise InputError(f"no such file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path} as a SPICE netlist ({error})") from None

    units = Counter()
    depth, found = 0, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path} line {number}"

        # Subcircuits defined inside ours are not its instances, so only depth 1 counts
        if keyword == ".subckt":
            if depth:
                depth += 1
            elif len(words) > 1 and words[1].lower() == name.lower():
                if found:
                    raise InputError(f"subcircuit {name} is defined twice in {path}")
                depth, found = 1, True
        elif keyword == ".ends" and depth:
            depth -= 1
        elif depth == 1 and keyword.startswith("x"):
            unit, count = instance_units(line, where)
            if unit:
                units[unit] += count

    if not found:
        raise InputError(f"no subcircuit {name} in {path}")
    if depth:
        raise InputError(f"subcircuit {name} in {path} has no .ends")
    if not units:
        raise InputError(f"no {MODEL} in subcircuit {name} of {path}")
    return units


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="mim_units",
        description="Check that every MIM unit of a layout has the size its schematic gives.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("spice", help="schematic netlist")
    parser.add_argument("--cell", help="layout cell and subcircuit, by default the single top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        drawn = layout_units(layout, cell)
        written = schematic_units(args.spice, cell.name)
    except InputError as error:
        print(f"mim units: error: {error}", file=sys.stderr)
        return 2

    print(f"mim units: {cell.name}, {sum(drawn.values())} in the layout, "
          f"{sum(written.values())} in the schematic")
    differing = sorted(unit for unit in drawn.keys() | written.keys() if drawn[unit] != written[unit])
    for unit in differing:
        print(f"mim units: {unit[0]} x {unit[1]} nm, layout {drawn[unit]}, schematic {written[unit]}")
    print("mim units: FAIL" if differing else "mim units: PASS")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
