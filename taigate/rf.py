# ==============================================================================
# rf.py
# Gain, match and stability figures
# ==============================================================================

import numpy as np

from taigate.errors import MeasurementError


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def db20(x):
    """Return 20 log10 |x| as a float or an array."""
    magnitude = np.abs(np.asarray(x))
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("non-finite value in dB conversion")
    if np.any(magnitude == 0):
        raise MeasurementError("zero magnitude has no value in dB")

    result = 20.0 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def _label(network):
    return f"network {network.name}" if network.name else "network"


def _sweep(network):
    if network.nports != 2:
        raise MeasurementError(f"{_label(network)} has {network.nports} ports, not 2")

    freq = np.asarray(network.f, dtype=float)
    if freq.size == 0:
        raise MeasurementError(f"{_label(network)} has no frequency points")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{_label(network)} frequencies are not strictly increasing")
    return freq


def _trace(network, m, n):
    if m not in (1, 2) or n not in (1, 2):
        raise ValueError(f"port indices must be 1 or 2, got S{m}{n}")

    trace = network.s[:, m - 1, n - 1]
    if not np.all(np.isfinite(trace)):
        raise MeasurementError(f"{_label(network)} S{m}{n} contains non-finite values")
    return trace


def _interpolate(freq, trace, frequency):
    return np.interp(frequency, freq, trace.real) + 1j * np.interp(frequency, freq, trace.imag)


# ------------------------------------------------------------------------------
# Gain and match
# ------------------------------------------------------------------------------

def s_db_at(network, m, n, frequency):
    """Return |Smn| in dB at one frequency, interpolated linearly in complex."""
    freq = _sweep(network)
    trace = _trace(network, m, n)

    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(
            f"{_label(network)}: {frequency:g} Hz is outside the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz")
    return db20(_interpolate(freq, trace, frequency))


def worst_db(network, m, n, fmin, fmax):
    """Return the largest |Smn| in dB over the closed band fmin to fmax.

    The interpolated values at both band edges are included along with
    every sweep point inside the band.
    """
    if fmin > fmax:
        raise ValueError(f"band edges are reversed ({fmin:g} > {fmax:g} Hz)")

    freq = _sweep(network)
    trace = _trace(network, m, n)

    if fmin < freq[0] or fmax > freq[-1]:
        raise MeasurementError(
            f"{_label(network)}: band {fmin:g} to {fmax:g} Hz is not covered by the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz")

    inside = (freq >= fmin) & (freq <= fmax)
    if not np.any(inside):
        raise MeasurementError(
            f"{_label(network)}: no sweep point lies in the band {fmin:g} to {fmax:g} Hz")

    edges = _interpolate(freq, trace, np.array([fmin, fmax]))
    return float(np.max(db20(np.concatenate([trace[inside], edges]))))


def peak_frequency(network):
    """Return the frequency of the largest |S21|.

    The sweep maximum is refined by a parabola through it and its two
    neighbours in dB.
    """
    freq = _sweep(network)
    gain = db20(_trace(network, 2, 1))

    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1:
        raise MeasurementError(
            f"{_label(network)}: largest |S21| is at the sweep edge ({freq[index]:g} Hz)")

    points = freq[index - 1:index + 2]
    span = points[2] - points[0]
    curvature, slope, _ = np.polyfit((points - points[1]) / span, gain[index - 1:index + 2], 2)

    # three equal points
    if curvature >= 0:
        return float(points[1])
    return float(points[1] - slope / (2.0 * curvature) * span)


def group_delay(network, m=2, n=1):
    """Return (frequency in Hz, group delay in s) of Smn at every sweep point.

    The delay is minus the slope of the unwrapped phase against angular
    frequency, by central differences inside the sweep and one-sided ones
    at its ends.
    """
    freq = _sweep(network)
    trace = _trace(network, m, n)
    if freq.size < 3:
        raise MeasurementError(f"{_label(network)} has {freq.size} points, too few for a delay")
    if np.any(trace == 0):
        raise MeasurementError(f"{_label(network)} S{m}{n} is zero, so its phase is undefined")

    # Unwrapping cannot tell a step of more than half a turn from one the
    # other way round, so a sweep that steps near that is refused.
    phase = np.unwrap(np.angle(trace))
    if np.max(np.abs(np.diff(phase))) > np.pi / 2:
        raise MeasurementError(
            f"{_label(network)}: S{m}{n} turns by more than a quarter between sweep points, "
            f"too coarse for a delay")
    return freq, -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def _parameters(network):
    _sweep(network)
    s11 = _trace(network, 1, 1)
    s12 = _trace(network, 1, 2)
    s21 = _trace(network, 2, 1)
    s22 = _trace(network, 2, 2)
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def rollett_k(network):
    """Return the Rollett stability factor K at every sweep point."""
    _, s12, s21, _, _ = _parameters(network)

    # scikit-rf returns infinity where S12 S21 is zero, which would pass
    # any lower limit on K.
    if np.any(np.abs(s12 * s21) == 0):
        raise MeasurementError(f"{_label(network)}: S12 S21 is zero, so K is undefined")

    return np.asarray(network.stability, dtype=float)


def mu_factor(network):
    """Return the Edwards-Sinsky factor mu (load plane) at every sweep point."""
    s11, s12, s21, s22, delta = _parameters(network)

    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError(f"{_label(network)}: mu is undefined (zero denominator)")

    return (1 - np.abs(s11) ** 2) / denominator
