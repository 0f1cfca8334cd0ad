# ==============================================================================
# noise.py
# Noise figure from ngspice noise analysis
# ==============================================================================
"""Noise figure from the ``inoise_spectrum`` of an ngspice ``.noise`` run.

The testbench places the source resistor at 290 K (``dtemp``), makes the
load resistor noiseless (``noisy=0``) and runs ``.noise v(out) vsrc``.
The input-referred density is then the total output noise divided by the
gain from ``vsrc``, and the IEEE noise factor is

    F = inoise^2 / (4 k T0 Rs),  T0 = 290 K.
"""

import numpy as np

from taigate.errors import MeasurementError
from taigate.spicedata import read_real

BOLTZMANN      = 1.380649e-23     # J/K
T0             = 290.0            # K
FACTOR_MARGIN  = 1e-6


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_figure_db(inoise_density, source_resistance):
    """Return the noise figure in dB from the input-referred density in V/sqrt(Hz)."""
    density = np.asarray(inoise_density, dtype=float)
    if not source_resistance > 0:
        raise MeasurementError(f"source resistance must be positive, got {source_resistance}")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("input noise density must be finite and positive")

    factor = density ** 2 / (4 * BOLTZMANN * T0 * source_resistance)

    # A factor below 1 cannot come from a correct testbench. It means the
    # source resistor is not at 290 K, is noiseless, or Rs is wrong.
    if np.any(factor < 1 - FACTOR_MARGIN):
        raise MeasurementError(
            f"noise factor {float(np.min(factor)):.6f} is below 1 "
            f"for Rs = {source_resistance:g} ohm")

    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_noise(path):
    """Read ``wrdata FILE inoise_spectrum onoise_spectrum``.

    Return (freq, inoise, onoise), both densities in V/sqrt(Hz).
    """
    freq, (inoise, onoise) = read_real(path, 2)
    for name, density in (("inoise", inoise), ("onoise", onoise)):
        if np.any(density <= 0):
            row = int(np.argmax(density <= 0)) + 1
            raise MeasurementError(f"{path}: {name} density is not positive at data row {row}")
    return freq, inoise, onoise


def noise_figure_at(path, frequency, source_resistance):
    """Return the noise figure in dB at one frequency of a noise file.

    The noise power density is interpolated linearly between sweep points.
    """
    freq, inoise, _ = read_noise(path)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(
            f"{path}: {frequency:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    power = np.interp(frequency, freq, inoise ** 2)
    return noise_figure_db(np.sqrt(power), source_resistance)
