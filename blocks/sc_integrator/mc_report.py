"""Mismatch samples of coef_bits: the worst sample of each figure with its seed, the offset's
3 sigma, and the spread of bit 7's weight against the kit's MIM mismatch.

    python -m blocks.sc_integrator.mc_report FOLDER [--corner tt]

FOLDER holds one run folder per sample (tt_sample_N), each with the post script's post.log and
the deck run.sp, whose `.option seed=N` names the sample.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ["error_pct_fs", "dnl_abs_lsb", "offset_mv", "weight7_lsb"]

# the kit's cap_cmim: 1 % over the square root of the unit's area in um2
UNIT_UM = 2.6
UNIT_SIGMA_PCT = 1.0 / UNIT_UM
BIT7_UNITS, C2_UNITS = 128, 256
SPREAD_TOLERANCE = 0.25


class SampleError(Exception):
    pass


def hand_spread_pct():
    """Sigma of bit 7's weight against C2, in %, from independent units."""
    return UNIT_SIGMA_PCT * math.sqrt(1 / BIT7_UNITS + 1 / C2_UNITS)


def read_sample(folder):
    post, deck = folder / "post.log", folder / "run.sp"
    for path in (post, deck):
        if not path.is_file():
            raise SampleError(f"{path} is missing")
    seeds = re.findall(r"^\s*\.option\s+seed\s*=\s*(\d+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(seeds) != 1:
        raise SampleError(f"{deck}: {len(seeds)} seed options, expected one")

    values = {}
    for number, line in enumerate(post.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SampleError(f"{post}:{number}: cannot read {line.strip()!r}")
        values[match[1]] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SampleError(f"{post}: no {', '.join(missing)}")
    return int(seeds[0]), values


def read_samples(folder, corner):
    folders = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise SampleError(f"{folder} holds {len(folders)} samples at {corner}, two or more are needed")
    return [read_sample(path) for path in folders]


def worst(samples, name, key=abs):
    """(seed, value) of the sample whose figure is largest by key; the first seed wins a tie."""
    seed, values = max(samples, key=lambda sample: (key(sample[1][name]), -sample[0]))
    return seed, values[name]


def statistics(numbers):
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    return mean, sigma


def report(samples):
    lines = ["| seed | error (% FS) | DNL (LSB) | offset (mV) | bit 7 (LSB) |", "|---|---|---|---|---|"]
    for seed, values in samples:
        lines.append(f"| {seed} | {values['error_pct_fs']:.4f} | {values['dnl_abs_lsb']:.4f} | "
                     f"{values['offset_mv']:.3f} | {values['weight7_lsb']:.4f} |")
    lines.append("")
    for name, unit in (("error_pct_fs", "% FS"), ("dnl_abs_lsb", "LSB"), ("offset_mv", "mV")):
        seed, value = worst(samples, name)
        lines.append(f"worst {name}: {value:.4f} {unit} at seed {seed}")

    mean, sigma = statistics([values["offset_mv"] for _, values in samples])
    lines.append(f"offset: mean {mean:.3f} mV, sigma {sigma:.3f} mV, |mean| + 3 sigma {abs(mean) + 3 * sigma:.3f} mV")

    mean, sigma = statistics([values["weight7_lsb"] for _, values in samples])
    spread, hand = 100 * sigma / mean, hand_spread_pct()
    ratio = spread / hand
    verdict = "PASS" if abs(ratio - 1) <= SPREAD_TOLERANCE else "FAIL"
    lines.append(f"bit 7 against C2: sigma {spread:.4f} % over {len(samples)} samples, "
                 f"by hand {hand:.4f} %, ratio {ratio:.3f}")
    lines.append(f"bit 7 spread: {verdict}")
    return lines, verdict == "PASS"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.folder, args.corner)
    except SampleError as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 2
    lines, passed = report(samples)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
