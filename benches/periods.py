"""Clocked benches of the integrator: their waveform files and OUT read once a period."""

from pathlib import Path

import numpy as np

# CLK is low for the first half of each 500 ns period (phase 1) and high for the second.
# OUT is read 2 ns before CLK rises, at the end of phase 1.
PERIOD_S = 500e-9
READ_S = 248e-9


class BenchError(Exception):
    pass


def read_table(path, columns):
    """{column: array} of a wrdata file written with wr_singlescale and wr_vecnames, whose
    header must be exactly the columns given, time first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")

    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    if lines[0].split() != list(columns):
        raise BenchError(f"{path}: header {lines[0].strip()!r} is not {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(columns) or not all(np.isfinite(row)):
            raise BenchError(f"{path}, line {number}: cannot read {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} samples")

    table = dict(zip(columns, np.array(rows).T))
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return table


def read_points(time, wave, count, first=0):
    """The wave at the end of phase 1 of periods first .. first + count - 1."""
    points = (first + np.arange(count)) * PERIOD_S + READ_S
    if count < 1 or points[0] < time[0] or points[-1] > time[-1]:
        raise BenchError(f"the run from {time[0]:.4g} s to {time[-1]:.4g} s does not hold "
                         f"the read points of periods {first} to {first + count - 1}")
    return np.interp(points, time, wave)
