# ==============================================================================
# test_iip3.py
# Tests of the two-tone intercept
# ==============================================================================

import math

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.iip3 import fit_intercept, single_level_intercept, tone_amplitudes

F1      = 100.0
F2      = 110.0
F_IM3   = 2 * F1 - F2
WINDOW  = 0.1
SAMPLES = 2001
A1      = 10.0


def two_tone(amplitude, a3):
    time = np.linspace(0.0, WINDOW, SAMPLES)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return time, A1 * x + a3 * x ** 3


def sweep(levels, a3):
    fundamental, im3 = [], []
    for amplitude in levels:
        time, output = two_tone(amplitude, a3)
        tone, product = tone_amplitudes(time, output, [F1, F_IM3])
        fundamental.append(20 * math.log10(tone))
        im3.append(20 * math.log10(product))
    return [20 * math.log10(amplitude) for amplitude in levels], fundamental, im3


# ------------------------------------------------------------------------------
# Tone amplitudes
# ------------------------------------------------------------------------------

def test_tone_amplitudes_of_known_signal():
    time = np.linspace(0.0, WINDOW, SAMPLES)
    tone = 1.5 * np.cos(2 * np.pi * F1 * time + 0.4)
    product = 0.02 * np.sin(2 * np.pi * F_IM3 * time)
    signal = 0.3 + tone + product

    np.testing.assert_allclose(tone_amplitudes(time, signal, [F1, F_IM3, F2]), [1.5, 0.02, 0.0],
                               rtol=1e-9, atol=1e-12)


def test_non_integer_cycles_raise():
    time = np.linspace(0.0, WINDOW, SAMPLES)

    with pytest.raises(MeasurementError, match="not an integer"):
        tone_amplitudes(time, np.cos(2 * np.pi * 105.0 * time), [105.0])


def test_non_uniform_grid_raises():
    time = np.linspace(0.0, WINDOW, SAMPLES)
    time[1000] += 0.1 * (time[1] - time[0])

    with pytest.raises(MeasurementError, match="not uniform"):
        tone_amplitudes(time, np.cos(2 * np.pi * F1 * time), [F1])


# ------------------------------------------------------------------------------
# Intercept fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-2.0, 2.0])
def test_intercept_of_cubic(a3):
    levels = [0.005, 0.01, 0.02, 0.04]
    expected = 20 * math.log10(math.sqrt(4 / 3 * abs(A1 / a3)))

    result = fit_intercept(*sweep(levels, a3))

    assert result.iip3_dbm == pytest.approx(expected, abs=0.2)
    assert result.oip3_dbm == pytest.approx(expected + 20 * math.log10(A1), abs=0.2)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.01)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)


def test_levels_near_compression_raise():
    levels = [0.5, 1.0, 1.4]

    with pytest.raises(MeasurementError, match="fundamental slope .* not weakly nonlinear"):
        fit_intercept(*sweep(levels, -2.0))


def test_two_levels_raise():
    with pytest.raises(MeasurementError, match="at least 3 input levels"):
        fit_intercept(*sweep([0.01, 0.02], -2.0))


# ------------------------------------------------------------------------------
# Intercept from one level
# ------------------------------------------------------------------------------

def test_single_level_intercept_of_a_known_cubic():
    # A1 x + a3 x^3 has its input intercept at amplitude sqrt(4 A1 / (3 |a3|))
    a3 = -0.5
    levels, fundamental, im3 = sweep([0.01], a3)
    expected = 20 * math.log10(math.sqrt(4 * A1 / (3 * abs(a3))))
    # the cubic also compresses the fundamental by about 1e-4 dB here
    assert single_level_intercept(levels[0], fundamental[0], im3[0]) == pytest.approx(expected, abs=1e-3)


def test_single_level_intercept_rises_with_the_fundamental_and_falls_with_im3():
    assert single_level_intercept(-30.0, -10.0, -70.0) == pytest.approx(0.0)
    assert single_level_intercept(-30.0, -10.0, -60.0) == pytest.approx(-5.0)
    assert single_level_intercept(-30.0, -4.0, -70.0) == pytest.approx(3.0)


def test_single_level_intercept_refuses_garbled_levels():
    with pytest.raises(MeasurementError):
        single_level_intercept(-30.0, float("nan"), -70.0)
    with pytest.raises(MeasurementError):
        single_level_intercept(-30.0, -70.0, -10.0)
