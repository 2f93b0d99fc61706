"""benches/clock_phases.sp: its figures and guards, read from the deck and run on ideal edges."""

import re
import shutil
import tomllib
from pathlib import Path

import pytest
from bench_figures import BenchOutputError, read_figures as read_bench_figures

from dalgrid import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clock_phases.sp"
IDEAL = ROOT / "tests" / "cases" / "clock_phases_ideal.spice"
CONFIG = ROOT / "signoff" / "sc_integrator.toml"

MISSING = -999
RAMP = 0.2e-9
VDD = 1.2

# figure: (first crossing, second crossing, start of its half period)
FIGURES = {
    "nonoverlap_early_12_ns": ("ph1e_fall_s", "ph2e_rise_s", 750e-9),
    "nonoverlap_early_21_ns": ("ph2e_fall_s", "ph1e_rise_s", 500e-9),
    "nonoverlap_bit7_cv_ns": ("gc7_fall_s", "gv7_rise_s", 750e-9),
    "nonoverlap_bit7_vc_ns": ("gv7_fall_s", "gc7_rise_s", 500e-9),
    "lead_phase2_ns": ("ph2e_half_fall_s", "gv7_half_fall_s", 500e-9),
    "lead_phase1_ns": ("ph1e_half_fall_s", "gc7_half_fall_s", 750e-9),
    "clock_delay_ns": ("clk_half_rise_s", "ph2e_half_rise_s", 750e-9),
}
BOUNDS = {500e-9: ("500n", "750n"), 750e-9: ("750n", "1u")}
CROSSINGS = sorted({name for first, second, _ in FIGURES.values() for name in (first, second)})
MAY_FAIL = next(bench["may_fail"] for bench in tomllib.loads(CONFIG.read_text())["bench"]
                if bench["name"] == "clock_phases")

# ideal edges of the stand-in, each the start of a linear 0.2 ns ramp
EDGES = {"ph2e_fall": 501e-9, "ph1e_rise": 503e-9, "gv7_fall": 502e-9, "gc7_rise": 505e-9,
         "ph1e_fall": 751e-9, "ph2e_rise": 753e-9, "gc7_fall": 752e-9, "gv7_rise": 755e-9}


def read_figures(log):
    return read_bench_figures(log, list(FIGURES), MAY_FAIL)


def hand_figures(edges):
    """Each figure of the stand-in from its ramps, in ns."""
    def at(edge, fraction):
        return edges[edge] + RAMP * (fraction if edge.endswith("rise") else 1 - fraction)

    clock_rise = 750e-9 + 0.5 * RAMP
    values = {
        "nonoverlap_early_12_ns": at("ph2e_rise", 0.1) - at("ph1e_fall", 0.1),
        "nonoverlap_early_21_ns": at("ph1e_rise", 0.1) - at("ph2e_fall", 0.1),
        "nonoverlap_bit7_cv_ns": at("gv7_rise", 0.1) - at("gc7_fall", 0.1),
        "nonoverlap_bit7_vc_ns": at("gc7_rise", 0.1) - at("gv7_fall", 0.1),
        "lead_phase2_ns": at("gv7_fall", 0.5) - at("ph2e_fall", 0.5),
        "lead_phase1_ns": at("gc7_fall", 0.5) - at("ph1e_fall", 0.5),
        "clock_delay_ns": at("ph2e_rise", 0.5) - clock_rise,
    }
    return {name: value * 1e9 for name, value in values.items()}


def run_bench(folder, stand_in=None, **edges):
    """Figures of the committed deck on the stand-in at tt, 27 C, 1.2 V, with the models added as signoff does."""
    if not shutil.which("ngspice"):
        raise BenchOutputError("ngspice is not on the PATH")

    text = IDEAL.read_text() if stand_in is None else stand_in
    for name, value in edges.items():
        text, count = re.subn(rf"(\b{name}=)\S+", rf"\g<1>{value!r}", text)
        assert count == 1
    (folder / "sc_integrator.spice").write_text(text)

    body = BENCH.read_text().splitlines()[1:]
    head = ["* clock_phases on ideal edges", ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".param vdd={VDD}",
            f".include {folder / 'sc_integrator.spice'}"]
    log = ngspice.run(folder, "\n".join(head + body) + "\n", "run.sp", BenchOutputError)
    return read_figures(log.read_text())


# the deck's names and guards

def test_deck_prints_exactly_the_figures():
    printed = re.findall(r"^print (.+)$", BENCH.read_text(), re.MULTILINE)
    assert sorted(" ".join(printed).split()) == sorted(FIGURES)


def test_every_crossing_is_preset_measured_once_and_allowed_to_fail():
    deck = BENCH.read_text()
    measured = re.findall(r"^meas tran (\w+) when", deck, re.MULTILINE)
    assert sorted(measured) == CROSSINGS
    assert sorted(MAY_FAIL) == CROSSINGS
    for name in measured:
        assert deck.index(f"let {name} = 0\n") < deck.index(f"meas tran {name} ")


def test_crossings_start_at_their_clock_edge():
    deck = BENCH.read_text()
    for first, second, start in FIGURES.values():
        for name in (first, second):
            td = re.search(rf"^meas tran {name} when .* td = (\S+)$", deck, re.MULTILINE)[1]
            assert td == BOUNDS[start][0]


@pytest.mark.parametrize("figure", list(FIGURES))
def test_every_figure_is_guarded_by_both_edges_in_its_half_period(figure):
    deck = BENCH.read_text()
    first, second, start = FIGURES[figure]
    low, high = BOUNDS[start]
    guard = " and ".join(f"({name} > {low}) and ({name} < {high})" for name in (first, second))
    block = f"if {guard}\n  let {figure} = ({second} - {first}) * 1e9\nend\n"
    assert block in deck
    assert deck.index(f"let {figure} = {MISSING}\n") < deck.index(block)


def test_bench_entry_names_the_deck_and_no_post():
    entry = next(bench for bench in tomllib.loads(CONFIG.read_text())["bench"] if bench["name"] == "clock_phases")
    assert entry["deck"] == "benches/clock_phases.sp"
    assert set(entry) == {"name", "deck", "may_fail"}


def test_probes_are_named_as_in_the_schematic():
    deck = BENCH.read_text()
    for net in ("ph1e", "ph2e", "ph1lb", "ph2l", "xbottom.gv7", "xbottom.gc7", "xbottom.gvb7", "xbottom.gcb7"):
        assert f"v(xdut.{net})" in deck


# figures on ideal edges

def test_figures_match_the_ramps(tmp_path):
    figures = run_bench(tmp_path)
    for name, value in hand_figures(EDGES).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("first, second", [(501e-9, 503e-9), (503e-9, 501e-9)])
def test_overlap_reads_negative_in_either_order(tmp_path, first, second):
    edges = dict(EDGES, ph2e_fall=first, ph1e_rise=second)
    figures = run_bench(tmp_path, ph2e_fall=first, ph1e_rise=second)
    assert figures["nonoverlap_early_21_ns"] == pytest.approx(hand_figures(edges)["nonoverlap_early_21_ns"], abs=0.01)
    assert (figures["nonoverlap_early_21_ns"] > 0) == (first < second)


@pytest.mark.parametrize("start, inside", [(749.7e-9, True), (749.9e-9, False)])
def test_edge_just_either_side_of_the_half_period(tmp_path, start, inside):
    # PH1E crosses 10 % 0.02 ns into its ramp, so it lands at 749.72 ns or at 749.92 ns,
    # and GC7 at 749.84 ns or at 750.04 ns.
    figures = run_bench(tmp_path, ph1e_rise=start, gc7_rise=start + 0.12e-9)
    edges = dict(EDGES, ph1e_rise=start, gc7_rise=start + 0.12e-9)
    assert figures["nonoverlap_early_21_ns"] == pytest.approx(hand_figures(edges)["nonoverlap_early_21_ns"], abs=0.01)
    if inside:
        assert figures["nonoverlap_bit7_vc_ns"] == pytest.approx(hand_figures(edges)["nonoverlap_bit7_vc_ns"], abs=0.01)
    else:
        assert figures["nonoverlap_bit7_vc_ns"] == MISSING


def test_edge_in_the_next_period_is_missing(tmp_path):
    figures = run_bench(tmp_path, ph2e_rise=1000.1e-9)
    assert figures["nonoverlap_early_12_ns"] == MISSING
    assert figures["clock_delay_ns"] == MISSING
    assert figures["nonoverlap_early_21_ns"] == pytest.approx(hand_figures(EDGES)["nonoverlap_early_21_ns"], abs=0.01)


def test_gate_that_never_moves_prints_failing_figures(tmp_path):
    # GV7 stays high from the first period on, so its later edges fall past the run
    figures = run_bench(tmp_path, gv7_fall=2e-6, gv7_rise=2.1e-6)
    assert figures["nonoverlap_bit7_vc_ns"] == figures["nonoverlap_bit7_cv_ns"] == figures["lead_phase2_ns"] == MISSING
    assert figures["lead_phase1_ns"] == pytest.approx(hand_figures(EDGES)["lead_phase1_ns"], abs=0.01)


# missing inputs

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchOutputError, match="not on the PATH"):
        run_bench(tmp_path)


def test_missing_integrator_fails(tmp_path):
    with pytest.raises(BenchOutputError):
        run_bench(tmp_path, stand_in="* no integrator\n")


def test_missing_bit_logic_fails(tmp_path):
    stand_in = IDEAL.read_text().replace("xbottom vdd vss bit7\n", "")
    with pytest.raises(BenchOutputError):
        run_bench(tmp_path, stand_in=stand_in)


# the reader of ngspice's output

LOG = """nonoverlap_early_12_ns = 2.0189000000e+00
nonoverlap_early_21_ns = 1.8114000000e+00
nonoverlap_bit7_cv_ns = 2.6721000000e+00
nonoverlap_bit7_vc_ns = 2.9550000000e-01
lead_phase2_ns = 2.2867000000e+00
lead_phase1_ns = 2.1566000000e+00
clock_delay_ns = 2.7440000000e+00
"""
MISSED_EDGE = """Error: measure  gv7_fall_s  when(WHEN) : out of interval
 meas tran gv7_fall_s when v(xdut.xbottom.gv7)=0.12 fall=1 td=500n failed!
"""


def test_reader_takes_missed_crossings_and_the_figures():
    figures = read_figures(MISSED_EDGE + LOG.replace("2.9550000000e-01", "-9.9900000000e+02"))
    assert figures["nonoverlap_bit7_vc_ns"] == MISSING
    assert figures["clock_delay_ns"] == 2.744


@pytest.mark.parametrize("log, message", [
    (LOG.replace("lead_phase1_ns = 2.1566000000e+00\n", ""), "lead_phase1_ns is not printed"),
    (LOG.replace("clock_delay_ns = 2.7440000000e+00", "clock_delay_ns = 2.74q0e+00"), "cannot read"),
    (LOG.replace("lead_phase2_ns = 2.2867000000e+00", "lead_phase2_ns = nan"), "cannot read"),
    (MISSED_EDGE.replace("gv7_fall_s", "lead_phase2_ns") + LOG, "ngspice: Error"),
    (LOG + "Error: no such vector xdut.xbottom.gv7\n", "ngspice: Error"),
    ("", "is not printed"),
])
def test_reader_fails_on_garbled_or_missing_line(log, message):
    with pytest.raises(BenchOutputError, match=message):
        read_figures(log)
