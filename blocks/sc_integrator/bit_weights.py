"""Static bit weights of the integrator's array from a netlist: units by the kit's MIM model plus
the wiring capacitance that each bit bus has to CTOP. A bus's wiring to SUM is left out, because
the bus returns to VCM in phase 1 while SUM stays on C2, so what it brought in phase 2 goes back."""

import argparse
import re
import sys
from pathlib import Path

# cap_cmim of the kit: 1.5 fF/um2 and 40 aF/um of perimeter
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def unit_farads(width_um, length_um):
    return AREA_F_PER_UM2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def read(text):
    """({(top, bottom): farads of MIM}, {frozenset(nets): farads of wiring}) of one subcircuit."""
    mims, wires = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")) or words[0].upper().startswith("R"):
            continue
        if words[0].upper().startswith("X") and "cap_cmim" in words:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if words.index("cap_cmim") != 3 or "w" not in params or "l" not in params:
                raise NetlistError(f"cannot read the MIM line {line!r}")
            key = (words[1], words[2])
            mims[key] = mims.get(key, 0.0) + unit_farads(number(params["w"]) * 1e6, number(params["l"]) * 1e6)
        elif words[0].upper().startswith("C") and len(words) >= 4:
            key = frozenset(words[1:3])
            wires[key] = wires.get(key, 0.0) + number(words[3])
        else:
            raise NetlistError(f"cannot read the line {line!r}")
    return mims, wires


def weights(text, bits, top="CTOP", summing="SUM", out="OUT"):
    """Farads of each bit and of the feedback capacitor, seen from the summing node in phase 2."""
    mims, wires = read(text)

    def coupling(net, *others):
        return sum(wires.get(frozenset((net, other)), 0.0) for other in others)

    bit_weights = []
    for bit in bits:
        if (top, bit) not in mims:
            raise NetlistError(f"no MIM from {top} to {bit}")
        bit_weights.append(mims[top, bit] + coupling(bit, top))
    if (summing, out) not in mims:
        raise NetlistError(f"no MIM from {summing} to {out}")
    feedback = mims[summing, out] + coupling(out, summing, top)
    return bit_weights, feedback


def linearity(bit_weights, feedback):
    """(largest |coefficient error| in % of full scale, largest |DNL| in LSB, code of that DNL)."""
    codes = 2 ** len(bit_weights)
    coefficient = [sum(w for i, w in enumerate(bit_weights) if code >> i & 1) / feedback for code in range(codes)]
    full_scale = (codes - 1) / codes
    error = max(abs(coefficient[code] - code / codes) for code in range(codes)) / full_scale * 100
    lsb = coefficient[-1] / (codes - 1)
    dnl = [(coefficient[code] - coefficient[code - 1]) / lsb - 1 for code in range(1, codes)]
    worst = max(range(len(dnl)), key=lambda index: (abs(dnl[index]), -index))
    return error, abs(dnl[worst]), worst + 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bit_weights")
    parser.add_argument("netlist", help="netlist of cap_array, drawn or extracted")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise NetlistError(f"no such file: {path}")
        bits = [f"B{bit}" for bit in range(8)]
        bit_weights, feedback = weights(path.read_text(), bits)
        _, wires = read(path.read_text())
    except NetlistError as error:
        print(f"bit weights: error: {error}", file=sys.stderr)
        return 2

    unit = unit_farads(2.6, 2.6)
    print("| bit | units | weight (fF) | wiring to CTOP (fF) | wiring per unit (fF) |")
    print("|---|---|---|---|---|")
    for bit, weight in zip(bits, bit_weights):
        units = 2 ** int(bit[1:])
        extra = wires.get(frozenset((bit, "CTOP")), 0.0)
        print(f"| {bit} | {units} | {weight * 1e15:.3f} | {extra * 1e15:.3f} | {extra / units * 1e15:.4f} |")
    error, dnl, code = linearity(bit_weights, feedback)
    print(f"\nunit_fF = {unit * 1e15:.4f}")
    print(f"feedback_fF = {feedback * 1e15:.2f}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"dnl_abs_lsb = {dnl:.4f} at code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
