"""Parallel transistor fingers of an extracted netlist merged into one instance with m = N.

Magic writes every finger as an instance of its own. Fingers of one model on the same gate, bulk,
drain and source nets (either way round), with the same sizes once drain and source are swapped to
match, are one device to the simulator, and m is the kit subcircuit's own multiplier. MIM units and
everything else are left as they are, because the kit's MIM mismatch does not scale with m.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from dalgrid.netcap import value as spice_number

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 0.19p or 2.68u, or None."""
    try:
        return spice_number(text)
    except ValueError:
        return None


def same(value):
    # nine figures, so that 0.19p and 0.190p or 1.9e-13 give one key
    parsed = number(value)
    return value.lower() if parsed is None else float(f"{parsed:.9g}")


def statements(text, source):
    """(line number, text of one statement, its physical lines) with + continuations joined."""
    current = None
    for count, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{source}:{count}: a continuation line with nothing to continue")
            current[1] += " " + line[1:].strip()
            current[2].append(line)
            continue
        if current is not None:
            yield tuple(current)
        current = [count, line, [line]]
    if current is not None:
        yield tuple(current)


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: list  # (key, text) in the order written

    def value(self, key):
        for name, text in self.parameters:
            if name == key:
                return text
        return None

    def key(self, scope):
        sizes = {name: same(self.value(name)) for name in SIZES}
        ends = sorted([(self.drain, sizes["ad"], sizes["pd"]), (self.source, sizes["as"], sizes["ps"])])
        others = sorted((name, same(text)) for name, text in self.parameters if name not in SIZES + ("m",))
        return (scope, self.model.lower(), self.gate, self.bulk, tuple(ends), sizes["w"], sizes["l"], tuple(others))

    def multiplier(self):
        text = self.value("m")
        return 1.0 if text is None else number(text)


def transistor(words, where):
    """A kit transistor instance from its words, or None for any other X line; a line that
    cannot be read raises NetlistError."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"{where}: an instance with no nets or no subcircuit: {' '.join(words)}")
    model = words[split - 1]
    parameters = []
    for word in words[split:]:
        name, _, text = word.partition("=")
        if not name or not text or "=" in text:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        parameters.append((name.lower(), text))
    if model.lower() not in TRANSISTORS:
        return None

    nets = words[1:split - 1]
    if len(nets) != 4:
        raise NetlistError(f"{where}: {model} takes 4 nets (d g s b), the line gives {len(nets)}")
    device = Transistor(words[0], *nets, model, parameters)
    for name in SIZES:
        text = device.value(name)
        if text is None or number(text) is None:
            raise NetlistError(f"{where}: {words[0]} has no numeric {name}")
    multiplier = device.multiplier()
    if multiplier is None or multiplier <= 0:
        raise NetlistError(f"{where}: {words[0]} has m={device.value('m')}")
    return device


def written(device, multiplier):
    parameters = [(name, text) for name, text in device.parameters if name != "m"]
    count = int(multiplier) if float(multiplier).is_integer() else multiplier
    parameters.append(("m", str(count)))
    words = [device.name, device.drain, device.gate, device.source, device.bulk, device.model]
    return " ".join(words + [f"{name}={text}" for name, text in parameters])


def merge_text(text, source="netlist"):
    """(merged text, transistors before, transistors after)."""
    parsed = []
    scope, opened = "", 0
    for count, line, physical in statements(text, source):
        where = f"{source}:{count}"
        words = line.split()
        head = words[0].lower() if words else ""
        device = None
        if head == ".subckt":
            if opened:
                raise NetlistError(f"{where}: .subckt inside .subckt {scope}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            scope, opened = words[1], count
        elif head == ".ends":
            if not opened:
                raise NetlistError(f"{where}: .ends with no .subckt")
            scope, opened = "", 0
        elif head.startswith("x"):
            device = transistor(words, where)
        elif head.startswith("c") and (len(words) < 4 or number(words[3]) is None):
            raise NetlistError(f"{where}: cannot read the capacitor {line.strip()!r}")
        parsed.append((physical, device, (opened, scope)))
    if opened:
        raise NetlistError(f"{source}:{opened}: .subckt {scope} has no .ends")

    groups = {}
    for index, (_, device, scope) in enumerate(parsed):
        if device is not None:
            groups.setdefault(device.key(scope), []).append(index)

    lines, before, after = [], 0, 0
    first = {members[0]: members for members in groups.values()}
    for index, (physical, device, _) in enumerate(parsed):
        if device is None:
            lines.extend(physical)
            continue
        before += 1
        if index not in first:
            continue
        after += 1
        members = first[index]
        if len(members) == 1:
            lines.extend(physical)
        else:
            lines.append(written(device, sum(parsed[other][1].multiplier() for other in members)))

    if after < before:
        note = f"* parallel fingers merged by dalgrid.extract: {before} transistor instances into {after}"
        lines.insert(1 if lines and lines[0].startswith("*") else 0, note)
    return "\n".join(lines) + "\n", before, after


def merge(source, target):
    try:
        text = Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {source}: {error}") from None
    merged, before, after = merge_text(text, str(source))
    Path(target).write_text(merged)
    return before, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dalgrid.extract",
                                     description="merge parallel transistor fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        before, after = merge(args.source, args.target)
    except NetlistError as error:
        print(f"dalgrid.extract: {error}", file=sys.stderr)
        return 2
    print(f"{args.target}: {before} transistor instances into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
