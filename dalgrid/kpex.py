"""klayout-pex as the second extraction: a flat copy of the layout for it, and its netlist wrapped for ngspice."""

import argparse
import re
import sys
from pathlib import Path

from dalgrid import extract

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TRANSISTOR_SIZES = ("w", "l", "ad", "as", "pd", "ps")
TRANSISTOR_OPTIONAL = ("ng", "m")
RESISTOR_PARAMETERS = ("w", "l", "ps", "b", "m")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[fpnumkgt])?", re.IGNORECASE)
VERSION = re.compile(r"created by KLayout-PEX (\S+)", re.IGNORECASE)


class KpexError(Exception):
    pass


# flat copy

def flatten(source, target, cell_name=None):
    """Write the one cell, flattened, to target and return (cell name, shape count).

    klayout-pex drops a MIM unit whose bottom plate is split by a via stack's Metal5 in a child
    cell (cap_cmim btmmetal is 2), so we give it a flat copy of the layout."""
    try:
        import klayout.db as db
    except ImportError:
        import pya as db

    if not Path(source).is_file():
        raise KpexError(f"no such file: {source}")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise KpexError(f"cannot read {source} as GDS ({str(error).splitlines()[0]})") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise KpexError(f"{source} has {len(tops)} top cells ({names}), name the one to flatten")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KpexError(f"no cell named {cell_name} in {source}")

    cell.flatten(-1, True)
    for other in [item.cell_index() for item in layout.each_cell() if item.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)
    shapes = sum(cell.shapes(layer).size() for layer in layout.layer_indexes())

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return cell.name, shapes


# netlist wrapper

def statements(text, source):
    """(line number, words) of each statement, + continuations joined."""
    try:
        for count, line, _ in extract.statements(text, source):
            yield count, line.split()
    except extract.NetlistError as error:
        raise KpexError(str(error)) from None


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KpexError(f"cannot read {path}: {error}") from None


def schematic_ports(text, source, name=None):
    """(name, ports) of the schematic's subcircuit: the one named name, else its only one."""
    found = [(words[1], words[2:]) for _, words in statements(text, source)
             if len(words) > 1 and words[0].lower() == ".subckt"]
    named = [item for item in found if name is not None and item[0].lower() == name.lower()]
    if named:
        return named[0]
    if len(found) != 1:
        listed = ", ".join(item[0] for item in found) or "none"
        raise KpexError(f"{source}: cannot tell the top subcircuit ({listed})")
    return found[0]


def parameters(words, where, allowed, required):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in allowed or not NUMBER.fullmatch(value):
            raise KpexError(f"{where}: cannot use the parameter {word!r}")
        values[key] = value
    missing = [key for key in required if key not in values]
    if missing:
        raise KpexError(f"{where}: no {', '.join(missing)}")
    return values


class Reader:
    """The one subcircuit of a klayout-pex netlist, as (instance, nets, model and parameters) records."""

    def __init__(self, source):
        self.source = source
        self.names = {}
        self.counts = {"nmos": 0, "pmos": 0, "cap_cmim": 0, "rppd": 0, "C": 0}

    def net(self, word, where):
        # KLayout writes unnamed nets as \$12, escaped because a bare $ after a blank starts a comment
        # in ngspice. We write kpex_12 instead, so that no later tool has to keep the escape.
        if word in self.names:
            return self.names[word]
        if word.startswith("\\$") and word[2:].isdigit():
            name = f"kpex_{word[2:]}"
        elif "$" in word or "\\" in word:
            raise KpexError(f"{where}: cannot read the net name {word!r}")
        else:
            name = word
        self.names[word] = name
        return name

    def device(self, words, where):
        head = words[0]
        if head[0] in "Cc":
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                raise KpexError(f"{where}: cannot read the capacitor {' '.join(words)!r}")
            self.counts["C"] += 1
            return [(head, [self.net(word, where) for word in words[1:3]], words[3])]
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model = words[split - 1].lower() if split > 2 and head[0] in "Xx" else None
        if model not in TRANSISTORS | {"cap_cmim", "rppd"}:
            raise KpexError(f"{where}: unknown device {' '.join(words)!r}")
        nets = [self.net(word, where) for word in words[1:split - 1]]
        settings = words[split:]
        number = re.sub(r"\W", "", head[1:])

        if model in TRANSISTORS:
            if len(nets) != 4:
                raise KpexError(f"{where}: {model} takes 4 nets (d g s b), the line gives {len(nets)}")
            values = parameters(settings, where, TRANSISTOR_SIZES + TRANSISTOR_OPTIONAL, TRANSISTOR_SIZES)
            self.counts[model[-4:]] += 1
            written = " ".join(f"{key}={values[key]}" for key in TRANSISTOR_SIZES + TRANSISTOR_OPTIONAL if key in values)
            return [(f"XM{number}", nets, f"{model} {written}")]

        if model == "cap_cmim":
            if len(nets) != 2:
                raise KpexError(f"{where}: cap_cmim takes 2 nets, the line gives {len(nets)}")
            values = parameters(settings, where, ("w", "l", "m"), ("w", "l"))
            # m units become m instances, because the kit draws the mismatch once per cap_cmim instance
            units = values.get("m", "1")
            if not re.fullmatch(r"\d+(\.0*)?", units) or float(units) < 1:
                raise KpexError(f"{where}: cap_cmim with m={units}")
            units = int(float(units))
            self.counts["cap_cmim"] += units
            names = [f"XC{number}"] if units == 1 else [f"XC{number}_{unit}" for unit in range(1, units + 1)]
            return [(name, nets, f"cap_cmim l={values['l']} w={values['w']}") for name in names]

        if len(nets) != 3:
            raise KpexError(f"{where}: rppd takes 3 nets (1 2 bn), the line gives {len(nets)}")
        values = parameters(settings, where, RESISTOR_PARAMETERS, ("w", "l"))
        self.counts["rppd"] += 1
        written = " ".join(f"{key}={values[key]}" for key in RESISTOR_PARAMETERS if key in values)
        return [(f"XR{number}", nets, f"rppd {written}")]

    def read(self, text):
        """(cell, ports, records, klayout-pex version)."""
        version = VERSION.search(text)
        cell, ports, records, state = None, None, [], "before"
        for count, words in statements(text, self.source):
            where = f"{self.source}:{count}"
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if state != "before" or len(words) < 2:
                    raise KpexError(f"{where}: expected exactly one .subckt")
                cell, state = words[1], "inside"
                ports = [self.net(word, where) for word in words[2:]]
            elif head == ".ends":
                if state != "inside":
                    raise KpexError(f"{where}: .ends with no .subckt")
                state = "after"
            elif head == ".end" and state != "inside":
                continue
            elif state != "inside":
                raise KpexError(f"{where}: {words[0]} outside the subcircuit")
            else:
                records.extend(self.device(words, where))
        if state != "after":
            raise KpexError(f"{self.source}: no complete .subckt")

        renamed = list(self.names.values())
        instances = [record[0].lower() for record in records]
        for kind, names in (("net", [name.lower() for name in renamed]), ("instance", instances)):
            if len(set(names)) != len(names):
                twice = sorted({name for name in names if names.count(name) > 1})
                raise KpexError(f"{self.source}: {kind} names clash once renamed ({', '.join(twice[:5])})")
        return cell, ports, records, version.group(1) if version else "unknown"


def wrap_text(kpex_text, schematic_text, kpex_source="klayout-pex netlist", schematic_source="schematic"):
    """(wrapped netlist, counts) for one klayout-pex netlist and its schematic."""
    reader = Reader(kpex_source)
    cell, ports, records, version = reader.read(kpex_text)
    name, wanted = schematic_ports(schematic_text, schematic_source, cell)

    # schematic ports in the schematic's spelling, every other port internal
    spelling = {port.lower(): port for port in wanted}
    if len(spelling) != len(wanted):
        raise KpexError(f"{schematic_source}: a port of {name} is listed twice")
    extracted = {port.lower(): port for port in ports}
    missing = [port for port in wanted if port.lower() not in extracted]
    if missing:
        raise KpexError(f"{kpex_source}: no port {', '.join(missing)} of the schematic {name}")
    internal = [port for port in ports if port.lower() not in spelling]
    rename = {extracted[key]: port for key, port in spelling.items()}

    lines = [f"* {name}, extracted by klayout-pex {version}, wrapped by dalgrid.kpex",
             f"* klayout-pex ports made internal: {' '.join(internal) or 'none'}",
             f".subckt {name} {' '.join(wanted)}"]
    for instance, nets, rest in records:
        lines.append(" ".join([instance, *(rename.get(net, net) for net in nets), rest]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", dict(reader.counts, internal=len(internal))


def wrap(kpex_path, schematic_path, target):
    text, counts = wrap_text(read(kpex_path), read(schematic_path), str(kpex_path), str(schematic_path))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dalgrid.kpex",
                                     description="klayout-pex input and output for the second extraction")
    steps = parser.add_subparsers(dest="step", required=True)
    flat = steps.add_parser("flatten", help="flatten one cell of a GDS for klayout-pex")
    flat.add_argument("source")
    flat.add_argument("target")
    flat.add_argument("--cell", help="cell to flatten, by default the single top cell")
    wrapped = steps.add_parser("wrap", help="a klayout-pex netlist with the schematic's ports and the kit's subcircuits")
    wrapped.add_argument("kpex")
    wrapped.add_argument("schematic")
    wrapped.add_argument("target")
    args = parser.parse_args(argv)

    try:
        if args.step == "flatten":
            name, shapes = flatten(args.source, args.target, args.cell)
            print(f"{args.target}: {name}, {shapes} shapes")
        else:
            counts = wrap(args.kpex, args.schematic, args.target)
            print(f"{args.target}: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()))
    except KpexError as error:
        print(f"dalgrid.kpex: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
