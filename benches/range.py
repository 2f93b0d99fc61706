"""Output range of the integrator from the two walks of benches/range.sp.

    python3 benches/range.py [HIGH_WAVEFORM LOW_WAVEFORM]

Without files it reads range_high.dat and range_low.dat in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from periods import PERIOD_S, READ_S, BenchError, read_points, read_table

COLUMNS = ["time", "v(out)", "v(vin)", "v(vcm)"]
SIDES = {"high": ("range_high.dat", 1), "low": ("range_low.dat", -1)}

CENTRE_V = 0.6
LIMIT = 0.01
STEP_V = 0.025
USTEP_V = STEP_V * 256 / 255
VIN_TOLERANCE_V = 1e-3

# VIN - VCM is read in the middle of phase 2 and must hold to its end
MIDDLE_S = 375e-9
LATE_S = 495e-9

# the two periods of a pair must differ by at least half a nominal step at the input
MIN_PAIR_INPUT_V = USTEP_V / 2

# deviation at the level nearest 0.9 V (high side) or 0.3 V (low side), if one lies this close
NAMED_LEVELS_V = {"high": 0.9, "low": 0.3}
NAMED_FIGURES = {"high": "dev_0v9_pct", "low": "dev_0v3_pct"}
NAMED_TOLERANCE_V = 0.005

# The deck stops right after the read point that completes a pair, and the stopped
# sample lies before the CLK edge 2 ns later. A file ending anywhere else was cut short.
END_WINDOW_S = 10e-9

# A reference pair reading under this cannot be the integrator at code 255, and the
# deviations from it would mean nothing.
MIN_REFERENCE = 0.01


def reads(table, side):
    """OUT at the read point of every period the walk completed, and VIN - VCM in the
    middle of phase 2 of each period before the last."""
    time = table["time"]
    last = int(np.floor((time[-1] - READ_S) / PERIOD_S + 1e-9))
    if last < 3:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the pair at 0.6 V")
    if last % 3 or time[-1] - (last * PERIOD_S + READ_S) > END_WINDOW_S:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.1f} ns, which is not the end of a pair")

    out = read_points(time, table["v(out)"], last + 1)
    input_wave = table["v(vin)"] - table["v(vcm)"]
    starts = np.arange(last) * PERIOD_S
    u = np.interp(starts + MIDDLE_S, time, input_wave)
    late = np.interp(starts + LATE_S, time, input_wave)
    for period in range(1, last):
        if abs(late[period] - u[period]) > VIN_TOLERANCE_V:
            raise BenchError(f"period {period}: VIN - VCM moves from {u[period]:.4f} V to "
                             f"{late[period]:.4f} V in phase 2")

    # the pair at 0.6 V has fixed inputs, inward first
    for period, sign in ((1, 1), (2, -1)):
        expected = side * sign * USTEP_V
        if abs(u[period] - expected) > VIN_TOLERANCE_V:
            raise BenchError(f"period {period}: VIN - VCM is {u[period]:.4f} V, "
                             f"the pair at 0.6 V has {expected:.4f} V")
    for first in range(1, last - 1, 3):
        if abs(u[first] - u[first + 1]) < MIN_PAIR_INPUT_V:
            raise BenchError(f"periods {first} and {first + 1}: VIN - VCM steps by only "
                             f"{abs(u[first] - u[first + 1]):.4f} V across the pair")
    return out, u


def pairs(out, u):
    """Coefficient and level of each pair: the one at 0.6 V first, then one per level."""
    found = []
    for first in range(1, len(out) - 2, 3):
        step1 = out[first + 1] - out[first]
        step2 = out[first + 2] - out[first + 1]
        coefficient = -(step1 - step2) / (u[first] - u[first + 1])
        found.append((coefficient, out[first + 2]))
    return found


def limit_level(levels, deviations, limit=LIMIT):
    """The level where |deviation| passes the limit, interpolated linearly in deviation
    between the last level inside and the first past, and whether the walk ended first."""
    size = np.abs(deviations)
    for index in range(1, len(levels)):
        if size[index] > limit:
            inside, past = size[index - 1], size[index]
            share = (limit - inside) / (past - inside)
            return levels[index - 1] + share * (levels[index] - levels[index - 1]), False
    return levels[-1], True


def nearest_level(levels, named_v, tolerance=NAMED_TOLERANCE_V):
    """Index of the walked level nearest named_v, the reference pair left out, or None
    where none lies within tolerance."""
    if len(levels) < 2:
        return None
    index = 1 + int(np.argmin(np.abs(np.asarray(levels[1:]) - named_v)))
    return index if abs(levels[index] - named_v) <= tolerance else None


def side_figures(table, name):
    """Reference coefficient, range limit, walk-ended flag and the deviation at the level
    nearest 0.9 V or 0.3 V (None where no level lies within 5 mV of it)."""
    coefficients, levels = np.array(pairs(*reads(table, SIDES[name][1]))).T
    reference = coefficients[0]
    if not reference >= MIN_REFERENCE:
        # nothing to judge, so the range closes at the reference pair's own level
        return reference, levels[0], False, None

    deviations = coefficients / reference - 1
    deviations[0] = 0.0
    level, ended = limit_level(levels, deviations)
    index = nearest_level(levels, NAMED_LEVELS_V[name])
    named = None if index is None else deviations[index]
    return reference, level, ended, named


def figures(high, low):
    values = {}
    references = []
    distances = []
    for name, table in (("high", high), ("low", low)):
        side = SIDES[name][1]
        reference, level, ended, named = side_figures(table, name)
        references.append(reference)
        distances.append(side * (level - CENTRE_V))
        values[f"out_{name}_v"] = level
        values[f"{name}_walk_ended"] = int(ended)
        # a deviation with no level near 0.9 V or 0.3 V is left out, never printed as zero
        if named is not None:
            values[NAMED_FIGURES[name]] = 100 * named

    values = {"swing_vpp": 2 * max(0.0, min(distances)), **values}
    # both walks start with a pair at 0.6 V
    values["coef_0v6"] = float(np.mean(references))
    values["out_min_v"] = min(high["v(out)"].min(), low["v(out)"].min())
    values["out_max_v"] = max(high["v(out)"].max(), low["v(out)"].max())
    return values


def main(argv):
    if len(argv) == 3:
        paths = [Path(argv[1]), Path(argv[2])]
    elif len(argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        paths = [Path(os.environ["SIGNOFF_DIR"]) / SIDES[name][0] for name in ("high", "low")]
    else:
        print("range.py: name both waveforms (high, then low) or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values = figures(*(read_table(path, COLUMNS) for path in paths))
    except BenchError as error:
        print(f"range.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
