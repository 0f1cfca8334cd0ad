# ==============================================================================
# iip3.py
# Two-tone third-order intercept
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from taigate.errors import MeasurementError

GRID_TOLERANCE    = 1e-2
CYCLE_TOLERANCE   = 1e-6
MIN_LEVELS        = 3
FUNDAMENTAL_SLOPE = (0.8, 1.2)
IM3_SLOPE         = (2.5, 3.5)


# ------------------------------------------------------------------------------
# Tone amplitudes
# ------------------------------------------------------------------------------

def tone_amplitudes(time, signal, frequencies):
    """Return the peak amplitude of each frequency in a uniformly sampled window.

    The window runs from the first to the last sample, both included, and
    must hold an integer number of cycles of every frequency. Resample
    ngspice transient output with ``linearize`` before calling.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(
            f"time and signal must be 1-D of equal length, got {time.shape} and {signal.shape}")
    if time.size < 3:
        raise MeasurementError(f"at least 3 samples are needed, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("time or signal contains non-finite values")

    # uniform grid check
    window = time[-1] - time[0]
    step = window / (time.size - 1)

    # Allow 1e-2 of a step because wrdata prints 9 significant digits, which
    # moves the late time stamps of a 1e6-sample window by up to 5e-3 steps.
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > GRID_TOLERANCE * step:
        raise MeasurementError("time grid is not uniform (resample with linearize)")

    # whole cycles
    for frequency in frequencies:
        if not 0 < frequency < 0.5 / step:
            raise MeasurementError(
                f"{frequency:g} Hz is not between 0 and the Nyquist frequency {0.5 / step:g} Hz")
        cycles = frequency * window
        if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
            raise MeasurementError(
                f"window of {window:g} s holds {cycles:.9g} cycles of {frequency:g} Hz, "
                "not an integer")

    # Trapezoid weights give the end samples half weight, so a closed
    # window of whole cycles sums each period exactly once.
    weights = np.full(time.size, step)
    weights[[0, -1]] *= 0.5
    grid = np.arange(time.size) * step

    phasors = np.exp(-2j * np.pi * np.outer(frequencies, grid)) @ (weights * signal)
    return 2.0 * np.abs(phasors) / window


# ------------------------------------------------------------------------------
# Intercept fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    oip3_dbm: float
    fundamental_slope: float
    im3_slope: float


def fit_intercept(input_dbm, fundamental_dbm, im3_dbm):
    """Fit lines of slope 1 and 3 and return their intersection.

    Only the offsets are fitted. The free slopes of a plain linear
    regression are returned as well and must lie in 0.8..1.2 and 2.5..3.5,
    otherwise the levels are outside the weakly nonlinear range.
    """
    level = np.asarray(input_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    im3 = np.asarray(im3_dbm, dtype=float)

    if not (level.ndim == 1 and level.shape == fundamental.shape == im3.shape):
        raise MeasurementError("input, fundamental and IM3 levels must be 1-D of equal length")
    if level.size < MIN_LEVELS:
        raise MeasurementError(f"at least {MIN_LEVELS} input levels are needed, got {level.size}")
    if not all(np.all(np.isfinite(values)) for values in (level, fundamental, im3)):
        raise MeasurementError("levels contain non-finite values")
    if np.ptp(level) == 0:
        raise MeasurementError("input levels are all equal")

    # free slopes
    fundamental_slope = float(np.polyfit(level, fundamental, 1)[0])
    im3_slope = float(np.polyfit(level, im3, 1)[0])

    if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
        raise MeasurementError(
            f"fundamental slope {fundamental_slope:.3f} is outside "
            f"{FUNDAMENTAL_SLOPE[0]}..{FUNDAMENTAL_SLOPE[1]}, levels are not weakly nonlinear")
    if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
        raise MeasurementError(
            f"IM3 slope {im3_slope:.3f} is outside "
            f"{IM3_SLOPE[0]}..{IM3_SLOPE[1]}, levels are not weakly nonlinear")

    # fixed-slope offsets
    gain = float(np.mean(fundamental - level))
    im3_offset = float(np.mean(im3 - 3 * level))

    iip3 = (gain - im3_offset) / 2
    return Intercept(iip3_dbm=iip3, oip3_dbm=iip3 + gain,
                     fundamental_slope=fundamental_slope, im3_slope=im3_slope)


def single_level_intercept(input_dbm, fundamental_dbm, im3_dbm):
    """Intercept from one level alone, taking the slopes as exactly 1 and 3."""
    values = np.array([input_dbm, fundamental_dbm, im3_dbm], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise MeasurementError("one finite input, fundamental and IM3 level is needed")
    if im3_dbm >= fundamental_dbm:
        raise MeasurementError(f"IM3 at {im3_dbm:g} dBm is not below the fundamental at {fundamental_dbm:g} dBm")
    return float(input_dbm + (fundamental_dbm - im3_dbm) / 2)
