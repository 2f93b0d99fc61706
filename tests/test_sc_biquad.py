import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

EXAMPLE = Path(__file__).parent.parent / "examples" / "sc_biquad.py"
spec = importlib.util.spec_from_file_location("sc_biquad", EXAMPLE)
sc_biquad = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sc_biquad)


def stepped_gain_db(units, frequency, periods=200, settle=100):
    """|V2/VIN| from the integrators' charge equations, one clock period at a time."""
    ca, c1, c2, c3, cb, c4 = units
    samples = round(periods / frequency)
    first = second = 0.0
    out = []
    for step in range(samples + round(settle / frequency)):
        source = math.sin(2 * math.pi * frequency * step)
        first = (ca * first - c1 * source + c2 * second) / (ca + c3)
        second = second - c4 * first / cb
        out.append(second)
    tail = numpy.array(out[-samples:])
    steps = numpy.arange(len(out) - samples, len(out))
    sine = numpy.sin(2 * math.pi * frequency * steps)
    cosine = numpy.cos(2 * math.pi * frequency * steps)
    amplitude = 2 / samples * math.hypot(tail @ sine, tail @ cosine)
    return 20 * math.log10(amplitude)


@pytest.mark.parametrize("units", [(62, 16, 16, 4, 4, 1), (10, 3, 6, 1, 4, 1)])
def test_gain_at_dc_is_c1_over_c2(units):
    assert sc_biquad.response_db(units, [0.0])[0] == pytest.approx(20 * math.log10(units[1] / units[2]), abs=1e-9)


@pytest.mark.parametrize("frequency", [0.02, 0.04, 0.06])
@pytest.mark.parametrize("units", [(62, 16, 16, 4, 4, 1), (10, 3, 6, 1, 4, 1)])
def test_z_domain_gain_matches_stepped_charge_equations(units, frequency):
    assert sc_biquad.response_db(units, [frequency])[0] == pytest.approx(stepped_gain_db(units, frequency), abs=0.01)


def test_design_poles():
    values = sc_biquad.design()
    ca, c1, c2, c3, cb, c4 = values[0] + values[1]
    # z^2 CB (CA + C3) - z (CB (2 CA + C3) - C2 C4) + CB CA
    poles = numpy.roots([cb * (ca + c3), -(cb * (2 * ca + c3) - c2 * c4), cb * ca])
    omega = 2 * math.pi * sc_biquad.F0
    assert abs(poles[0]) == pytest.approx(math.exp(-omega / (2 * sc_biquad.Q)), rel=1e-9)
    assert abs(numpy.angle(poles[0])) == pytest.approx(omega * math.sqrt(1 - 1 / (4 * sc_biquad.Q ** 2)), rel=1e-9)
    assert min(values[0]) == min(values[1]) == 1.0
    assert sc_biquad.pole(values[0] + values[1]) == pytest.approx((sc_biquad.F0, sc_biquad.Q), rel=1e-9)


def test_refinement_of_the_section():
    values, first, second, result = sc_biquad.run()
    assert first.units + second.units == (59, 15, 15, 4, 4, 1)
    assert result.units == (62, 16, 16, 4, 4, 1)
    assert (round(result.before, 3), round(result.after, 3), result.rounds) == (0.762, 0.100, 3)

    # both figures recomputed from the units
    target = sc_biquad.response_db(values)
    for units, figure in ((first.units + second.units, result.before), (result.units, result.after)):
        assert max(abs(gain - goal) for gain, goal in zip(sc_biquad.response_db(units), target)) == pytest.approx(figure)


def test_command_line_prints_both_deviations():
    result = subprocess.run([sys.executable, str(EXAMPLE)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "deviation before=0.762 dB after=0.100 dB"
