# ==============================================================================
# test_rf.py
# Tests of gain, match and stability figures
# ==============================================================================

import numpy as np
import pytest
import skrf

from taigate.errors import MeasurementError
from taigate.rf import (db20, group_delay, mu_factor, peak_frequency, rollett_k, s_db_at,
                        worst_db)


def make_network(freq, s11, s21, s12, s22):
    freq = np.asarray(freq, dtype=float)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


# ------------------------------------------------------------------------------
# Gain and match
# ------------------------------------------------------------------------------

def test_db20():
    assert db20(10) == pytest.approx(20.0)
    assert db20(0.5j) == pytest.approx(-6.0206, abs=1e-4)
    np.testing.assert_allclose(db20([1, 100]), [0.0, 40.0])
    with pytest.raises(MeasurementError, match="zero magnitude"):
        db20(0)


def test_s_db_at_interpolates_complex():
    network = make_network([1e9, 2e9], 0.1, [1, 1j], 0.01, 0.2)

    # halfway between 1 and j the magnitude is 1/sqrt(2), not 1
    assert s_db_at(network, 2, 1, 1.5e9) == pytest.approx(-3.0103, abs=1e-4)
    assert s_db_at(network, 1, 2, 1.5e9) == pytest.approx(-40.0)
    assert s_db_at(network, 2, 1, 2e9) == pytest.approx(0.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        s_db_at(network, 2, 1, 2.1e9)


def test_worst_db_over_closed_band():
    freq = [1e9, 2e9, 3e9, 4e9, 5e9]
    s11 = [0.9, 0.1, 0.2, 0.15, 0.8]
    s22 = [0.05, 0.05, 0.05, 0.05, 0.3]
    network = make_network(freq, s11, 2, 0.01, s22)

    assert worst_db(network, 1, 1, 2e9, 4e9) == pytest.approx(db20(0.2))
    assert worst_db(network, 1, 1, 1.5e9, 4e9) == pytest.approx(db20(0.5))
    assert worst_db(network, 2, 2, 2e9, 4e9) == pytest.approx(db20(0.05))
    assert worst_db(network, 2, 2, 2e9, 5e9) == pytest.approx(db20(0.3))
    assert worst_db(network, 1, 1, 2e9, 3e9) == pytest.approx(db20(0.2))
    assert worst_db(network, 1, 1, 5e9, 5e9) == pytest.approx(db20(0.8))


@pytest.mark.parametrize("fmin, fmax, reason", [
    (2.2e9, 2.8e9, "no sweep point lies in the band"),
    (0.5e9, 3.0e9, "not covered by the sweep"),
    (4.0e9, 5.5e9, "not covered by the sweep"),
])
def test_worst_db_band_errors(fmin, fmax, reason):
    network = make_network([1e9, 2e9, 3e9, 4e9, 5e9], 0.1, 2, 0.01, 0.1)

    with pytest.raises(MeasurementError, match=reason):
        worst_db(network, 1, 1, fmin, fmax)


def test_peak_frequency_between_points():
    freq = np.linspace(2.0e9, 3.0e9, 11)
    gain_db = 20 - 0.5 * ((freq - 2.437e9) / 1e8) ** 2
    network = make_network(freq, 0.1, 10 ** (gain_db / 20), 0.01, 0.1)

    assert peak_frequency(network) == pytest.approx(2.437e9, abs=1e3)


def test_peak_frequency_at_edge_raises():
    freq = np.linspace(2.0e9, 3.0e9, 11)
    network = make_network(freq, 0.1, np.linspace(1, 3, 11), 0.01, 0.1)

    with pytest.raises(MeasurementError, match="sweep edge"):
        peak_frequency(network)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_k_and_mu_hand_values():
    network = make_network([2.4e9], 0.5, 2.0, 0.1, 0.3)

    assert rollett_k(network)[0] == pytest.approx(1.65625, abs=1e-9)
    assert mu_factor(network)[0] == pytest.approx(0.75 / 0.525, abs=1e-9)


def test_mu_sees_port_swap():
    swapped = make_network([2.4e9], 0.3, 0.1, 2.0, 0.5)

    assert rollett_k(swapped)[0] == pytest.approx(1.65625, abs=1e-9)
    assert mu_factor(swapped)[0] == pytest.approx(0.91 / 0.715, abs=1e-9)


def test_k_follows_rollett_over_a_sweep():
    rng = np.random.default_rng(7)
    values = [0.5 * (rng.random(20) + 1j * rng.random(20)) for _ in range(4)]
    s11, s21, s12, s22 = values[0], 4 * values[1], 0.1 * values[2], values[3]
    network = make_network(np.linspace(1e9, 3e9, 20), s11, s21, s12, s22)
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))

    np.testing.assert_allclose(rollett_k(network), expected, rtol=1e-12)


def test_unilateral_k_raises():
    network = make_network([2.4e9], 0.5, 2.0, 0.0, 0.3)

    with pytest.raises(MeasurementError, match="S12 S21 is zero"):
        rollett_k(network)


# ------------------------------------------------------------------------------
# Group delay
# ------------------------------------------------------------------------------

def test_group_delay_of_a_pure_delay():
    freq = np.linspace(2e9, 3e9, 101)
    network = make_network(freq, 0.1, 3 * np.exp(-2j * np.pi * freq * 0.8e-9), 0.01, 0.1)

    swept, delay = group_delay(network)

    assert swept.tolist() == freq.tolist()
    np.testing.assert_allclose(delay, 0.8e-9, rtol=1e-9)


def test_group_delay_of_a_one_pole_filter():
    # 1 / (1 + j f / fp) delays by (1 / (2 pi fp)) / (1 + (f / fp)^2)
    pole = 1e9
    freq = np.linspace(0.1e9, 3e9, 2901)
    network = make_network(freq, 0.1, 1 / (1 + 1j * freq / pole), 0.01, 0.1)

    _, delay = group_delay(network)

    expected = 1 / (2 * np.pi * pole) / (1 + (freq / pole) ** 2)
    np.testing.assert_allclose(delay, expected, rtol=1e-5)
    assert delay[np.searchsorted(freq, pole)] == pytest.approx(79.577e-12, rel=1e-4)


def test_group_delay_reads_the_asked_trace():
    freq = np.linspace(2e9, 3e9, 51)
    network = make_network(freq, 0.1, np.exp(-2j * np.pi * freq * 0.8e-9),
                           np.exp(-2j * np.pi * freq * 0.3e-9), 0.1)

    np.testing.assert_allclose(group_delay(network, 2, 1)[1], 0.8e-9, rtol=1e-9)
    np.testing.assert_allclose(group_delay(network, 1, 2)[1], 0.3e-9, rtol=1e-9)


def test_group_delay_of_a_phase_advance_is_negative():
    freq = np.linspace(2e9, 3e9, 51)
    network = make_network(freq, 0.1, np.exp(2j * np.pi * freq * 0.2e-9), 0.01, 0.1)

    np.testing.assert_allclose(group_delay(network)[1], -0.2e-9, rtol=1e-9)


@pytest.mark.parametrize("freq, s21, reason", [
    (np.linspace(2e9, 3e9, 11), np.exp(-2j * np.pi * np.linspace(2e9, 3e9, 11) * 3e-9),
     "more than a quarter between sweep points"),
    (np.linspace(2e9, 3e9, 11), np.r_[1.0, 0.0, np.ones(9)], "is zero"),
    (np.array([2e9, 3e9]), np.ones(2), "too few for a delay"),
])
def test_group_delay_refuses(freq, s21, reason):
    with pytest.raises(MeasurementError, match=reason):
        group_delay(make_network(freq, 0.1, s21, 0.01, 0.1))
