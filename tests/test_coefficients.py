"""Figures of the coefficient benches from waveforms written here by a difference equation."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import coef_schedule as schedule  # noqa: E402
import coefficients  # noqa: E402
from periods import PERIOD_S, BenchError  # noqa: E402

LSB = 1 / 256


def ideal(code):
    return code * LSB


def waveform(path, periods, coefficient=ideal, offset_step=0.0, sample_s=10e-9, out_at=None):
    """OUT steps by -a(code) u + offset in the middle of each phase 2; a reset returns it to VCM."""
    level, levels = schedule.VCM, []
    for period in periods:
        levels.append(level)
        level = schedule.VCM if period.reset else level - coefficient(period.code) * period.u + offset_step
    levels.append(level)

    time = np.arange(0, (len(periods) + 1) * PERIOD_S, sample_s)
    index = np.clip(((time - 300e-9) // PERIOD_S).astype(int) + 1, 0, len(periods))
    out = np.array(levels)[index] if out_at is None else out_at(time, np.array(levels)[index])
    period_of = np.minimum((time // PERIOD_S).astype(int), len(periods) - 1)
    vin = schedule.VCM + np.array([period.u for period in periods])[period_of]
    lines = ["time v(out) v(vin)"] + [f"{t:.9e} {o:.9e} {v:.9e}" for t, o, v in zip(time, out, vin)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(kind, path):
    return subprocess.run([sys.executable, str(BENCHES / "coefficients.py"), kind, str(path)],
                          capture_output=True, text=True)


def printed(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# arithmetic

def test_ideal_bits_give_no_error(tmp_path):
    result = run("bits", waveform(tmp_path / "w.dat", schedule.bits_periods()))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["error_pct_fs"] == pytest.approx(0, abs=1e-6)
    assert values["dnl_abs_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["coef_255"] == pytest.approx(255 / 256, rel=1e-7)
    assert values["weight7_lsb"] == pytest.approx(128, rel=1e-7)


def test_ideal_sweep_gives_no_error(tmp_path):
    result = run("sweep", waveform(tmp_path / "w.dat", schedule.sweep_periods()))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["error_pct_fs"] == pytest.approx(0, abs=1e-6)
    assert values["dnl_abs_lsb"] == pytest.approx(0, abs=1e-6)


def test_offset_cancels_and_is_input_referred(tmp_path):
    # 1 mV a period at a(255) = 255/256 is 1.0039 mV at the input
    path = waveform(tmp_path / "w.dat", schedule.bits_periods(), offset_step=1e-3)
    values = printed(run("bits", path))
    assert values["error_pct_fs"] == pytest.approx(0, abs=1e-6)
    assert values["offset_step_mv"] == pytest.approx(1.0, rel=1e-6)
    assert values["offset_mv"] == pytest.approx(256 / 255, rel=1e-6)

    values = printed(run("sweep", waveform(tmp_path / "s.dat", schedule.sweep_periods(), offset_step=1e-3)))
    assert values["error_pct_fs"] == pytest.approx(0, abs=1e-6)


def shrunk_msb(loss_units):
    def coefficient(code):
        return (code - (loss_units if code >= 128 else 0)) * LSB
    return coefficient


def test_msb_short_by_0p8_unit_reads_by_hand(tmp_path):
    # the unit shrunk to 1.14 um loses 0.80 of a unit: 0.3125 % of full scale at codes 128 and up,
    # and the step from 127 to 128 is 0.2 of the mean step, which itself is (255 - 0.8)/255
    path = waveform(tmp_path / "w.dat", schedule.bits_periods(), coefficient=shrunk_msb(0.8))
    values = printed(run("bits", path))
    assert values["error_pct_fs"] == pytest.approx(0.3125, rel=1e-5)
    assert values["error_worst_code"] >= 128
    assert values["dnl_abs_lsb"] == pytest.approx(1 - 0.2 / ((255 - 0.8) / 255), rel=1e-5)
    assert values["dnl_worst_code"] == 128


def test_error_just_past_half_percent(tmp_path):
    # 1.3 units short at the MSB is 0.508 % of full scale, 1.27 units is 0.496 %
    for units, expected in ((1.3, 0.5078125), (1.27, 0.49609375)):
        values = printed(run("bits", waveform(tmp_path / "w.dat", schedule.bits_periods(),
                                               coefficient=shrunk_msb(units))))
        assert values["error_pct_fs"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("first,second", [(3, 200), (200, 3)])
def test_worst_error_code_in_both_orders(first, second):
    coefficients_ = np.arange(256) * LSB
    coefficients_[first] += 0.001
    coefficients_[second] += 0.002
    error, code = coefficients.error_pct_fs(coefficients_)
    assert code == second
    assert error == pytest.approx(0.2)


@pytest.mark.parametrize("small,large", [(10, 100), (100, 10)])
def test_worst_dnl_code_in_both_orders(small, large):
    coefficients_ = np.arange(256) * LSB
    coefficients_[small:] += 0.1 * LSB
    coefficients_[large:] -= 0.3 * LSB
    dnl, code = coefficients.dnl_abs_lsb(coefficients_)
    assert code == large
    assert dnl == pytest.approx(0.3, rel=1e-2)


def test_dead_integrator_still_prints_failing_figures(tmp_path):
    path = waveform(tmp_path / "w.dat", schedule.bits_periods(), coefficient=lambda code: 0.0)
    result = run("bits", path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["error_pct_fs"] == pytest.approx(100 * 255 / 256)
    assert values["dnl_abs_lsb"] == coefficients.NO_FIGURE
    assert values["offset_mv"] == coefficients.NO_FIGURE


def test_inverted_bit_reads_as_large_error(tmp_path):
    def coefficient(code):
        return (code - 256 if code & 128 else code) * LSB
    values = printed(run("bits", waveform(tmp_path / "w.dat", schedule.bits_periods(), coefficient=coefficient)))
    assert values["error_pct_fs"] == pytest.approx(100.0, rel=1e-6)


def test_phase1_move_by_hand(tmp_path):
    # a 0.2 mV droop late in the phase 1 of period 5, which follows a transfer, and a larger
    # ring before the watch begins, which must not count
    def droop(time, out):
        start = 5 * PERIOD_S
        inside = (time > start) & (time < start + 250e-9)
        droop = 0.2e-3 * np.clip((time - start - 160e-9) / 80e-9, 0, 1)
        early = (time > start + 20e-9) & (time < start + 120e-9)
        return out - np.where(inside, droop, 0.0) + np.where(early, 5e-3, 0.0)
    path = waveform(tmp_path / "w.dat", schedule.bits_periods(), out_at=droop)
    values = printed(run("bits", path))
    assert values["phase1_move_mv"] == pytest.approx(0.2, rel=1e-3)


# the schedule and its decks

def test_decks_are_typed_out_from_the_schedule(tmp_path):
    schedule.main(["coef_schedule.py", str(tmp_path)])
    for name in schedule.DECKS:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def test_sweep_visits_every_code_once():
    periods = schedule.sweep_periods()
    codes = [period.code for period in periods if not period.reset]
    assert sorted(codes) == [0] + list(range(256))
    assert len(periods) == 274


# bad input

def test_missing_waveform_fails(tmp_path):
    result = run("bits", tmp_path / "none.dat")
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = waveform(tmp_path / "w.dat", schedule.bits_periods())
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-7 garbage 0.6"
    path.write_text("\n".join(lines))
    result = run("bits", path)
    assert result.returncode == 1
    assert "line 41" in result.stderr


def test_short_run_fails(tmp_path):
    path = waveform(tmp_path / "w.dat", schedule.bits_periods())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500]))
    result = run("bits", path)
    assert result.returncode == 1
    assert "read points" in result.stderr


def test_input_off_schedule_fails(tmp_path):
    table = {"time": np.arange(0, 11e-6, 10e-9)}
    table["v(out)"] = np.full_like(table["time"], 0.6)
    table["v(vin)"] = np.full_like(table["time"], 0.6)
    with pytest.raises(BenchError, match="schedule"):
        coefficients.bits_figures(table)


def test_unknown_bench_fails(tmp_path):
    result = run("noise", tmp_path / "w.dat")
    assert result.returncode == 2


def test_sweep_walk_by_hand(tmp_path):
    # a group of sixteen codes: sixteen offset steps of 1 mV, and eight pairs whose signal steps
    # leave one LSB of 0.3 V each (1.17 mV)
    path = waveform(tmp_path / "s.dat", schedule.sweep_periods(), offset_step=1e-3)
    values = printed(run("sweep", path))
    assert values["walk_mv"] == pytest.approx(16 + 8 * 300 / 256, rel=1e-6)
