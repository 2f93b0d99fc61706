"""benches/range.py on synthetic walks, and benches/range.sp on the integrator's Verilog-A model."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from bench_figures import read_figures

from dalgrid import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from periods import read_points, read_table  # noqa: E402

SCRIPT = BENCHES / "range.py"
DECK = BENCHES / "range.sp"
SETTLE_DECK = BENCHES / "settle.sp"
SETTLE_SCRIPT = BENCHES / "settle.py"
MODEL = ROOT / "views" / "sc_integrator.va"
WRAPPER = ROOT / "views" / "sc_integrator_model.spice"
STEPS_DECK = ROOT / "tests" / "cases" / "model_steps.sp"

FIGURES = ["swing_vpp", "out_high_v", "high_walk_ended", "out_low_v", "low_walk_ended",
           "coef_0v6", "out_min_v", "out_max_v"]
COLUMNS = ["time", "v(out)", "v(vin)", "v(vcm)"]

# the walk: 500 ns periods read 248 ns in, VIN set just after each read point, 25 mV levels
# at code 255
VCM = 0.6
PERIOD = 500e-9
READ = 248e-9
SAMPLE = 1e-9
A_FULL = 255 / 256
STEP = 0.025
USTEP = STEP / A_FULL
LIMIT = 0.01
NAMED_TOLERANCE = 0.005

# the model's array
CU = 10.56e-15
C2 = 256 * CU
C1 = 255 * CU
CP = 0.6e-12
BETA = C2 / (C2 + C1 + CP)


# synthetic walks

def steered_walk(side, levels, transfer, start=VCM):
    """OUT at each read point and VIN - VCM of each period, with the inputs set as the deck
    sets them: the fixed pair at 0.6 V, then each input from OUT as read, the latest pair's
    coefficient and its offset step. transfer(period, out, u) gives OUT after the period."""
    u = [0.0, side * USTEP, -side * USTEP]
    out = [start, start]
    for period in (1, 2):
        out.append(transfer(period, out[-1], u[period]))

    for period in range(3, 3 * levels + 3):
        if period % 3 == 0:
            steps = out[period - 1] - out[period - 2], out[period] - out[period - 1]
            coefficient = -(steps[0] - steps[1]) / (u[period - 2] - u[period - 1])
            offset_step = steps[0] + coefficient * u[period - 2]
        level = period // 3
        target = VCM + side * STEP * (level - 1 if period % 3 == 1 else level)
        u.append((out[period] + offset_step - target) / coefficient)
        out.append(transfer(period, out[period], u[period]))
    return np.array(out), np.array(u)


def walk(side, deviations, reference=A_FULL, offset=0.0, misses=None):
    """OUT at each read point of a walk whose pair at level j reads reference * (1 + deviations[j]).
    The step out to level j runs at that level's coefficient too. Every period adds the offset
    step. misses[j] is added to every period of level j on top, which lands that level
    misses[j] off nominal, because the walk to it is steered by the offset step of level j - 1."""
    levels = len(deviations) - 1
    drift = np.cumsum(misses if misses is not None else np.zeros(levels + 1))

    def transfer(period, out, u):
        level = 0 if period < 3 else period // 3
        return out - reference * (1 + deviations[level]) * u + offset + drift[level]

    return steered_walk(side, levels, transfer, start=VCM + offset)


def write_walk(path, out, u, glitch=None, vin_move=None):
    """A wrdata file of the walk: OUT moves in the first 50 ns of each phase 2, VIN 1 ns after
    each read point, and the file ends 1 ns after the last read point. vin_move (period, volts)
    moves VIN 150 ns into that period's phase 2."""
    count = len(out) - 1
    end = count * PERIOD + READ + SAMPLE
    time = np.arange(0, end + SAMPLE / 2, SAMPLE)

    knots = [0.0]
    values = [out[0]]
    for period in range(count):
        knots += [period * PERIOD + 250e-9, period * PERIOD + 300e-9]
        values += [out[period], out[period + 1]]
    wave = np.interp(time, knots, values)
    if glitch is not None:
        wave[np.argmin(np.abs(time - glitch[0]))] = glitch[1]

    vin_knots, vin_values = [0.0], [VCM]
    for period in range(1, count):
        vin_knots += [period * PERIOD + READ, period * PERIOD + READ + SAMPLE]
        vin_values += [VCM + u[period - 1], VCM + u[period]]
    vin = np.interp(time, vin_knots, vin_values)
    if vin_move is not None:
        period, volts = vin_move
        vin[(time > period * PERIOD + 400e-9) & (time < (period + 1) * PERIOD)] += volts

    columns = np.column_stack([time, wave, vin, np.full_like(time, VCM)])
    np.savetxt(path, columns, fmt="%.10e", header=" ".join(COLUMNS), comments="")
    return path


def levels_and_deviations(out, u):
    """Level and deviation of each pair, worked from the reads the walk was written from."""
    coefficients, levels = [], []
    for first in range(1, len(out) - 2, 3):
        steps = out[first + 1] - out[first], out[first + 2] - out[first + 1]
        coefficients.append(-(steps[0] - steps[1]) / (u[first] - u[first + 1]))
        levels.append(out[first + 2])
    coefficients = np.array(coefficients)
    return np.array(levels), coefficients / coefficients[0] - 1


def crossing(levels, deviations):
    size = np.abs(deviations)
    past = next(index for index in range(1, len(size)) if size[index] > LIMIT)
    share = (LIMIT - size[past - 1]) / (size[past] - size[past - 1])
    return levels[past - 1] + share * (levels[past] - levels[past - 1])


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


def script_figures(folder, high, low, names=FIGURES, options=None, walks=None):
    """Figures of the script on a high and a low walk, each given by its deviations, with
    options of walk and of write_walk by side."""
    options = options or {}
    walks = walks or {}
    folder.mkdir(exist_ok=True)
    paths = [write_walk(folder / f"range_{name}.dat", *walk(side, deviations, **walks.get(name, {})),
                        **options.get(name, {}))
             for name, side, deviations in (("high", 1, high), ("low", -1, low))]
    result = run_script(*paths)
    assert result.returncode == 0, result.stderr
    return read_figures(result.stdout, names), result.stdout


FLAT = [0.0] * 17


# crossings

@pytest.mark.parametrize("inside", [0.0099, -0.0099])
def test_level_just_inside_the_limit_is_passed(tmp_path, inside):
    high = [0.0] * 8 + [inside, 0.03]
    figures, _ = script_figures(tmp_path, high, FLAT)
    levels, deviations = levels_and_deviations(*walk(1, high))
    assert figures["out_high_v"] == pytest.approx(crossing(levels, deviations), abs=2e-6)
    assert levels[8] < figures["out_high_v"] < levels[9]
    assert figures["high_walk_ended"] == 0


@pytest.mark.parametrize("past", [0.0101, -0.0101])
def test_level_just_past_the_limit_ends_the_range(tmp_path, past):
    high = [0.0] * 8 + [past]
    figures, _ = script_figures(tmp_path, high, FLAT)
    levels, deviations = levels_and_deviations(*walk(1, high))
    assert figures["out_high_v"] == pytest.approx(crossing(levels, deviations), abs=2e-6)
    assert levels[7] < figures["out_high_v"] < levels[8]
    # level 7 reads no deviation, so the crossing lies 0.01/0.0101 of the way to level 8
    assert figures["out_high_v"] == pytest.approx(levels[7] + LIMIT / abs(past) * (levels[8] - levels[7]), abs=2e-6)
    assert figures["out_high_v"] > levels[8] - 0.0003


def test_first_crossing_counts_when_the_walk_went_on(tmp_path):
    high = [0.0, 0.0, 0.02, 0.0, 0.0]
    figures, _ = script_figures(tmp_path, high, FLAT)
    levels, _ = levels_and_deviations(*walk(1, high))
    assert figures["out_high_v"] == pytest.approx(levels[1] + 0.5 * (levels[2] - levels[1]), abs=2e-6)


@pytest.mark.parametrize("short", ["high", "low"])
def test_swing_is_twice_the_short_side_either_way(tmp_path, short):
    near = [0.0] * 6 + [0.004, 0.05]
    far = [0.0] * 10 + [0.02]
    high, low = (near, far) if short == "high" else (far, near)
    figures, _ = script_figures(tmp_path, high, low)

    high_limit = crossing(*levels_and_deviations(*walk(1, high)))
    low_limit = crossing(*levels_and_deviations(*walk(-1, low)))
    assert figures["out_high_v"] == pytest.approx(high_limit, abs=2e-6)
    assert figures["out_low_v"] == pytest.approx(low_limit, abs=2e-6)
    distance = min(high_limit - VCM, VCM - low_limit)
    assert figures["swing_vpp"] == pytest.approx(2 * distance, abs=4e-6)
    short_limit = figures[f"out_{short}_v"]
    assert figures["swing_vpp"] == pytest.approx(2 * abs(short_limit - VCM), abs=4e-6)
    assert figures["swing_vpp"] < 2 * abs(figures[f"out_{'low' if short == 'high' else 'high'}_v"] - VCM)


def test_walk_that_ended_inside_gives_its_last_level(tmp_path):
    figures, printed = script_figures(tmp_path, FLAT, [0.0] * 8 + [0.2],
                                      names=FIGURES + ["dev_0v9_pct"])
    levels, _ = levels_and_deviations(*walk(1, FLAT))
    assert figures["out_high_v"] == pytest.approx(levels[-1], abs=2e-6)
    assert figures["out_high_v"] == pytest.approx(VCM + 16 * 0.025, abs=1e-6)
    assert figures["high_walk_ended"] == 1
    assert figures["low_walk_ended"] == 0
    assert figures["dev_0v9_pct"] == pytest.approx(0, abs=1e-6)
    assert "dev_0v3_pct" not in printed


def test_deviation_at_the_named_levels(tmp_path):
    high = [0.0] * 12 + [0.004, 0.0, 0.0]
    low = [0.0] * 12 + [-0.006, 0.0]
    figures, _ = script_figures(tmp_path, high, low, names=FIGURES + ["dev_0v9_pct", "dev_0v3_pct"])
    assert figures["dev_0v9_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["dev_0v3_pct"] == pytest.approx(-0.6, abs=1e-4)
    assert figures["coef_0v6"] == pytest.approx(A_FULL, abs=1e-6)


# the offset and the deviation at 0.9 V and 0.3 V

@pytest.mark.parametrize("offset", [0.0055, -0.0055])
def test_offset_moves_no_level(tmp_path, offset):
    high = [0.0] * 8 + [0.004, 0.03]
    low = [0.0] * 12 + [-0.006, 0.0]
    names = FIGURES + ["dev_0v3_pct"]
    clean, _ = script_figures(tmp_path / "clean", high, low, names=names)
    walks = {"high": {"offset": offset}, "low": {"offset": offset}}
    shifted, _ = script_figures(tmp_path / "shifted", high, low, names=names, walks=walks)
    # The last high level is steered with the coefficient of the one before, 3 % apart, so
    # it lands by 3 % of the offset away from the clean walk's, and out_max_v with it.
    for name in names:
        allowed = 3e-4 if name == "out_max_v" else 1e-4
        assert shifted[name] == pytest.approx(clean[name], abs=allowed), name

    out, _ = walk(-1, FLAT, offset=offset)
    assert out[3] == pytest.approx(VCM + 3 * offset, abs=1e-9)
    assert out[6::3] == pytest.approx(VCM - STEP * np.arange(1, 17), abs=1e-9)


def named_case(side, misses, deviations):
    """High and low deviations and the walk options that land level j of the side named
    misses[j] off nominal (outward positive), with the deviations given on that side."""
    outward = {"high": 1, "low": -1}[side]
    walks = {side: {"misses": outward * np.array(misses)}}
    high, low = (deviations, FLAT) if side == "high" else (FLAT, deviations)
    return high, low, walks


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("miss, reported", [(0.0049, True), (0.0051, False),
                                            (-0.0049, True), (-0.0051, False)])
def test_named_deviation_needs_a_level_within_5_mv(tmp_path, side, miss, reported):
    misses = [0.0] * 17
    misses[12] = miss
    deviations = [0.0] * 12 + [0.0004] + [0.0] * 4
    high, low, walks = named_case(side, misses, deviations)
    name = {"high": "dev_0v9_pct", "low": "dev_0v3_pct"}[side]
    other = {"high": "dev_0v3_pct", "low": "dev_0v9_pct"}[side]

    outward = {"high": 1, "low": -1}[side]
    levels, _ = levels_and_deviations(*walk(outward, deviations, **walks[side]))
    assert outward * (levels[12] - (VCM + outward * 0.3)) == pytest.approx(miss, abs=2e-5)

    figures, printed = script_figures(tmp_path, high, low, names=FIGURES + [other], walks=walks)
    if reported:
        assert read_figures(printed, [name])[name] == pytest.approx(0.04, abs=1e-6)
    else:
        assert f"{name} =" not in printed


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("misses, picked", [
    ({11: 0.021, 12: 0.007}, 11),
    ({11: 0.018, 12: 0.004}, 12),
])
def test_named_deviation_is_at_the_nearest_level(tmp_path, side, misses, picked):
    # levels 11 and 12 lie 4 mV and 7 mV from 0.9 V (0.3 V), the nearer one first or second
    full = [misses.get(level, 0.0) for level in range(17)]
    deviations = [0.0] * 11 + [0.002, 0.004] + [0.0] * 4
    high, low, walks = named_case(side, full, deviations)
    name = {"high": "dev_0v9_pct", "low": "dev_0v3_pct"}[side]
    figures, printed = script_figures(tmp_path, high, low, walks=walks)
    assert read_figures(printed, [name])[name] == pytest.approx(100 * deviations[picked], abs=1e-4)


@pytest.mark.parametrize("side", ["high", "low"])
def test_extremes_are_found_in_either_file(tmp_path, side):
    # a 1 ns spike in phase 2, past both walks
    spike = 0.05 if side == "high" else 1.15
    figures, _ = script_figures(tmp_path, FLAT, FLAT, options={side: {"glitch": (2.3e-6, spike)}})
    if side == "high":
        assert figures["out_min_v"] == pytest.approx(0.05, abs=1e-9)
        assert figures["out_max_v"] == pytest.approx(VCM + 16 * 0.025, abs=1e-6)
    else:
        assert figures["out_max_v"] == pytest.approx(1.15, abs=1e-9)
        assert figures["out_min_v"] == pytest.approx(VCM - 16 * 0.025, abs=1e-6)


# a dead integrator prints a failing swing

@pytest.mark.parametrize("stuck", [0.6, 0.0, 1.2])
def test_dead_integrator_prints_no_swing(tmp_path, stuck):
    paths = []
    for name, side in (("high", 1), ("low", -1)):
        out = np.full(4, stuck)
        paths.append(write_walk(tmp_path / f"range_{name}.dat", out, walk(side, [0.0])[1]))
    result = run_script(*paths)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, FIGURES)
    assert figures["swing_vpp"] == 0
    assert figures["coef_0v6"] == pytest.approx(0, abs=1e-9)
    assert figures["out_high_v"] == figures["out_low_v"] == pytest.approx(stuck, abs=1e-9)


def test_reference_pair_past_the_limit_at_once(tmp_path):
    figures, _ = script_figures(tmp_path, [0.0, 0.5], FLAT)
    levels, _ = levels_and_deviations(*walk(1, [0.0, 0.5]))
    assert figures["out_high_v"] == pytest.approx(levels[0] + 0.02 * (levels[1] - levels[0]), abs=2e-6)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    write_walk(tmp_path / "range_high.dat", *walk(1, FLAT))
    result = run_script(tmp_path / "range_high.dat", tmp_path / "range_low.dat")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_unset_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_folder_from_the_environment(tmp_path):
    write_walk(tmp_path / "range_high.dat", *walk(1, FLAT))
    write_walk(tmp_path / "range_low.dat", *walk(-1, FLAT))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout, FIGURES)["swing_vpp"] == pytest.approx(0.8, abs=1e-5)


def garble(lines, case):
    if case == "bad number":
        return lines[:100] + [lines[100].replace("e-", "o-", 1)] + lines[101:]
    if case == "short row":
        return lines[:100] + [" ".join(lines[100].split()[:3])] + lines[101:]
    if case == "wrong header":
        return [" time v(out) v(vin)"] + lines[1:]
    if case == "columns swapped":
        return [" time v(vin) v(out) v(vcm)"] + lines[1:]
    if case == "no header":
        return lines[1:]
    if case == "empty":
        return []
    if case == "cut inside a level":
        return lines[:int((10 * PERIOD + 400e-9) / SAMPLE)]
    if case == "cut before the reference":
        return lines[:int((2 * PERIOD + 260e-9) / SAMPLE)]
    raise ValueError(case)


@pytest.mark.parametrize("case, message", [
    ("bad number", "cannot read"),
    ("short row", "cannot read"),
    ("wrong header", "header"),
    ("columns swapped", "header"),
    ("no header", "header"),
    ("empty", "is empty"),
    ("cut inside a level", "not the end of a pair"),
    ("cut before the reference", "before the pair at 0.6 V"),
])
@pytest.mark.parametrize("side", ["high", "low"])
def test_garbled_file_fails(tmp_path, case, message, side):
    paths = {name: write_walk(tmp_path / f"range_{name}.dat", *walk(sign, FLAT))
             for name, sign in (("high", 1), ("low", -1))}
    lines = paths[side].read_text().splitlines()
    paths[side].write_text("".join(line + "\n" for line in garble(lines, case)))
    result = run_script(paths["high"], paths["low"])
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_reference_pair_of_the_other_side_fails(tmp_path):
    out, u = walk(1, FLAT)
    high = write_walk(tmp_path / "range_high.dat", out, u)
    low = write_walk(tmp_path / "range_low.dat", out, u)
    result = run_script(high, low)
    assert result.returncode != 0
    assert "the pair at 0.6 V has" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("volts, fails", [(0.0011, True), (-0.0011, True), (0.0009, False)])
@pytest.mark.parametrize("period", [1, 2])
def test_reference_pair_input_within_1_mv(tmp_path, period, volts, fails):
    out, u = walk(-1, FLAT)
    u[period] += volts
    high = write_walk(tmp_path / "range_high.dat", *walk(1, FLAT))
    low = write_walk(tmp_path / "range_low.dat", out, u)
    result = run_script(high, low)
    if fails:
        assert result.returncode != 0
        assert f"period {period}: VIN - VCM is" in result.stderr
        assert result.stdout == ""
    else:
        assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("volts, fails", [(0.0011, True), (-0.0011, True), (0.0009, False), (-0.0009, False)])
def test_input_moving_in_phase_2(tmp_path, volts, fails):
    high = write_walk(tmp_path / "range_high.dat", *walk(1, FLAT), vin_move=(7, volts))
    low = write_walk(tmp_path / "range_low.dat", *walk(-1, FLAT))
    result = run_script(high, low)
    if fails:
        assert result.returncode != 0
        assert "period 7: VIN - VCM moves" in result.stderr
        assert result.stdout == ""
    else:
        assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("share, fails", [(0.99, True), (1.01, False)])
def test_pair_needs_an_input_step(tmp_path, share, fails):
    # the pair of level 2 runs in periods 7 and 8
    out, u = walk(1, FLAT)
    u[8] = u[7] - np.sign(u[7] - u[8]) * share * USTEP / 2
    high = write_walk(tmp_path / "range_high.dat", out, u)
    low = write_walk(tmp_path / "range_low.dat", *walk(-1, FLAT))
    result = run_script(high, low)
    if fails:
        assert result.returncode != 0
        assert "periods 7 and 8" in result.stderr
        assert result.stdout == ""
    else:
        assert result.returncode == 0, result.stderr


# the deck, read without simulating

def test_deck_is_plain_and_writes_both_sides():
    deck = DECK.read_text()
    lines = deck.splitlines()
    assert lines[0].strip() and lines[0][0] not in "*.+"
    assert lines[-1] == ".end"
    assert not any(re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE) for line in lines)
    assert len(re.findall(r"^xdut (.*) sc_integrator$", deck, re.MULTILINE)[0].split()) == 16
    assert re.search(r"^cload out 0 1p$", deck, re.MULTILINE)
    assert re.search(r"^xmirror ibias gate vdd vdd sg13_lv_pmos", deck, re.MULTILINE)
    assert re.search(r"^\.param stop_dev = 0\.01$", deck, re.MULTILINE)
    assert re.search(r"^  tran 1n (\S+) 0 20n$", deck, re.MULTILINE)
    assert re.search(r"^foreach waveform range_high\.dat range_low\.dat$", deck, re.MULTILINE)
    assert re.search(r"^  wrdata \$waveform v\(out\) v\(vin\) v\(vcm\)$", deck, re.MULTILINE)
    assert "set wr_singlescale" in deck and "set wr_vecnames" in deck
    assert re.search(r"^let last_level = 16$", deck, re.MULTILINE)
    assert re.search(r"^vin vin vcm dc 0$", deck, re.MULTILINE)
    assert re.search(r"^    alter vin dc = \$&input$", deck, re.MULTILINE)


def test_deck_prints_no_figures():
    deck = DECK.read_text()
    assert not re.search(r"^\s*(print|echo|meas)\b", deck, re.MULTILINE)


# the Verilog-A model

def summing_error(out, a0, aout, vlow, vhigh, vos=0.0):
    """SUM - VCM that the model's amplifier holds at OUT = VCM + out."""
    level = VCM + out
    clipped = min(max(level, vlow), vhigh)
    return vos - (clipped - VCM) / a0 - (level - clipped) / aout


def transfer(start, u, error, code=255):
    """OUT - VCM after one transfer, from charge conservation on SUM:
    C2 (o2 - o1) = (C2 + Cp) (e(o2) - e(o1)) + C1 e(o2) - k Cu u, solved by bisection."""
    def balance(end):
        return C2 * (end - start) - (C2 + CP) * (error(end) - error(start)) - C1 * error(end) + code * CU * u

    low, high = -1.5, 1.5
    assert balance(low) < 0 < balance(high)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(middle) < 0 else (low, middle)
    return (low + high) / 2


def hand_walk(side, levels, error):
    """OUT at each read point of the range walk, steered as the deck steers it, from a reset
    output with no offset."""
    def step(period, out, u):
        return VCM + transfer(out - VCM, u, error)

    return steered_walk(side, levels, step)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH")
    folder = tmp_path_factory.mktemp("osdi")
    library = folder / "sc_integrator.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(library)], capture_output=True, text=True)
    assert result.returncode == 0 and library.is_file(), result.stdout + result.stderr
    return library


def model_deck(source, osdi, parameters, stop_dev=None):
    """A bench deck on the model at tt, 27 C and 1.2 V, with the OSDI loaded before the netlist is read."""
    text = source.read_text()
    text, count = re.subn(r"(?m)^(xdut .* sc_integrator)$", rf"\1 {parameters}", text)
    assert count == 1
    if stop_dev is not None:
        text, count = re.subn(r"(?m)^\.param stop_dev = \S+$", f".param stop_dev = {stop_dev}", text)
        assert count == 1
    head = [f"{source.name} on the Verilog-A model", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
            ".param vdd=1.2", ".control", f"pre_osdi {osdi}", ".endc", f".include {WRAPPER}"]
    return "\n".join(head + text.splitlines()[1:]) + "\n"


def run_model(folder, source, osdi, parameters, stop_dev=None):
    log = ngspice.run(folder, model_deck(source, osdi, parameters, stop_dev), "run.sp")
    read_figures(log.read_text(), [])
    return folder


def range_run(folder, osdi, parameters, stop_dev=None):
    """The script's figures on the deck's two walks, and the last read period of each walk."""
    run_model(folder, DECK, osdi, parameters, stop_dev)
    result = run_script(folder / "range_high.dat", folder / "range_low.dat")
    assert result.returncode == 0, result.stderr
    names = FIGURES + [name for name in ("dev_0v9_pct", "dev_0v3_pct") if f"{name} =" in result.stdout]
    figures = read_figures(result.stdout, names)
    for name in ("high", "low"):
        table = read_table(folder / f"range_{name}.dat", COLUMNS)
        last = round((table["time"][-1] - READ) / PERIOD - 0.01)
        figures[f"{name}_last_period"] = last
        figures[f"{name}_levels"] = read_points(table["time"], table["v(out)"], last + 1)[3::3]
    return figures


def gain_term(gain):
    """The part of a pair's coefficient that a finite gain takes away."""
    return ((C2 + CP) / C2 + A_FULL / 2) / gain


def hand_walk_near_0v9(error):
    """Level nearest 0.9 V on the high side and its deviation, from the charge equation."""
    levels, deviations = levels_and_deviations(*hand_walk(1, 16, error))
    index = 1 + int(np.argmin(np.abs(levels[1:] - 0.9)))
    assert abs(levels[index] - 0.9) <= NAMED_TOLERANCE
    return levels[index], deviations[index]


def hand_deviation(error):
    return hand_walk_near_0v9(error)[1]


def architecture_deviation(gain, reference_gain=1000):
    """|1/(beta A(V)) - 1/(beta A(0.6))| + k/(512 A(V)) at k = 255."""
    return abs(1 / (BETA * gain) - 1 / (BETA * reference_gain)) + 255 / (512 * gain)


FLAT_GAIN = "a0=1000 aout=1000"
COLLAPSE = "a0=1000 aout=10 vlow=0 vhigh=0.8"


def flat_error(out):
    return summing_error(out, 1000, 1000, 0.3, 0.9)


def collapse_error(out):
    return summing_error(out, 1000, 10, 0.0, 0.8)


@pytest.fixture(scope="module")
def flat_run(osdi, tmp_path_factory):
    return range_run(tmp_path_factory.mktemp("flat"), osdi, FLAT_GAIN)


@pytest.fixture(scope="module")
def offset_run(osdi, tmp_path_factory):
    return range_run(tmp_path_factory.mktemp("offset"), osdi, f"{FLAT_GAIN} vos=5e-3")


@pytest.fixture(scope="module")
def collapse_run(osdi, tmp_path_factory):
    return range_run(tmp_path_factory.mktemp("collapse"), osdi, COLLAPSE)


@pytest.fixture(scope="module")
def collapse_walked_run(osdi, tmp_path_factory):
    return range_run(tmp_path_factory.mktemp("collapse_walked"), osdi, COLLAPSE, stop_dev=0.5)


@pytest.fixture(scope="module")
def model_steps(osdi, tmp_path_factory):
    """OUT - VCM and VIN - VCM at the read points of the steps deck, for each offset."""
    reads = {}
    for vos in (0.0, 3e-3):
        folder = run_model(tmp_path_factory.mktemp("steps"), STEPS_DECK, osdi, f"{FLAT_GAIN} vos={vos}")
        table = read_table(folder / "model_steps.dat", COLUMNS)
        out = read_points(table["time"], table["v(out)"] - table["v(vcm)"], 6)
        u = read_points(table["time"], table["v(vin)"] - table["v(vcm)"], 6)
        reads[vos] = out, u
    return reads


@pytest.mark.parametrize("vos", [0.0, 3e-3])
@pytest.mark.parametrize("period", [1, 2])
def test_model_single_step_meets_the_charge_equation(model_steps, vos, period):
    out, u = model_steps[vos]
    step = out[period + 1] - out[period]
    allowed = 0.05 * A_FULL * abs(u[period]) / (BETA * 1000)

    def error(level):
        return summing_error(level, 1000, 1000, 0.3, 0.9, vos)

    assert step == pytest.approx(transfer(out[period], u[period], error) - out[period], abs=allowed)

    # first order: coefficient a (1 - 1/(beta A)), leak -r o1 / A and the offset's r vos
    first_order = -A_FULL * (1 - 1 / (BETA * 1000)) * u[period] - A_FULL * out[period] / 1000 + A_FULL * vos
    assert step == pytest.approx(first_order, abs=allowed)


@pytest.mark.parametrize("vos", [0.0, 3e-3])
def test_model_pair_meets_the_charge_equation(model_steps, vos):
    out, u = model_steps[vos]
    coefficient = -((out[4] - out[3]) - (out[5] - out[4])) / (u[3] - u[4])
    assert out[3] > 0.29
    assert coefficient == pytest.approx(A_FULL * (1 - gain_term(1000)), abs=0.05 * A_FULL * gain_term(1000))


def test_model_follows_the_code_pins(osdi, tmp_path):
    # code 170 (bits 1, 3, 5 and 7); every unit still joins SUM, so beta and the leak stay
    text = STEPS_DECK.read_text()
    for bit in (0, 2, 4, 6):
        text, count = re.subn(rf"(?m)^(vcode{bit} code{bit} 0) \{{vdd\}}$", r"\1 0", text)
        assert count == 1
    source = tmp_path / "model_steps.sp"
    source.write_text(text)
    run_model(tmp_path, source, osdi, FLAT_GAIN)
    table = read_table(tmp_path / "model_steps.dat", COLUMNS)
    out = read_points(table["time"], table["v(out)"] - table["v(vcm)"], 6)
    u = read_points(table["time"], table["v(vin)"] - table["v(vcm)"], 6)

    allowed = 0.05 * 170 / 256 * 0.2 / (BETA * 1000)
    step = out[2] - out[1]
    assert step == pytest.approx(transfer(out[1], u[1], flat_error, code=170) - out[1], abs=allowed)
    assert step == pytest.approx(0.2 * 170 / 256, rel=0.01)


def test_model_reset_holds_the_offset(model_steps):
    out, _ = model_steps[3e-3]
    assert out[1] == pytest.approx(3e-3 / (1 + 1 / 1000), abs=1e-5)


def test_model_serves_the_settle_bench(osdi, tmp_path):
    run_model(tmp_path, SETTLE_DECK, osdi, FLAT_GAIN)
    result = subprocess.run([sys.executable, str(SETTLE_SCRIPT), str(tmp_path / "settle.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["t_settle_ns", "step_rise_v", "step_fall_v"])
    assert figures["t_settle_ns"] < 100
    assert figures["step_rise_v"] == pytest.approx(0.3 * A_FULL, rel=0.01)
    assert figures["step_fall_v"] == pytest.approx(-0.3 * A_FULL, rel=0.01)


# the range deck on the model

def test_flat_gain_range_covers_the_promise(flat_run):
    assert flat_run["swing_vpp"] >= 0.6
    assert flat_run["high_walk_ended"] == flat_run["low_walk_ended"] == 1
    assert flat_run["high_last_period"] == flat_run["low_last_period"] == 3 * 16 + 3
    assert flat_run["coef_0v6"] == pytest.approx(A_FULL * (1 - gain_term(1000)), abs=0.05 * A_FULL * gain_term(1000))


@pytest.mark.parametrize("vos", [0.0, 5e-3])
def test_levels_land_on_nominal_whatever_the_offset(flat_run, offset_run, vos):
    run = offset_run if vos else flat_run
    for name, side in (("high", 1), ("low", -1)):
        levels = run[f"{name}_levels"]
        assert len(levels) == 17
        assert levels[1:] == pytest.approx(VCM + side * STEP * np.arange(1, 17), abs=2e-3)
        # reset holds vos, and the pair at 0.6 V adds two offset steps
        assert levels[0] == pytest.approx(VCM + 3 * A_FULL * vos, abs=1e-3)
    assert run["high_walk_ended"] == run["low_walk_ended"] == 1
    assert run["swing_vpp"] == pytest.approx(flat_run["swing_vpp"], abs=0.01)


def test_flat_gain_deviation_at_0v9_meets_the_charge_equation(flat_run):
    hand = hand_deviation(flat_error)
    assert abs(hand) < 0.01 * gain_term(1000)
    assert flat_run["dev_0v9_pct"] / 100 == pytest.approx(hand, abs=0.1 * gain_term(1000))


def test_collapse_above_0v8_gives_twice_the_short_side(collapse_run):
    assert collapse_run["swing_vpp"] == pytest.approx(0.4, abs=0.01)
    assert collapse_run["swing_vpp"] == pytest.approx(2 * (collapse_run["out_high_v"] - VCM), abs=1e-5)
    assert collapse_run["out_low_v"] <= 0.3
    assert collapse_run["high_walk_ended"] == 0
    assert "dev_0v9_pct" not in collapse_run

    # the high walk stops after the pair of its first level past 1 %, nominally 0.825 V
    assert collapse_run["high_last_period"] == 3 * 9 + 3
    assert collapse_run["low_last_period"] == 3 * 16 + 3


def test_dead_amplifier_gives_a_failing_swing(osdi, tmp_path):
    figures = range_run(tmp_path, osdi, "gm=1e-12")
    assert figures["swing_vpp"] == 0
    assert figures["coef_0v6"] < 0.01
    assert figures["high_last_period"] == figures["low_last_period"] == 3


def test_collapse_deviation_at_0v9_meets_the_charge_equation(collapse_walked_run):
    level, hand = hand_walk_near_0v9(collapse_error)
    assert hand < -0.1
    assert collapse_walked_run["dev_0v9_pct"] / 100 == pytest.approx(hand, rel=0.1)
    levels = collapse_walked_run["high_levels"]
    assert np.min(np.abs(levels[1:] - level)) < 1e-3


# The budget's formula counts all of C1 in the gain term and adds the leak term, which a
# pair cancels, so it is expected to miss the model on both runs.

@pytest.mark.xfail(strict=False, reason="the model reads -0.00002 % at 0.9 V with A = 1000, the "
                   "architecture's formula 0.0498 % (its k/(512 A) leak term cancels in a pair)")
def test_flat_gain_deviation_at_0v9_meets_the_architecture_formula(flat_run):
    formula = architecture_deviation(1000)
    assert abs(flat_run["dev_0v9_pct"]) / 100 == pytest.approx(formula, rel=0.1)


@pytest.mark.xfail(strict=False, reason="the model reads -14.5 % at the level nearest 0.9 V "
                   "(0.898 V, A = 10 there), the architecture's formula 26.9 % (its gain term "
                   "counts all of C1, and its leak term cancels in a pair)")
def test_collapse_deviation_at_0v9_meets_the_architecture_formula(collapse_walked_run):
    formula = architecture_deviation(10)
    assert abs(collapse_walked_run["dev_0v9_pct"]) / 100 == pytest.approx(formula, rel=0.1)
