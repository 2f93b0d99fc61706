"""coef_sweep against the sum of coef_bits' weights, with the leak of each sweep transfer taken out.

    python -m blocks.sc_integrator.coef_agreement SWEEP_CODES.csv BITS_CODES.csv --gain-db G

A +/- pair reads a(k)(1 - r/(2A)) against a single transfer that ends near VCM, while a
single transfer that ends at OUT = VCM - a u leaks r a u / A more (r = 255/256, A the
open-loop gain). The sweep's positive transfers end away from VCM and its negative ones
near it, so each sweep coefficient moves by +/- a(k) r / (2A) to compare with the pair.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))

import coef_schedule as schedule  # noqa: E402

CODES = 256
R = 255 / 256
LIMIT_PCT_FS = 0.02


class AgreementError(Exception):
    pass


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != ["code", "coefficient"]:
        raise AgreementError(f"{path}: the header is not code,coefficient")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            code, value = int(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise AgreementError(f"{path}:{number}: cannot read {','.join(row)!r}") from None
        if len(row) != 2 or not math.isfinite(value) or code in values:
            raise AgreementError(f"{path}:{number}: cannot read {','.join(row)!r}")
        values[code] = value
    if sorted(values) != list(range(CODES)):
        raise AgreementError(f"{path} does not hold every code from 0 to {CODES - 1} once")
    return [values[code] for code in range(CODES)]


def signs():
    """+1 or -1 for the input of each code's transfer in the sweep, 0 for code 0's pair."""
    found = [0] * CODES
    for period in schedule.sweep_periods():
        if not period.reset and period.code:
            found[period.code] = 1 if period.u > 0 else -1
    return found


def compare(sweep, bits, gain):
    """(largest raw difference, largest after the leak is taken out, its code), in % of full scale."""
    raw = [100 * abs(s - b) for s, b in zip(sweep, bits)]
    leak = R / (2 * gain)
    corrected = [100 * abs(s * (1 + sign * leak) - b) for s, b, sign in zip(sweep, bits, signs())]
    worst = max(range(CODES), key=lambda code: (corrected[code], -code))
    return max(raw), corrected[worst], worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep")
    parser.add_argument("bits")
    parser.add_argument("--gain-db", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        sweep, bits = read_codes(args.sweep), read_codes(args.bits)
        if not args.gain_db > 0:
            raise AgreementError(f"an open-loop gain of {args.gain_db} dB cannot be right")
    except AgreementError as error:
        print(f"coef_agreement: {error}", file=sys.stderr)
        return 2

    gain = 10 ** (args.gain_db / 20)
    raw, corrected, code = compare(sweep, bits, gain)
    print(f"largest difference {raw:.4f} % FS as read, {corrected:.4f} % FS at code {code} with the "
          f"leak r a / (2A) taken out at A = {args.gain_db:.1f} dB, against {LIMIT_PCT_FS} % FS")
    passed = corrected <= LIMIT_PCT_FS
    print(f"coefficient agreement: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
