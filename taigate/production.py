# ==============================================================================
# production.py
# Trim code from one measurement at code 3
# ==============================================================================
"""Pick the trim code of one die from its measured S-parameters.

    python3 -m taigate.production PATTERN

PATTERN names the die's two-port Touchstone files and holds {code}, for
example 'die07_code{code}.s2p'. The file of code 3 is read first, and the
command then asks for the code it predicts and at most one neighbour.
The result is printed as 'name = value' lines:

    ratio             (fitted code 3 peak / measured code 3 peak) squared
    predicted_code    code that the scaled tank puts nearest 2.44 GHz
    peak_codeN_ghz    measured S21 peak of each code, in the order taken
    measurements      number of files read
    code              chosen code
    peak_offset_mhz   peak of the chosen code minus 2.44 GHz

The exit status tells the tester what to do with the die:

    0   the chosen code puts the peak within the limit, and the die is trimmed
    1   a file is missing or cannot be read, and nothing is printed
    2   the command was not given exactly one pattern
    3   the chosen code leaves the peak outside the limit, and the die fails

The limit is the specification's peak offset limit, 40 MHz either side of
2.44 GHz (taigate.trim.OFFSET_LIMIT_HZ). A die with status 3 still gets its
result lines, and stderr holds one line naming the code and its offset.
Only the measured codes are judged, so such a die lies outside the range
of the bank or has a tank that the prediction cannot follow. For a missing
file the message names the code that must be measured.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from taigate.errors import MeasurementError
from taigate.rf import peak_frequency
from taigate.touchstone import read_touchstone
from taigate.trim import OFFSET_LIMIT_HZ, TARGET_HZ, pick_code

TANK_HENRY  = 5.25e-9     # L2 and its bond wire
CODES       = range(8)
FIRST_CODE  = 3

# exit statuses
UNREADABLE  = 1
USAGE       = 2
OUT_OF_BAND = 3

# The trim_peak_codeN_ghz figures of the rf testbench on the extracted
# core at tt, under the trim conditions 27 C and 1.8 V, and the tank that
# fit_tank draws from them.
DESIGN_PEAKS_HZ = {0: 2.5663e9, 1: 2.5260e9, 2: 2.4875e9, 3: 2.4509e9,
                   4: 2.4176e9, 5: 2.3853e9, 6: 2.3542e9, 7: 2.3242e9}
C0_FARAD        = 733.49e-15
STEP_FARAD      = 22.893e-15


# ------------------------------------------------------------------------------
# Tank equation
# ------------------------------------------------------------------------------

def capacitance(frequency, inductance=TANK_HENRY):
    """Capacitance that resonates with the inductance at the frequency."""
    return 1.0 / (inductance * (2 * math.pi * frequency) ** 2)


def resonance(capacitance, inductance=TANK_HENRY):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_peaks(c0, step, inductance=TANK_HENRY):
    """{code: resonance in Hz} of a tank holding c0 + code * step."""
    return {code: resonance(c0 + code * step, inductance) for code in CODES}


def fit_tank(peaks, inductance=TANK_HENRY):
    """Return (c0, step) in farad, fitted to {code: peak in Hz} by least squares.

    The fit is made on the capacitance of each peak, which is linear in
    the code, and not on the frequency, which is not.
    """
    if len(peaks) < 2:
        raise MeasurementError(f"a tank fit needs at least two codes, given {len(peaks)}")
    for code, peak in peaks.items():
        if not (math.isfinite(peak) and peak > 0):
            raise MeasurementError(f"peak frequency of code {code} is not a positive number ({peak})")

    codes = np.array(sorted(peaks), dtype=float)
    caps = np.array([capacitance(peaks[code], inductance) for code in sorted(peaks)])
    step, c0 = np.polyfit(codes, caps, 1)
    return float(c0), float(step)


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

@dataclass
class Trim:
    code: int
    predicted: int
    ratio: float
    peaks: dict = field(default_factory=dict)
    predicted_peaks: dict = field(default_factory=dict)
    target: float = TARGET_HZ

    @property
    def offset_hz(self):
        """Peak of the chosen code minus the target."""
        return self.peaks[self.code] - self.target

    def in_band(self, limit=OFFSET_LIMIT_HZ):
        """True when the chosen code puts the peak within limit of the target."""
        return abs(self.offset_hz) <= limit


def trim_die(measure, target=TARGET_HZ, c0=C0_FARAD, step=STEP_FARAD, inductance=TANK_HENRY):
    """Pick the code of one die; measure(code) returns its skrf.Network.

    Every code is measured at most once, so a die whose predicted code is
    3 takes one measurement. Trim.peaks holds the measured codes in the
    order they were taken.
    """
    peaks = {}

    def peak(code):
        if code not in peaks:
            network = measure(code)
            try:
                peaks[code] = peak_frequency(network)
            except MeasurementError as error:
                raise MeasurementError(f"trim code {code}: {error}") from error
        return peaks[code]

    # The ratio takes the fitted code 3 peak, so that the scaled tank
    # gives exactly the measured code 3 peak.
    design = tank_peaks(c0, step, inductance)
    ratio = (design[FIRST_CODE] / peak(FIRST_CODE)) ** 2
    predicted_peaks = tank_peaks(c0 * ratio, step * ratio, inductance)
    predicted = pick_code(predicted_peaks, target)

    # confirmation and neighbour
    candidates = [predicted]
    offset = peak(predicted) - target
    neighbour = predicted + 1 if offset > 0 else predicted - 1
    if neighbour in CODES:
        half_step = abs(predicted_peaks[predicted] - predicted_peaks[neighbour]) / 2
        if abs(offset) > half_step:
            peak(neighbour)
            candidates.append(neighbour)

    code = pick_code({each: peaks[each] for each in candidates}, target)
    return Trim(code, predicted, ratio, peaks, predicted_peaks, target)


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def file_measurement(pattern):
    """measure(code) that reads the file named by pattern with {code} filled in."""
    if "{code}" not in pattern:
        raise MeasurementError(f"file pattern {pattern!r} does not hold {{code}}")
    try:
        pattern.format(code=FIRST_CODE)
    except (KeyError, IndexError, ValueError):
        raise MeasurementError(
            f"file pattern {pattern!r} may hold no braces other than {{code}}") from None

    def measure(code):
        path = Path(pattern.format(code=code))
        if not path.exists():
            raise MeasurementError(f"{path}: file not found; measure trim code {code} into it")
        return read_touchstone(path)

    return measure


def report(result):
    """The result as 'name = value' lines."""
    lines = [f"ratio = {result.ratio:.5f}", f"predicted_code = {result.predicted}"]
    lines += [f"peak_code{code}_ghz = {peak / 1e9:.4f}" for code, peak in result.peaks.items()]
    lines += [f"measurements = {len(result.peaks)}",
              f"code = {result.code}",
              f"peak_offset_mhz = {result.offset_hz / 1e6:+.1f}"]
    return lines


def failure(result, limit=OFFSET_LIMIT_HZ):
    """One line that fails a die left out of band, or None for a die in band."""
    if result.in_band(limit):
        return None
    return (f"production: FAIL, code {result.code} leaves the S21 peak "
            f"{result.offset_hz / 1e6:+.1f} MHz from {result.target / 1e9:g} GHz, "
            f"more than {limit / 1e6:g} MHz")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return USAGE
    try:
        result = trim_die(file_measurement(argv[0]))
    except MeasurementError as error:
        print(f"production: {error}", file=sys.stderr)
        return UNREADABLE

    print("\n".join(report(result)))
    message = failure(result)
    if message:
        print(message, file=sys.stderr)
        return OUT_OF_BAND
    return 0


if __name__ == "__main__":
    sys.exit(main())
