# ==============================================================================
# trim.py
# Tuning code selection from peak frequencies
# ==============================================================================

import math

from taigate.errors import MeasurementError

# band centre and the specification's peak offset limit
TARGET_HZ       = 2.44e9
OFFSET_LIMIT_HZ = 40e6


def _check(peaks):
    if not peaks:
        raise MeasurementError("no trim codes given")
    for code, peak in peaks.items():
        if not math.isfinite(peak):
            raise MeasurementError(f"peak frequency of code {code} is not finite ({peak})")


def pick_code(peaks, target=TARGET_HZ):
    """Return the code whose peak frequency lies nearest the target.

    ``peaks`` maps each code to its peak frequency in Hz. When two codes are
    exactly equally far from the target, the lower code is returned.
    """
    _check(peaks)
    return min(peaks, key=lambda code: (abs(peaks[code] - target), code))


def peak_offset_hz(peaks, code, target=TARGET_HZ):
    """Return the peak frequency of a code minus the target, in Hz."""
    _check(peaks)
    if code not in peaks:
        raise MeasurementError(f"trim code {code} is not in the peak table")
    return peaks[code] - target
