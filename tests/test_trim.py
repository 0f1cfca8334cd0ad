# ==============================================================================
# test_trim.py
# Tests of the trim code choice
# ==============================================================================

import math

import pytest

from taigate.errors import MeasurementError
from taigate.trim import peak_offset_hz, pick_code

BELOW  = {0: 2.300e9, 1: 2.410e9, 2: 2.480e9, 3: 2.550e9}
ABOVE  = {0: 2.350e9, 1: 2.420e9, 2: 2.455e9, 3: 2.520e9}
TIE    = {4: 2.430e9, 5: 2.450e9}


def reversed_codes(peaks):
    return dict(sorted(peaks.items(), reverse=True))


@pytest.mark.parametrize("order", [dict, reversed_codes])
def test_nearest_peak_below_target(order):
    assert pick_code(order(BELOW)) == 1
    assert peak_offset_hz(order(BELOW), 1, 2.44e9) == pytest.approx(-30e6)


@pytest.mark.parametrize("order", [dict, reversed_codes])
def test_nearest_peak_above_target(order):
    assert pick_code(order(ABOVE)) == 2
    assert peak_offset_hz(order(ABOVE), 2, 2.44e9) == pytest.approx(15e6)


@pytest.mark.parametrize("order", [dict, reversed_codes])
def test_exact_tie_takes_lower_code(order):
    assert pick_code(order(TIE), target=2.44e9) == 4


def test_other_target():
    assert pick_code(BELOW, target=2.5e9) == 2


@pytest.mark.parametrize("peaks, reason", [
    ({},                       "no trim codes"),
    ({0: 2.4e9, 1: math.nan},  "code 1 is not finite"),
])
def test_bad_table_raises(peaks, reason):
    with pytest.raises(MeasurementError, match=reason):
        pick_code(peaks)


def test_unknown_code_raises():
    with pytest.raises(MeasurementError, match="trim code 7"):
        peak_offset_hz(BELOW, 7, 2.44e9)
