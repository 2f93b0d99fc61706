"""benches/settle.py on synthetic waveforms with hand-worked settling times, and the two integrator decks."""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from bench_figures import BenchOutputError, read_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"
CONFIG = ROOT / "signoff" / "sc_integrator.toml"

spec = importlib.util.spec_from_file_location("settle", SCRIPT)
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

FIGURES = ["t_settle_ns", "t_rise_ns", "t_fall_ns", "step_rise_v", "step_fall_v",
           "out_min_v", "out_max_v", "fall_slope_v_per_us"]

# the deck's schedule: 500 ns periods, CLK high from 250 ns, reset, rise, reset, fall
VDD = 1.2
VCM = 0.6
STEP = 0.3
PERIOD = 500e-9
EDGE = 0.2e-9
RISE_AT = 750.1e-9
FALL_AT = 1750.1e-9
PHASE = 250e-9
RESET_AT = 1020e-9
SAMPLE = 0.1e-9
END = 2020e-9


def clock(time, end=END):
    points, levels = [0.0], [0.0]
    start = PERIOD / 2
    while start < end:
        points += [start, start + EDGE, start + PHASE, start + PHASE + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
        start += PERIOD
    return np.interp(time, points, levels)


def first_order(tau):
    # The error is cut to zero 240 ns into the phase, where it is under a quarter of the
    # band for every tau used here, so the final value is exactly the asymptote.
    return lambda s: np.where(s < 240e-9, np.exp(-s / tau), 0.0)


def waveform(rise, fall, end=END):
    """OUT for the deck's schedule, where rise and fall give the remaining error as a share of
    the step against time from the step's CLK edge."""
    time = np.arange(0, end + SAMPLE / 2, SAMPLE)
    out = np.full_like(time, VCM)

    rising = (time >= RISE_AT) & (time <= RISE_AT + PHASE)
    out[rising] = VCM + STEP * (1 - rise(time[rising] - RISE_AT))
    held = (time > RISE_AT + PHASE) & (time < RESET_AT)
    out[held] = out[rising][-1]

    falling = (time >= FALL_AT) & (time <= FALL_AT + PHASE)
    out[falling] = VCM - STEP * (1 - fall(time[falling] - FALL_AT))
    out[time > FALL_AT + PHASE] = out[falling][-1]
    return time, out, clock(time, end)


def write(folder, time, out, clk, name="settle.dat"):
    path = folder / name
    with open(path, "w") as data:
        data.write(" time            v(out)          v(clk)\n")
        for row in zip(time, out, clk):
            data.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def run_script(folder, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(folder, *wave):
    write(folder, *wave)
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    return read_figures(result.stdout, FIGURES)


# first-order steps: the error left is step * exp(-t / tau), which meets 0.1 % of the step
# at t = tau ln(1000), so tau = 10 ns settles at 69.08 ns and tau = 20 ns at 138.16 ns

@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_first_order_steps_of_both_signs(tmp_path, tau):
    figures = figures_of(tmp_path, *waveform(first_order(tau), first_order(tau)))
    hand_ns = tau * math.log(1000) * 1e9
    assert figures["t_rise_ns"] == pytest.approx(hand_ns, abs=0.05)
    assert figures["t_fall_ns"] == pytest.approx(hand_ns, abs=0.05)
    assert figures["t_settle_ns"] == pytest.approx(hand_ns, abs=0.05)
    assert figures["step_rise_v"] == pytest.approx(STEP, abs=1e-6)
    assert figures["step_fall_v"] == pytest.approx(-STEP, abs=1e-6)
    assert figures["out_min_v"] == pytest.approx(VCM - STEP, abs=1e-6)
    assert figures["out_max_v"] == pytest.approx(VCM + STEP, abs=1e-6)


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 15e-9), (15e-9, 10e-9)])
def test_worse_sign_is_reported_either_way(tmp_path, rise_tau, fall_tau):
    figures = figures_of(tmp_path, *waveform(first_order(rise_tau), first_order(fall_tau)))
    rise_ns, fall_ns = (tau * math.log(1000) * 1e9 for tau in (rise_tau, fall_tau))
    assert figures["t_rise_ns"] == pytest.approx(rise_ns, abs=0.05)
    assert figures["t_fall_ns"] == pytest.approx(fall_ns, abs=0.05)
    assert figures["t_settle_ns"] == pytest.approx(max(rise_ns, fall_ns), abs=0.05)


@pytest.mark.parametrize("target_ns", [199.5, 200.5])
def test_just_either_side_of_the_limit(tmp_path, target_ns):
    tau = target_ns * 1e-9 / math.log(1000)
    figures = figures_of(tmp_path, *waveform(first_order(tau), first_order(10e-9)))
    assert figures["t_settle_ns"] == pytest.approx(target_ns, abs=0.05)
    assert (figures["t_settle_ns"] > 200) == (target_ns > 200)


def test_ringing_step_is_timed_from_its_last_ring(tmp_path):
    tau, ring = 20e-9, 20e-9

    def ringing(s):
        return np.exp(-s / tau) * np.cos(2 * math.pi * s / ring)

    # last time past the band on a 1 ps grid, against the script's interpolation at 0.1 ns
    dense = np.arange(0, PHASE, 1e-12)
    last_ns = dense[np.nonzero(np.abs(ringing(dense)) > 1e-3)[0][-1]] * 1e9
    assert 120 < last_ns < tau * math.log(1000) * 1e9

    figures = figures_of(tmp_path, *waveform(ringing, first_order(10e-9)))
    assert figures["t_rise_ns"] == pytest.approx(last_ns, abs=0.05)
    assert figures["t_settle_ns"] == pytest.approx(last_ns, abs=0.05)
    assert figures["out_max_v"] > VCM + STEP * 1.5


@pytest.mark.parametrize("fall", [
    lambda s: 1 - s / 300e-9,
    lambda s: np.exp(-s / 10e-9) + 0.05 * np.sin(2 * math.pi * s / 30e-9),
], ids=["slewing", "oscillating"])
def test_step_that_never_settles_takes_the_whole_phase(tmp_path, fall):
    figures = figures_of(tmp_path, *waveform(first_order(10e-9), fall))
    assert figures["t_fall_ns"] == pytest.approx(PHASE * 1e9, abs=0.01)
    assert figures["t_settle_ns"] == pytest.approx(PHASE * 1e9, abs=0.01)
    assert figures["t_settle_ns"] > 200


@pytest.mark.parametrize("size, judged", [(0.009, False), (0.011, True)])
def test_step_just_either_side_of_the_smallest(size, judged):
    time = np.arange(0, 300e-9, SAMPLE)
    out = VCM + size * (1 - first_order(10e-9)(np.maximum(time - 20e-9, 0)))
    out[time < 20e-9] = VCM
    settled, step = settle.settling_time(time, out, 20e-9, 270e-9)
    assert step == pytest.approx(size, rel=1e-6)
    hand = 10e-9 * math.log(1000) if judged else 250e-9
    assert settled == pytest.approx(hand, abs=0.05e-9)


def test_flat_output_takes_the_whole_phase():
    time = np.arange(0, 300e-9, SAMPLE)
    settled, step = settle.settling_time(time, np.full_like(time, VCM), 20e-9, 270e-9)
    assert step == pytest.approx(0, abs=1e-12)
    assert settled == pytest.approx(250e-9)


# falling slope between 20 % and 80 % of the travel

def test_slope_of_a_linear_fall(tmp_path):
    def ramp(s):
        return np.where(s < 30e-9, s / 30e-9, 1.0)

    figures = figures_of(tmp_path, *waveform(first_order(10e-9), lambda s: 1 - ramp(s)))
    assert figures["fall_slope_v_per_us"] == pytest.approx(STEP / 30e-9 / 1e6, rel=1e-3)


def test_slope_of_a_first_order_fall(tmp_path):
    # 20 % at tau ln(1/0.8), 80 % at tau ln(1/0.2), so 60 % of the step in tau ln(4)
    tau = 10e-9
    figures = figures_of(tmp_path, *waveform(first_order(tau), first_order(tau)))
    hand = 0.6 * STEP / (tau * math.log(4)) / 1e6
    assert figures["fall_slope_v_per_us"] == pytest.approx(hand, rel=1e-3)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_unset_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def garble(lines, case):
    if case == "empty":
        return []
    if case == "header only":
        return lines[:1]
    if case == "columns swapped":
        return [" time v(clk) v(out)"] + lines[1:]
    if case == "no header":
        return lines[1:]
    if case == "bad number":
        return lines[:100] + [lines[100].replace("e-", "o-", 1)] + lines[101:]
    if case == "short row":
        return lines[:100] + [" ".join(lines[100].split()[:2])] + lines[101:]
    if case == "nan":
        return lines[:100] + [lines[100].split()[0] + " nan 0.0"] + lines[101:]
    if case == "time reversed":
        return lines[:100] + [lines[101], lines[100]] + lines[102:]
    if case == "cut short":
        return lines[:int(1900e-9 / SAMPLE)]
    raise ValueError(case)


@pytest.mark.parametrize("case, message", [
    ("empty", "is empty"),
    ("header only", "holds 0 samples"),
    ("columns swapped", "header"),
    ("no header", "header"),
    ("bad number", "cannot read"),
    ("short row", "cannot read"),
    ("nan", "cannot read"),
    ("time reversed", "does not increase"),
    ("cut short", "too short"),
])
def test_garbled_file_fails(tmp_path, case, message):
    path = write(tmp_path, *waveform(first_order(10e-9), first_order(10e-9)))
    path.write_text("".join(line + "\n" for line in garble(path.read_text().splitlines(), case)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("level, message", [("flat", "does not switch"), ("falls only", "no rising edge")])
def test_clock_without_a_rising_edge_fails(tmp_path, level, message):
    time, out, _ = waveform(first_order(10e-9), first_order(10e-9))
    clk = np.zeros_like(time) if level == "flat" else np.where(time < 100e-9, VDD, 0.0)
    write(tmp_path, time, out, clk)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_reader_of_the_printed_figures_refuses_a_missing_one(tmp_path):
    write(tmp_path, *waveform(first_order(10e-9), first_order(10e-9)))
    printed = run_script(tmp_path).stdout
    with pytest.raises(BenchOutputError, match="t_fall_ns is not printed"):
        read_figures(re.sub(r"t_fall_ns = .*\n", "", printed), FIGURES)


# the decks, read without simulating

BENCHES = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}


@pytest.mark.parametrize("name", ["settle", "supply"])
def test_deck_is_listed_and_plain(name):
    bench = BENCHES[name]
    deck = (ROOT / bench["deck"]).read_text()
    lines = deck.splitlines()
    assert lines[0].strip() and lines[0][0] not in "*.+"
    assert not any(re.match(r"\s*\.lib\b", line, re.IGNORECASE) for line in lines)
    assert re.search(r"^vsupply vdd 0 \{vdd\}$", deck, re.MULTILINE)
    assert len(re.findall(r"^xdut (.*) sc_integrator$", deck, re.MULTILINE)[0].split()) == 16
    assert re.search(r"^iref gate 0 5u$", deck, re.MULTILINE)
    assert re.search(r"^cload out 0 1p$", deck, re.MULTILINE)

    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert tran and float(tran[3].rstrip("n")) <= 1
    assert lines[-1] == ".end"


def test_settle_deck_feeds_its_script():
    bench = BENCHES["settle"]
    assert bench["post"] == "python3 benches/settle.py"
    deck = (ROOT / bench["deck"]).read_text()
    assert "set wr_singlescale" in deck and "set wr_vecnames" in deck
    assert re.search(r"^wrdata settle\.dat v\(out\) v\(clk\)$", deck, re.MULTILINE)


def test_supply_deck_keeps_the_reference_branch_out():
    deck = (ROOT / BENCHES["supply"]["deck"]).read_text()
    assert re.search(r"^xdiode gate gate (\S+) \1 sg13_lv_pmos", deck, re.MULTILINE)[1] != "vdd"
    assert re.search(r"^xmirror ibias gate vdd vdd sg13_lv_pmos", deck, re.MULTILINE)
    assert re.search(r"avg i\(vsupply\) from = 500n to = 2\.5u$", deck, re.MULTILINE)
    assert re.search(r"^print idd_ua out_min_v out_max_v$", deck, re.MULTILINE)
