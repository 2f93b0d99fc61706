"""coef_bits and its post script on the Verilog-A model, against the charge equation by hand."""

import subprocess
import sys
from pathlib import Path

import pytest

from test_range import model_deck, osdi, run_model  # noqa: F401  (osdi is a fixture)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "coef_bits.sp"

# the model's defaults: Cu = 10.56 fF, C2 = 256 Cu, a 0.6 pF summing node
CU, CP = 10.56e-15, 0.6e-12
C2 = 256 * CU
R = 255 / 256


def pair_gain_term(gain):
    """What a finite gain takes from a +/- pair's coefficient: ((C2 + Cp)/C2 + r/2)/A."""
    return ((C2 + CP) / C2 + R / 2) / gain


def model_figures(folder, osdi, parameters):  # noqa: F811
    run_model(folder, DECK, osdi, parameters)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coefficients.py"), "bits",
                             str(folder / "coef_bits.dat")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


@pytest.fixture(scope="module")
def figures(tmp_path_factory, osdi):  # noqa: F811
    return model_figures(tmp_path_factory.mktemp("coef_bits_model"), osdi, "a0=1000 aout=1000 vos=2m")


@pytest.fixture(scope="module")
def high_gain(tmp_path_factory, osdi):  # noqa: F811
    return model_figures(tmp_path_factory.mktemp("coef_bits_high_gain"), osdi, "a0=1e5 aout=1e5 vos=2m")


def test_full_scale_coefficient_by_hand(figures):
    # 255/256 (1 - 0.172 %) at A = 1000
    term = pair_gain_term(1000)
    assert figures["coef_255"] == pytest.approx(R * (1 - term), abs=0.05 * term * R)


def test_error_is_the_gain_term_and_the_singles_leak(figures):
    # the gain term at code 255 is 100 x 255/256 x 0.172 % = 0.171 % FS; the single transfers of
    # bits 0 to 6 may add up to 127 units x r/(2A), 0.025 % FS, at a code that sets them
    term = 100 * R * pair_gain_term(1000)
    singles = 100 * 127 / 256 * R / 2000
    assert 0.95 * term <= figures["error_pct_fs"] <= 1.05 * term + singles


def test_bit7_steps_by_half_the_input_step(figures):
    assert figures["weight7_lsb"] / 256 == pytest.approx(0.5 * (1 - pair_gain_term(1000)), rel=1e-4)


def test_dnl_only_from_the_single_transfers(figures):
    # A gain that scales every bit leaves no DNL in the pairs. Bits 0 to 6 take one transfer
    # each, which reads r/(2A) off a pair either way, so together they can move a step by at
    # most 127 units x r/(2A) = 0.063 LSB at A = 1000.
    assert figures["dnl_abs_lsb"] < 127 * R / 2000


def test_offset_is_read_at_the_input(high_gain):
    # the 2 mV at the amplifier's input moves OUT by r vos a period, which is vos at the input.
    # At A = 1000 the pair at code 255 also reads the leak r o / A at its mean level, about
    # 0.11 V under VCM, so the check runs at A = 1e5.
    assert high_gain["offset_mv"] == pytest.approx(2.0, rel=0.01)


def test_out_holds_in_phase_1(figures):
    assert figures["phase1_move_mv"] < 0.1
