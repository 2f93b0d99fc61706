"""coef_sweep with 3 mV added at the OTA's input against the clean sweep: OUT's walk over a group
of codes stays within 0.12 V, and no coefficient moves by more than 0.02 % of full scale.

    python -m blocks.sc_integrator.offset_walk CLEAN_RUN OFFSET_RUN
"""

import argparse
import sys
from pathlib import Path

from blocks.sc_integrator.coef_agreement import AgreementError, read_codes
from blocks.sc_integrator.mc_report import SampleError
from blocks.sc_integrator.reltol_check import figures

LIMIT_PCT_FS = 0.02
LIMIT_WALK_MV = 120.0


def compare(clean, offset):
    """(largest coefficient difference in % FS, its code, the walk of the offset run in mV)."""
    clean_codes, offset_codes = (read_codes(Path(folder) / "codes.csv") for folder in (clean, offset))
    differences = [100 * abs(a - b) for a, b in zip(clean_codes, offset_codes)]
    worst = max(range(len(differences)), key=lambda code: (differences[code], -code))
    walk = figures(offset, ("walk_mv",))["walk_mv"]
    return differences[worst], worst, walk


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("clean")
    parser.add_argument("offset")
    args = parser.parse_args(argv)
    try:
        difference, code, walk = compare(args.clean, args.offset)
    except (AgreementError, SampleError) as error:
        print(f"offset_walk: {error}", file=sys.stderr)
        return 2
    print(f"largest coefficient difference {difference:.4f} % FS at code {code}, against {LIMIT_PCT_FS} % FS")
    print(f"walk of OUT over a group {walk:.1f} mV, against {LIMIT_WALK_MV:.0f} mV")
    passed = difference <= LIMIT_PCT_FS and abs(walk) <= LIMIT_WALK_MV
    print(f"offset walk: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
