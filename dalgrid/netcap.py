"""Wiring capacitance of named nets in a flat extracted netlist, in fF.

    python -m dalgrid.netcap NETLIST NET [NET ...] [--ground NET ...] [--pair A,B ...]
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RAILS = ("vss", "vdd", "0")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# nets of a device line by its first letter, two for any letter not listed
TERMINALS = {"m": 4, "q": 3, "j": 3, "z": 3, "e": 4, "g": 4, "s": 4, "k": 0}


class NetcapError(Exception):
    pass


def value(text):
    """A SPICE number such as 1.2f, 3e-15 or 0.5pF; letters after the scale are ignored, as in ngspice."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def statements(path):
    """(line number, text) of every statement, continuation lines joined and comments left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetcapError(f"cannot read {path} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise NetcapError(f"cannot read {path} (not a text file)") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetcapError(f"{path}:{number}: continuation line with nothing before it")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:]}")
            continue
        found.append((number, line))
    return found


def device_nets(words):
    letter = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if letter == "x":
        return positional[:-1]
    return positional[:TERMINALS.get(letter, 2)]


class Netlist:
    def __init__(self, path):
        self.path = path
        self.spelling = {}
        self.coupling = defaultdict(lambda: defaultdict(float))
        subcircuits = 0
        for number, line in statements(path):
            words = line.split()
            if words[0].startswith("."):
                if words[0].lower() == ".subckt":
                    subcircuits += 1
                    if subcircuits > 1:
                        raise NetcapError(f"{path}:{number}: a second .subckt, only a flat netlist can be read")
                continue
            if words[0][0].lower() == "c":
                self.capacitor(number, words)
            else:
                self.note(device_nets(words))

    def note(self, nets):
        for net in nets:
            self.spelling.setdefault(net.lower(), net)

    def capacitor(self, number, words):
        where = f"{self.path}:{number}"
        if len(words) < 4:
            raise NetcapError(f"{where}: no value in {' '.join(words)!r}")
        ends, rest = words[1:3], words[3:]
        self.note(ends)
        try:
            farad = value(rest[0])
        except ValueError:
            # a MIM capacitor from an LVS netlist is written as C$1 a b cap_cmim w=... l=...,
            # a device rather than wiring, so it is passed over like Magic's X lines
            if re.fullmatch(r"[a-z_]\w*", rest[0], re.IGNORECASE) and len(rest) > 1 \
                    and all("=" in word for word in rest[1:]):
                return
            raise NetcapError(f"{where}: cannot read the value {rest[0]!r} of {words[0]}") from None
        for word in rest[1:]:
            name, _, text = word.partition("=")
            if name.lower() == "m":
                try:
                    farad *= value(text)
                except ValueError:
                    raise NetcapError(f"{where}: cannot read {word!r} of {words[0]}") from None
        first, second = (net.lower() for net in ends)
        if first == second:
            return
        self.coupling[first][second] += farad
        self.coupling[second][first] += farad

    def similar(self, key):
        shape = re.sub(r"[/._]", "_", key)
        return sorted(name for folded, name in self.spelling.items() if re.sub(r"[/._]", "_", folded) == shape)

    def figures(self, net, rails):
        """(total, to rails, largest coupling, its net) in farad, the net None if there is none."""
        key = net.lower()
        if key not in self.spelling:
            hint = self.similar(key)
            hint = f" (similar: {', '.join(hint)})" if hint else ""
            raise NetcapError(f"net {net} is in no C or device line of {self.path}{hint}")
        others = self.coupling.get(key, {})
        total = sum(others.values())
        to_rails = sum(farad for other, farad in others.items() if other in rails)
        signals = sorted(other for other in others if other not in rails)
        largest = max(signals, key=lambda other: others[other], default=None)
        if largest is None:
            return total, to_rails, 0.0, None
        return total, to_rails, others[largest], self.spelling[largest]


    def between(self, first, second):
        """Coupling in farad between two nets, each of which must be in the netlist."""
        for net in (first, second):
            self.figures(net, ())
        return self.coupling.get(first.lower(), {}).get(second.lower(), 0.0)


def pair(text):
    nets = text.split(",")
    if len(nets) != 2 or not all(nets) or nets[0].lower() == nets[1].lower():
        raise argparse.ArgumentTypeError(f"{text!r} is not two nets A,B")
    return tuple(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dalgrid.netcap", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", metavar="NET")
    parser.add_argument("--ground", action="append", default=[], metavar="NET",
                        help="a further supply or ground net besides VSS, VDD and 0 (repeatable)")
    parser.add_argument("--pair", action="append", default=[], type=pair, metavar="A,B",
                        help="also print the coupling between two nets (repeatable)")
    args = parser.parse_args(argv)
    rails = set(RAILS) | {net.lower() for net in args.ground}
    try:
        netlist = Netlist(args.netlist)
        rows = [(net, *netlist.figures(net, rails)) for net in args.nets]
        pairs = [(first, second, netlist.between(first, second)) for first, second in args.pair]
    except NetcapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 2

    lines = [("net", "total fF", "to rails fF", "largest coupling fF", "to net")]
    for net, total, to_rails, largest, other in rows:
        lines.append((net, f"{total * 1e15:.3f}", f"{to_rails * 1e15:.3f}",
                      f"{largest * 1e15:.3f}" if other else "-", other or "-"))
    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    for line in lines:
        cells = [line[0].ljust(widths[0])] + [line[column].rjust(widths[column]) for column in (1, 2, 3)]
        print("  ".join(cells + [line[4]]))
    print(f"rails: {', '.join(sorted(netlist.spelling.get(rail, rail) for rail in rails))}")
    for first, second, farad in pairs:
        print(f"{first} to {second}: {farad * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
