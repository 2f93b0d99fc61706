"""Coefficient, DNL and offset of the integrator from the OUT steps of coef_bits or coef_sweep.

    python3 benches/coefficients.py bits|sweep [WAVEFORM]

Without a file it reads the bench's waveform in $SIGNOFF_DIR and leaves codes.csv there.
"""

import os
import sys
from pathlib import Path

import numpy as np

import coef_schedule as schedule
from periods import PERIOD_S, READ_S, BenchError, read_points, read_table

COLUMNS = ["time", "v(out)", "v(vin)"]
CODES = schedule.FULL_CODE + 1
LSB = 1 / CODES

# VIN is read in the middle of phase 2 and must be what the schedule asked for
VIN_READ_S = 375e-9
VIN_TOLERANCE_V = 1e-3

# OUT rings for about 100 ns after CLK falls, and VIN moves at 100 ns, so the hold of C2's
# charge is watched from 150 ns to the read point
HOLD_FROM_S = 150e-9

# printed where a figure has no meaning, such as the DNL of an integrator that does not integrate
NO_FIGURE = 999.0


def steps(table, periods):
    """OUT's step and the input of every period's transfer, from one read to the next."""
    time, out, vin = (table[name] for name in COLUMNS)
    reads = read_points(time, out, len(periods) + 1)
    middle = np.arange(len(periods)) * PERIOD_S + VIN_READ_S
    u = np.interp(middle, time, vin) - schedule.VCM
    for n, period in enumerate(periods):
        if abs(u[n] - period.u) > VIN_TOLERANCE_V:
            raise BenchError(f"period {n}: VIN - VCM is {u[n]:.4f} V, the schedule has {period.u:.4f} V")
    return np.diff(reads), u


def pair(step1, u1, step2, u2):
    """Coefficient and offset step of two transfers at one code with unequal inputs."""
    coefficient = -(step1 - step2) / (u1 - u2)
    return coefficient, step1 + coefficient * u1


def pairs(periods, out_steps, u):
    """{code: (coefficient, offset step)} of each +/- pair in the schedule."""
    found = {}
    for n in range(len(periods) - 1):
        first, second = periods[n], periods[n + 1]
        if first.reset or second.reset or first.code != second.code or first.u != -second.u or first.u <= 0:
            continue
        found[first.code] = pair(out_steps[n], u[n], out_steps[n + 1], u[n + 1])
    return found


def from_bits(coefficients):
    """Every code's coefficient as code 0's plus the weights of its set bits."""
    zero = coefficients[0]
    weights = [coefficients[1 << bit] - zero for bit in range(schedule.BITS)]
    return np.array([zero + sum(weights[bit] for bit in range(schedule.BITS) if code >> bit & 1)
                     for code in range(CODES)]), weights


def error_pct_fs(coefficients):
    """Largest |a(k) - k/256| in % of full scale (a coefficient of 1), and its code."""
    error = np.abs(np.asarray(coefficients) - np.arange(CODES) * LSB)
    worst = int(np.argmax(error))
    return 100 * error[worst], worst


def dnl_abs_lsb(coefficients):
    """Largest |DNL| against the mean step from code 0 to code 255, and its code."""
    coefficients = np.asarray(coefficients)
    lsb = (coefficients[-1] - coefficients[0]) / (CODES - 1)
    if not lsb > 0:
        return NO_FIGURE, -1
    dnl = np.abs(np.diff(coefficients) / lsb - 1)
    worst = int(np.argmax(dnl))
    return float(dnl[worst]), worst + 1


def phase1_move(table, periods):
    """Largest span of OUT in a phase 1 that follows a transfer, reset periods left out."""
    time, out = table["time"], table["v(out)"]
    largest = 0.0
    for n in range(1, len(periods)):
        if periods[n - 1].reset:
            continue
        start, stop = n * PERIOD_S + HOLD_FROM_S, n * PERIOD_S + READ_S
        inside = (time > start) & (time < stop)
        values = np.concatenate((np.interp([start, stop], time, out), out[inside]))
        largest = max(largest, float(values.max() - values.min()))
    return largest


def bits_figures(table):
    periods = schedule.bits_periods()
    out_steps, u = steps(table, periods)
    measured = pairs(periods, out_steps, u)
    if 0 not in measured or schedule.FULL_CODE not in measured:
        raise BenchError("the schedule has no pair at code 0 or at code 255")
    coefficients = {code: value[0] for code, value in measured.items()}
    for n, period in enumerate(periods):
        if not period.reset and period.code not in measured:
            coefficients[period.code] = -(out_steps[n] - measured[0][1]) / u[n]
    missing = [code for code in schedule.BITS_CODES if code not in coefficients]
    if missing:
        raise BenchError(f"the schedule does not measure codes {missing}")

    every, weights = from_bits(coefficients)
    error, error_code = error_pct_fs(every)
    dnl, dnl_code = dnl_abs_lsb(every)
    full, full_offset = measured[schedule.FULL_CODE]
    figures = {
        "error_pct_fs": error,
        "error_worst_code": error_code,
        "dnl_abs_lsb": dnl,
        "dnl_worst_code": dnl_code,
        "offset_mv": 1e3 * full_offset / full if full > 0 else NO_FIGURE,
        "offset_step_mv": 1e3 * measured[0][1],
        "coef_255": full,
        "coef_255_from_bits": every[-1],
    }
    for bit, weight in enumerate(weights):
        figures[f"weight{bit}_lsb"] = weight / LSB
    return figures, every


def sweep_figures(table):
    periods = schedule.sweep_periods()
    out_steps, u = steps(table, periods)
    measured = pairs(periods, out_steps, u)
    if 0 not in measured:
        raise BenchError("the schedule has no pair at code 0")
    zero, offset_step = measured[0]

    every = np.full(CODES, np.nan)
    every[0] = zero
    for n, period in enumerate(periods):
        if not period.reset and period.code != 0:
            every[period.code] = -(out_steps[n] - offset_step) / u[n]
    if np.isnan(every).any():
        raise BenchError(f"the schedule misses codes {np.nonzero(np.isnan(every))[0].tolist()}")

    error, error_code = error_pct_fs(every)
    dnl, dnl_code = dnl_abs_lsb(every)
    return {
        "error_pct_fs": error,
        "error_worst_code": error_code,
        "dnl_abs_lsb": dnl,
        "dnl_worst_code": dnl_code,
        "offset_step_mv": 1e3 * offset_step,
        "coef_255": every[-1],
        "walk_mv": 1e3 * walk(out_steps, periods),
    }, every


def walk(out_steps, periods):
    """Largest drift of OUT over a group of codes: the sum of the group's steps, each group an
    even number of transfers of alternate sign, so the signal steps nearly cancel."""
    largest, total, count = 0.0, 0.0, 0
    for n, period in enumerate(periods + [schedule.reset()]):
        if period.reset:
            if count and count % 2 == 0:
                largest = max(largest, abs(total))
            total, count = 0.0, 0
        elif period.code:
            total += out_steps[n]
            count += 1
    return largest


BENCHES = {"bits": ("coef_bits.dat", bits_figures), "sweep": ("coef_sweep.dat", sweep_figures)}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print("usage: coefficients.py bits|sweep [WAVEFORM]", file=sys.stderr)
        return 2
    data, figures = BENCHES[argv[1]]
    if len(argv) > 2:
        path, folder = Path(argv[2]), None
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = folder / data
    else:
        print("coefficients.py: SIGNOFF_DIR is not set and no file is named", file=sys.stderr)
        return 2

    try:
        table = read_table(path, COLUMNS)
        values, every = figures(table)
    except BenchError as error:
        print(f"coefficients.py: {error}", file=sys.stderr)
        return 1

    values["phase1_move_mv"] = 1e3 * phase1_move(table, schedule.bits_periods() if argv[1] == "bits"
                                                 else schedule.sweep_periods())
    values["out_min_v"] = float(table["v(out)"].min())
    values["out_max_v"] = float(table["v(out)"].max())
    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    if folder is not None:
        (folder / "codes.csv").write_text("code,coefficient\n" + "".join(
            f"{code},{value:.9g}\n" for code, value in enumerate(every)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
