# ==============================================================================
# settling.py
# Tone envelope and settling time after an edge
# ==============================================================================

import numpy as np

from taigate.errors import MeasurementError

GRID_TOLERANCE  = 1e-2
CYCLE_TOLERANCE = 1e-6


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

def _uniform_step(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(
            f"time and signal must be 1-D of equal length, got {time.shape} and {signal.shape}")
    if time.size < 3:
        raise MeasurementError(f"at least 3 samples are needed, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("time or signal contains non-finite values")

    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > GRID_TOLERANCE * step:
        raise MeasurementError("time grid is not uniform (resample with linearize)")
    return time, signal, step


def tone_envelope(time, signal, frequency, cycles):
    """Amplitude of one tone in a window of whole cycles that slides by one sample.

    Returns the window centres and the peak amplitude in each window. The
    window holds cycles periods of frequency, which must be a whole number
    of samples of the uniform grid.
    """
    time, signal, step = _uniform_step(time, signal)
    if not 0 < frequency < 0.5 / step:
        raise MeasurementError(
            f"{frequency:g} Hz is not between 0 and the Nyquist frequency {0.5 / step:g} Hz")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"the window must hold a whole number of cycles, got {cycles}")

    span = cycles / frequency / step
    samples = int(round(span))
    if abs(span - samples) > CYCLE_TOLERANCE * span:
        raise MeasurementError(
            f"{cycles} cycles of {frequency:g} Hz are {span:.9g} samples, not a whole number")
    if samples >= time.size:
        raise MeasurementError(f"the window of {samples} samples is longer than the record")

    # Running sums of the demodulated signal give every window's phasor
    # in one pass. The phase runs from the grid, not the printed times.
    grid = np.arange(time.size) * step
    running = np.concatenate([[0.0], np.cumsum(signal * np.exp(-2j * np.pi * frequency * grid))])
    phasors = running[samples:] - running[:-samples]
    centres = time[:time.size - samples + 1] + (samples - 1) * step / 2
    return centres, 2.0 * np.abs(phasors) / samples


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def settling_time(time, envelope, start, final_from, tolerance_db):
    """Time from start until the envelope stays within tolerance_db of its final value.

    The final value is the mean envelope from final_from to the end, and
    every sample there must lie within the tolerance, or the record ended
    before the envelope settled. An envelope inside the tolerance from
    start onwards gives 0. Returns the settling time and the final value.
    """
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if time.ndim != 1 or time.shape != envelope.shape:
        raise MeasurementError(
            f"time and envelope must be 1-D of equal length, got {time.shape} and {envelope.shape}")
    if time.size < 2:
        raise MeasurementError(f"at least 2 samples are needed, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(envelope))):
        raise MeasurementError("time or envelope contains non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if np.any(envelope < 0):
        raise MeasurementError("an envelope cannot be negative")
    if not tolerance_db > 0:
        raise MeasurementError(f"the tolerance must be positive, got {tolerance_db} dB")
    if not time[0] <= start < final_from < time[-1]:
        raise MeasurementError(
            f"start {start:g} s and final window {final_from:g} s must lie in order "
            f"inside the record, {time[0]:g} to {time[-1]:g} s")

    final = float(np.mean(envelope[time >= final_from]))
    if final <= 0:
        raise MeasurementError("the final envelope is zero")
    low, high = final * 10 ** (-tolerance_db / 20), final * 10 ** (tolerance_db / 20)
    outside = (envelope < low) | (envelope > high)
    if np.any(outside & (time >= final_from)):
        raise MeasurementError(
            f"the envelope leaves {tolerance_db:g} dB of its final value after "
            f"{final_from:g} s, so the record ended before it settled")

    late = outside & (time >= start)
    if not np.any(late):
        return 0.0, final
    last = int(np.flatnonzero(late)[-1])
    return float(time[last + 1] - start), final
