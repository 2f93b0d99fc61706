"""Settling figures of benches/settle.sp, read from the waveform it leaves in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

DATA = "settle.dat"
COLUMNS = ["time", "v(out)", "v(clk)"]

# band about the final value, as a share of the step
BAND = 1e-3
FINAL_WINDOW_S = 5e-9

# A step under 10 mV cannot be told from a dead integrator, whose flat OUT would
# otherwise sit inside its own zero-width band and read as settled at once.
MIN_STEP_V = 0.01

# The deck runs reset, rising step, reset, falling step, one period each, so the steps
# start at the second and fourth rising edges of CLK (counted from zero).
RISE_EDGE = 1
FALL_EDGE = 3


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Time, OUT and CLK from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")

    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    if lines[0].split() != COLUMNS:
        raise WaveformError(f"{path}: header {lines[0].strip()!r} is not {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(np.isfinite(row)):
            raise WaveformError(f"{path}, line {number}: cannot read {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} samples")

    time, out, clk = np.array(rows).T
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, out, clk


def crossings(time, wave, level, rising):
    """Times at which the wave crosses the level in one direction, by linear interpolation."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def window_mean(time, wave, start, stop):
    """Time-weighted mean of the wave from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return np.trapezoid(values, points) / (stop - start)


def settling_time(time, out, start, stop, band=BAND):
    """Time from start to OUT's last entry into the band about its final value. The final
    value is OUT's mean over the last 5 ns before stop. OUT still outside the band at stop,
    or a step too small to judge, gives the whole phase."""
    final = window_mean(time, out, stop - FINAL_WINDOW_S, stop)
    step = final - np.interp(start, time, out)
    if abs(step) < MIN_STEP_V:
        return stop - start, step

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    error = np.interp(points, time, out) - final
    tolerance = band * abs(step)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last == len(points) - 1:
        return stop - start, step

    # entry between the last sample outside and the first one inside
    edge = np.copysign(tolerance, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return points[last] + share * (points[last + 1] - points[last]) - start, step


def slope(time, out, start, stop, low=0.2, high=0.8):
    """Mean slope in V/s between 20 % and 80 % of the step's travel, zero if OUT misses a level."""
    final = window_mean(time, out, stop - FINAL_WINDOW_S, stop)
    initial = np.interp(start, time, out)
    step = final - initial
    if step == 0:
        return 0.0

    inside = (time >= start) & (time <= stop)
    rising = step > 0
    times = []
    for share in (low, high):
        found = crossings(time[inside], out[inside], initial + share * step, rising)
        if len(found) == 0:
            return 0.0
        times.append(found[0])
    if times[1] <= times[0]:
        return 0.0
    return (high - low) * step / (times[1] - times[0])


def phases(time, clk):
    """Start and end of each phase 2, CLK's rising and falling edges at half its swing."""
    level = (clk.min() + clk.max()) / 2
    if clk.max() - clk.min() < 0.1:
        raise WaveformError("CLK does not switch")
    rises = crossings(time, clk, level, rising=True)
    if len(rises) == 0:
        raise WaveformError("no rising edge of CLK")
    falls = crossings(time, clk, level, rising=False)

    spans = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            spans.append((rise, later[0]))
    return spans


def figures(time, out, clk):
    spans = phases(time, clk)
    if len(spans) <= max(RISE_EDGE, FALL_EDGE):
        raise WaveformError(f"the run is too short: it holds {len(spans)} whole phases 2, "
                            f"the steps need {max(RISE_EDGE, FALL_EDGE) + 1}")

    rise, rise_step = settling_time(time, out, *spans[RISE_EDGE])
    fall, fall_step = settling_time(time, out, *spans[FALL_EDGE])
    return {
        "t_settle_ns": max(rise, fall) * 1e9,
        "t_rise_ns": rise * 1e9,
        "t_fall_ns": fall * 1e9,
        "step_rise_v": rise_step,
        "step_fall_v": fall_step,
        "out_min_v": out.min(),
        "out_max_v": out.max(),
        "fall_slope_v_per_us": abs(slope(time, out, *spans[FALL_EDGE])) / 1e6,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("settle.py: SIGNOFF_DIR is not set and no file is named", file=sys.stderr)
        return 2

    try:
        values = figures(*read_waveform(path))
    except WaveformError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
