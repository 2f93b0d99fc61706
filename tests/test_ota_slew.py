"""benches/ota_slew.sp on an ideal slew-limited transconductor, against hand values."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from bench_figures import read_figures as read_bench_figures
from bench_figures import BenchOutputError as SlewOutputError

from dalgrid import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "ota_slew.sp"
OTA = CASES / "ota_slew_ideal.spice"
SWAPPED = CASES / "ota_slew_edges_swapped.patch"
CONFIG = ROOT / "signoff" / "sc_integrator.toml"

FIGURES = ["slew_rise_vus", "slew_fall_vus", "slew_min_vus", "out_min_v", "out_max_v"]
MAY_FAIL = next(bench["may_fail"] for bench in tomllib.loads(CONFIG.read_text())["bench"]
                if bench["name"] == "ota_slew")

# transfer phase of the integrator, as the deck should draw it
C1 = 2.7e-12
C2 = 2.7e-12
CSUM = 0.6e-12
CLOAD = 1.54e-12
LOW, HIGH = 0.37, 0.83
RISE_AT, FALL_AT = 500e-9, 1e-6

# While the amplifier slews, SUM hangs on C1 and CSUM to AC ground, so OUT drives its own
# load plus C2 in series with both. An input step faster than the amplifier moves OUT by
# COUPLING times the step at once, through C1 and C2.
C_OUT = CLOAD + C2 * (C1 + CSUM) / (C2 + C1 + CSUM)
COUPLING = C1 * C2 / ((C1 + CSUM + C2) * (CLOAD + C2) - C2 ** 2)


def read_figures(log, may_fail=MAY_FAIL):
    return read_bench_figures(log, FIGURES, may_fail)


def inline(deck, folder):
    lines = []
    for line in deck.splitlines():
        include = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        lines += inline((folder / include[1]).read_text(), folder).splitlines() if include else [line]
    return "\n".join(lines)


def run_bench(folder, ota=None, patch=None):
    """Figures of the committed deck at tt, 27 C, 1.2 V, with the models and the OTA added as signoff does."""
    if not shutil.which("ngspice"):
        raise SlewOutputError("ngspice is not on the PATH")

    benches = folder / "benches"
    benches.mkdir()
    shutil.copy(BENCH, benches)
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    (folder / "ota.spice").write_text(ota if ota is not None else OTA.read_text())

    body = inline((benches / BENCH.name).read_text(), BENCH.parent).splitlines()[1:]
    head = ["* ota_slew on an ideal OTA", ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2",
            f".include {folder / 'ota.spice'}"]
    log = ngspice.run(benches, "\n".join(head + body) + "\n", "run.sp", SlewOutputError)
    return read_figures(log.read_text())


def with_values(ota, **values):
    for name, value in values.items():
        ota, count = re.subn(rf"(\b{name}\s*=\s*)\S+", rf"\g<1>{value!r}", ota)
        assert count == 1
    return ota


def hand_vus(current):
    return current / C_OUT / 1e6


# the deck's guards

def test_every_crossing_is_guarded_and_allowed_to_fail():
    deck = BENCH.read_text()
    crossings = re.findall(r"^meas tran (\w+) when", deck, re.MULTILINE)
    assert len(crossings) == 4
    assert sorted(crossings) == sorted(MAY_FAIL)
    for name in crossings:
        assert deck.index(f"let {name} = 0") < deck.index(f"meas tran {name} ")


# slews and levels against hand values

@pytest.mark.parametrize("source, sink", [(50e-6, 30e-6), (30e-6, 50e-6)])
def test_slews_match_hand_values(tmp_path, source, sink):
    figures = run_bench(tmp_path, with_values(OTA.read_text(), ota_isource=source, ota_isink=sink))
    assert C_OUT == pytest.approx(3.025e-12)
    assert figures["slew_rise_vus"] == pytest.approx(hand_vus(source), rel=0.05)
    assert figures["slew_fall_vus"] == pytest.approx(hand_vus(sink), rel=0.05)
    assert figures["slew_min_vus"] == pytest.approx(hand_vus(min(source, sink)), rel=0.05)
    assert figures["slew_min_vus"] == min(figures["slew_rise_vus"], figures["slew_fall_vus"])
    assert figures["out_min_v"] == pytest.approx(LOW, abs=0.002)
    assert figures["out_max_v"] == pytest.approx(HIGH, abs=0.002)


def test_swapped_edges_disagree(tmp_path):
    assert SWAPPED.read_text().startswith("Deliberate test bug")
    figures = run_bench(tmp_path, patch=SWAPPED)
    assert figures["slew_rise_vus"] != pytest.approx(hand_vus(50e-6), rel=0.05)
    assert figures["slew_fall_vus"] != pytest.approx(hand_vus(30e-6), rel=0.05)


# swings and timing just either side of the deck's levels and windows

@pytest.mark.parametrize("offset, rises, falls", [
    (-0.14, False, True), (-0.12, True, True), (0.14, True, False), (0.12, True, True),
])
def test_swing_just_either_side_of_a_level(tmp_path, offset, rises, falls):
    # OUT settles at LOW + offset and HIGH + offset, 10 mV short of or past 0.7 V or 0.5 V.
    # With OUT high at 0.69 V the falling step still crosses 0.7 V, after its coupled jump.
    figures = run_bench(tmp_path, with_values(OTA.read_text(), ota_offset=offset))
    assert figures["out_min_v"] == pytest.approx(LOW + offset, abs=0.002)
    assert figures["out_max_v"] == pytest.approx(HIGH + offset, abs=0.002)
    rise, fall = hand_vus(50e-6) if rises else 0, hand_vus(30e-6) if falls else 0
    assert figures["slew_rise_vus"] == pytest.approx(rise, rel=0.05)
    assert figures["slew_fall_vus"] == pytest.approx(fall, rel=0.05)
    assert figures["slew_min_vus"] == pytest.approx(min(rise, fall), rel=0.05)


@pytest.mark.parametrize("margin", [1.04, 0.96])
def test_rise_just_either_side_of_the_falling_step(tmp_path, margin):
    # OUT starts the rise from LOW less the coupled jump, and at margin 1 reaches 0.7 V just
    # as the falling step comes. Any later, the falling step's own jump carries it across.
    start = LOW - COUPLING * (HIGH - LOW)
    current = margin * (0.7 - start) / (FALL_AT - RISE_AT) * C_OUT
    figures = run_bench(tmp_path, with_values(OTA.read_text(), ota_isource=current, ota_isink=current))
    if margin > 1:
        assert figures["slew_rise_vus"] == pytest.approx(hand_vus(current), rel=0.05)
    else:
        assert figures["slew_rise_vus"] == 0
        assert figures["slew_min_vus"] == 0


def test_dead_amplifier_prints_failing_figures(tmp_path):
    figures = run_bench(tmp_path, with_values(OTA.read_text(), ota_gm=1e-12))
    assert figures["slew_rise_vus"] == figures["slew_fall_vus"] == figures["slew_min_vus"] == 0
    assert figures["out_max_v"] < HIGH - 0.2


# missing inputs

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SlewOutputError, match="not on the PATH"):
        run_bench(tmp_path)


def test_missing_amplifier_fails(tmp_path):
    with pytest.raises(SlewOutputError):
        run_bench(tmp_path, ota="")


# the reader of ngspice's output

LOG = """rise_low_s          =  5.190659e-07
out_max_v           =  8.300084e-01 at=  9.000531e-07
out_min_v           =  3.700295e-01 at=  1.400250e-06
slew_rise_vus = 1.652879e+01
slew_fall_vus = 9.917191e+00
slew_min_vus = 9.917191e+00
out_min_v = 3.700295e-01
out_max_v = 8.300084e-01
"""
MISSED_LEVEL = """Error: measure  rise_high_s  when(WHEN) : out of interval
 meas tran rise_high_s when v(out)=0.7 rise=1 td=500n failed!
"""


def test_reader_takes_the_last_line_and_allowed_failures():
    figures = read_figures(MISSED_LEVEL + LOG)
    assert figures == {"slew_rise_vus": 16.52879, "slew_fall_vus": 9.917191, "slew_min_vus": 9.917191,
                       "out_min_v": 0.3700295, "out_max_v": 0.8300084}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("slew_fall_vus = 9.917191e+00\n", ""), "slew_fall_vus is not printed"),
    (LOG.replace("slew_rise_vus = 1.652879e+01", "slew_rise_vus = 1.6528o9e+01"), "cannot read"),
    (LOG.replace("slew_min_vus = 9.917191e+00", "slew_min_vus = nan"), "cannot read"),
    (LOG.replace("out_max_v = 8.300084e-01\n", ""), "cannot read"),
    (LOG.replace("out_min_v = 3.700295e-01", "out_min_v ="), "cannot read"),
    (MISSED_LEVEL.replace("rise_high_s", "out_max_v") + LOG, "ngspice: Error"),
    (LOG + "Error: Could not find include file ota.spice\n", "ngspice: Error"),
    ("", "is not printed"),
])
def test_reader_fails_on_garbled_or_missing_line(log, message):
    with pytest.raises(SlewOutputError, match=message):
        read_figures(log)
