# ==============================================================================
# test_noise.py
# Tests of the noise figure estimator
# ==============================================================================

import math

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.noise import BOLTZMANN, T0, noise_figure_at, noise_figure_db, read_noise


# ------------------------------------------------------------------------------
# Estimator
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor, resistance", [(1, 50), (2, 50), (10, 50), (2, 200)])
def test_known_noise_factor(factor, resistance):
    density = math.sqrt(factor * 4 * BOLTZMANN * T0 * resistance)

    assert noise_figure_db(density, resistance) == pytest.approx(10 * math.log10(factor), abs=1e-9)


def test_factor_below_one_raises():
    density = 0.9 * math.sqrt(4 * BOLTZMANN * T0 * 50)

    with pytest.raises(MeasurementError, match="below 1"):
        noise_figure_db(density, 50)


# ------------------------------------------------------------------------------
# Matched pads in ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, loss_db", [("pad3db_noise.sp", 3.0), ("pad10db_noise.sp", 10.0)])
def test_pad_noise_figure_equals_loss(run_deck, deck, loss_db):
    path = run_deck(deck) / "noise.txt"

    freq, inoise, onoise = read_noise(path)
    gain = 0.5 * 10 ** (-loss_db / 20)

    assert len(freq) == 5
    np.testing.assert_allclose(noise_figure_db(inoise, 50), loss_db, atol=0.05)
    np.testing.assert_allclose(onoise / inoise, gain, rtol=1e-4)
    assert noise_figure_at(path, 2.44e9, 50) == pytest.approx(loss_db, abs=0.05)


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("missing.txt",        "file not found"),
    ("empty.txt",          "file is empty"),
    ("noise_nan.txt",      "non-finite"),
    ("noise_text.txt",     "cannot parse"),
    ("noise_columns.txt",  "3 columns where 4"),
    ("noise_negative.txt", "inoise density is not positive at data row 2"),
])
def test_broken_noise_file_raises(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason) as caught:
        read_noise(cases / name)
    assert name in str(caught.value)


def test_frequency_outside_sweep_raises(run_deck):
    path = run_deck("pad3db_noise.sp") / "noise.txt"

    with pytest.raises(MeasurementError, match="outside the sweep"):
        noise_figure_at(path, 1.9e9, 50)
