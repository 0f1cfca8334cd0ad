# ==============================================================================
# test_settling.py
# Tests of the tone envelope and the settling time
# ==============================================================================

import math

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.settling import settling_time, tone_envelope

FREQUENCY = 1e3
STEP      = 1e-5
CYCLES    = 2
TAU       = 0.05
ONE_DB    = 10 ** (-1 / 20)


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

def test_envelope_of_a_steady_tone_on_an_offset():
    time = grid(0.02)
    signal = 0.3 + 1.5 * np.cos(2 * np.pi * FREQUENCY * time + 0.4)

    centres, envelope = tone_envelope(time, signal, FREQUENCY, CYCLES)

    np.testing.assert_allclose(envelope, 1.5, rtol=1e-9)
    assert centres[0] == pytest.approx((CYCLES / FREQUENCY - STEP) / 2, rel=1e-9)
    assert centres.size == time.size - int(round(CYCLES / FREQUENCY / STEP)) + 1


def test_envelope_step_is_stamped_at_the_window_centre():
    # The amplitude doubles at 10 ms, so the window centred there holds
    # half of each and reads the mean.
    time = grid(0.02)
    signal = np.where(time < 0.01, 1.0, 2.0) * np.sin(2 * np.pi * FREQUENCY * time)

    centres, envelope = tone_envelope(time, signal, FREQUENCY, CYCLES)

    assert envelope[centres < 0.01 - CYCLES / FREQUENCY / 2] == pytest.approx(1.0, rel=1e-9)
    assert envelope[centres > 0.01 + CYCLES / FREQUENCY / 2] == pytest.approx(2.0, rel=1e-9)
    assert np.interp(1.5, envelope[:-1], centres[:-1]) == pytest.approx(0.01, abs=2 * STEP)


def test_envelope_refuses_part_cycles():
    time = grid(0.02)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_envelope(time, np.sin(2 * np.pi * 1.1e3 * time), 1.1e3, 1)


def test_envelope_refuses_a_non_uniform_grid():
    time = grid(0.02)
    time[500] += 0.1 * STEP
    with pytest.raises(MeasurementError, match="not uniform"):
        tone_envelope(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, CYCLES)


def test_envelope_refuses_garbled_input():
    time = grid(0.02)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    broken = signal.copy()
    broken[100] = np.nan

    with pytest.raises(MeasurementError, match="non-finite"):
        tone_envelope(time, broken, FREQUENCY, CYCLES)
    with pytest.raises(MeasurementError, match="equal length"):
        tone_envelope(time, signal[:-1], FREQUENCY, CYCLES)
    with pytest.raises(MeasurementError, match="at least 3"):
        tone_envelope([], [], FREQUENCY, CYCLES)
    with pytest.raises(MeasurementError, match="longer than the record"):
        tone_envelope(time[:150], signal[:150], FREQUENCY, CYCLES)


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_rising_envelope_settles_after_its_time_constants():
    # 1 - exp(-t/tau) reaches -1 dB of its final value at tau ln(1/(1 - 0.891))
    time = grid(1.0)
    start = 0.2
    envelope = 3.0 * np.where(time > start, 1 - np.exp(-(time - start) / TAU), 0.0)

    settle, final = settling_time(time, envelope, start, 0.8, 1.0)

    assert settle == pytest.approx(TAU * math.log(1 / (1 - ONE_DB)), rel=1e-3)
    assert final == pytest.approx(3.0, rel=1e-5)


def test_overshoot_settles_from_above():
    # 1 + 2 exp(-t/tau) falls to +1 dB at tau ln(2/(10^(1/20) - 1))
    time = grid(1.0)
    start = 0.1
    envelope = np.where(time > start, 1 + 2 * np.exp(-(time - start) / TAU), 0.0)

    settle, _ = settling_time(time, envelope, start, 0.8, 1.0)

    assert settle == pytest.approx(TAU * math.log(2 / (1 / ONE_DB - 1)), rel=1e-3)


def test_a_dip_after_the_first_entry_counts():
    # The envelope enters the band at 0.3, leaves it from 0.5 to 0.6 and
    # stays after that, so only the last entry counts.
    time = grid(1.0)
    envelope = np.where(time < 0.3, 0.1, 1.0)
    envelope[(time >= 0.5) & (time < 0.6)] = 0.5

    settle, _ = settling_time(time, envelope, 0.2, 0.8, 1.0)

    assert settle == pytest.approx(0.4, abs=2 * STEP)


def test_envelope_inside_the_band_from_the_start_settles_at_once():
    time = grid(1.0)
    envelope = np.where(time < 0.2, 0.1, 1.0)

    settle, _ = settling_time(time, envelope, 0.3, 0.8, 1.0)

    assert settle == 0.0


def test_record_ending_before_the_envelope_settles_fails():
    time = grid(1.0)
    envelope = time / time[-1] + 0.01

    with pytest.raises(MeasurementError, match="ended before it settled"):
        settling_time(time, envelope, 0.1, 0.8, 1.0)


def test_settling_refuses_garbled_input():
    time = grid(1.0)
    envelope = np.ones_like(time)
    broken = envelope.copy()
    broken[10] = np.inf

    with pytest.raises(MeasurementError, match="non-finite"):
        settling_time(time, broken, 0.1, 0.8, 1.0)
    with pytest.raises(MeasurementError, match="equal length"):
        settling_time(time, envelope[:-1], 0.1, 0.8, 1.0)
    with pytest.raises(MeasurementError, match="cannot be negative"):
        settling_time(time, -envelope, 0.1, 0.8, 1.0)
    with pytest.raises(MeasurementError, match="strictly increasing"):
        settling_time(time[::-1], envelope, 0.1, 0.8, 1.0)
    with pytest.raises(MeasurementError, match="in order"):
        settling_time(time, envelope, 0.9, 0.8, 1.0)
    with pytest.raises(MeasurementError, match="positive"):
        settling_time(time, envelope, 0.1, 0.8, 0.0)
    with pytest.raises(MeasurementError, match="at least 2"):
        settling_time([], [], 0.1, 0.8, 1.0)
