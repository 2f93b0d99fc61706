"""Bit 7's extracted weight change under msb_cell_shrunk against the drawn change of its units."""

import argparse
import math
import sys
from pathlib import Path

from blocks.sc_integrator.bit_weights import NetlistError, unit_farads, weights

BIT = 7
DRAWN_UM = 2.6
SHRUNK_UM = 2.5
TOLERANCE_PCT = 1.0


def bit_weight(path, bit):
    if not path.is_file():
        raise NetlistError(f"no such file: {path}")
    return weights(path.read_text(), [f"B{bit}"])[0][0]


def compare(clean, faulted, bit=BIT, drawn_um=DRAWN_UM, shrunk_um=SHRUNK_UM):
    """(extracted change, drawn change, in farads, and how far the first is off the second in % of it)."""
    drawn = 2 ** bit * (unit_farads(shrunk_um, shrunk_um) - unit_farads(drawn_um, drawn_um))
    if drawn == 0:
        raise NetlistError(f"a unit of {drawn_um} um and one of {shrunk_um} um are alike, so there is no change to compare")
    extracted = faulted - clean
    difference = (extracted / drawn - 1) * 100
    if not math.isfinite(difference):
        raise NetlistError(f"the weights give no finite change ({clean!r}, {faulted!r})")
    return extracted, drawn, difference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cell_shrink")
    parser.add_argument("clean", help="extracted cap_array of the clean build")
    parser.add_argument("faulted", help="extracted cap_array under msb_cell_shrunk")
    parser.add_argument("--bit", type=int, default=BIT)
    parser.add_argument("--drawn-um", type=float, default=DRAWN_UM)
    parser.add_argument("--shrunk-um", type=float, default=SHRUNK_UM)
    parser.add_argument("--tolerance-pct", type=float, default=TOLERANCE_PCT)
    args = parser.parse_args(argv)

    try:
        clean = bit_weight(Path(args.clean), args.bit)
        faulted = bit_weight(Path(args.faulted), args.bit)
        extracted, drawn, difference = compare(clean, faulted, args.bit, args.drawn_um, args.shrunk_um)
    except NetlistError as error:
        print(f"cell shrink: error: {error}", file=sys.stderr)
        return 2

    print(f"extracted_change_fF = {extracted * 1e15:.3f}")
    print(f"drawn_change_fF = {drawn * 1e15:.3f}")
    print(f"difference_pct = {difference:.3f}")
    passed = abs(difference) <= args.tolerance_pct
    print(f"cell shrink: {'PASS' if passed else 'FAIL'} (bit {args.bit}, limit {args.tolerance_pct:g} % of the drawn change)")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
