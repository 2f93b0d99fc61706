"""How far a coefficient bench's figures move when reltol is divided by ten.

    python -m blocks.sc_integrator.reltol_check COARSE_RUN FINE_RUN

Each run folder holds the post script's post.log and codes.csv. Every code's coefficient, the
largest |DNL| and the largest error must move by under 0.05 LSB.
"""

import argparse
import sys
from pathlib import Path

from blocks.sc_integrator.coef_agreement import AgreementError, read_codes
from blocks.sc_integrator.mc_report import SampleError

LSB = 1 / 256
LIMIT_LSB = 0.05


def figures(folder, names=("error_pct_fs", "dnl_abs_lsb")):
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            values[words[0]] = float(words[2])
        except ValueError:
            raise SampleError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    return values


def moves(coarse, fine):
    """{what: move in LSB} of the coefficients, the DNL and the error."""
    coarse_codes, fine_codes = (read_codes(Path(folder) / "codes.csv") for folder in (coarse, fine))
    coarse_figures, fine_figures = figures(coarse), figures(fine)
    worst = max(range(len(coarse_codes)), key=lambda code: (abs(coarse_codes[code] - fine_codes[code]), -code))
    return {
        f"coefficient at code {worst}": abs(coarse_codes[worst] - fine_codes[worst]) / LSB,
        "largest |DNL|": abs(coarse_figures["dnl_abs_lsb"] - fine_figures["dnl_abs_lsb"]),
        "largest error": abs(coarse_figures["error_pct_fs"] - fine_figures["error_pct_fs"]) / 100 / LSB,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("coarse")
    parser.add_argument("fine")
    args = parser.parse_args(argv)
    try:
        found = moves(args.coarse, args.fine)
    except (AgreementError, SampleError) as error:
        print(f"reltol_check: {error}", file=sys.stderr)
        return 2
    for what, move in found.items():
        print(f"{what}: moved {move:.4f} LSB")
    passed = all(move < LIMIT_LSB for move in found.values())
    print(f"reltol: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
