# ==============================================================================
# views.py
# Touchstone files of every corner and code for system users
# ==============================================================================
"""Convert the rf testbench runs into one Touchstone file for each corner and code.

    python3 -m taigate.views touchstone BENCH_FOLDER OUTPUT_FOLDER

BENCH_FOLDER holds the run folder of each corner (build/signoff/taigate.sim.rf/
spec/rf after 'signoff sim signoff/taigate.toml rf --samples 0').
"""

import sys
from pathlib import Path

import numpy as np
import skrf

from taigate import runs
from taigate.errors import MeasurementError
from taigate.touchstone import REFERENCE_OHMS, read_touchstone, write_touchstone

CODES     = range(8)
GENERATOR = "taigate.views"
COILS     = "ip/coil_q10.sp"


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def merge_sweeps(band, wide):
    """One network of the band sweep and the wide sweep's points outside it."""
    if not (wide.f[0] < band.f[0] and band.f[-1] < wide.f[-1]):
        raise MeasurementError(
            f"band sweep {band.f[0]:g} to {band.f[-1]:g} Hz is not inside the wide sweep "
            f"{wide.f[0]:g} to {wide.f[-1]:g} Hz")
    outside = (wide.f < band.f[0]) | (wide.f > band.f[-1])
    freq = np.concatenate([wide.f[outside], band.f])
    s = np.concatenate([wide.s[outside], band.s])
    order = np.argsort(freq, kind="stable")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq[order], unit="Hz"),
                        s=s[order], z0=REFERENCE_OHMS)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def check_extracted(folder):
    kind = runs.source(folder)
    if kind != "extracted core":
        raise MeasurementError(f"{folder}: the run is of the {kind}, not of the extracted core")

    deck = folder / "corner.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: file not found")
    if not any(line.strip().endswith(COILS) for line in deck.read_text().splitlines()
               if line.lower().startswith(".include")):
        raise MeasurementError(f"{deck}: does not include {COILS}")


def header(corner, code, trimmed, vdd, temp, network, band):
    return [
        "Taigate LNA, port 1 RFIN, port 2 RFOUT",
        "source       extracted taigate_core (Magic, C only), coils Ls, L1 and L2 "
        "outside at Q = 10",
        f"corner       {corner}",
        f"code         {code}, " + ("the code trimmed at this corner" if code == trimmed
                                    else f"trim picks code {trimmed} at this corner"),
        f"supply       {vdd:g} V",
        f"temperature  {temp:g} C",
        f"sweep        {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz, "
        f"{len(network.f)} points, {len(band.f)} of them from "
        f"{band.f[0] / 1e9:g} to {band.f[-1] / 1e9:g} GHz",
        f"generator    {GENERATOR}, from the rf testbench of signoff/taigate.toml",
    ]


def convert_corner(bench_folder, corner, output, codes=CODES):
    """Write taigate_CORNER_codeN.s2p of one corner and return their paths."""
    folder = runs.run_folder(bench_folder, corner)
    check_extracted(folder)
    vdd, temp = runs.conditions(folder)
    trimmed = runs.read_log(folder).integer("code")

    written = []
    for code in codes:
        band = read_touchstone(folder / f"corner_band_{code}.s2p")
        wide = read_touchstone(folder / f"corner_wide_{code}.s2p")
        network = merge_sweeps(band, wide)
        path = Path(output) / f"taigate_{corner}_code{code}.s2p"
        write_touchstone(network, path, header(corner, code, trimmed, vdd, temp, network, band))
        written.append(path)
    return written


def convert(bench_folder, output, corners=runs.CORNERS, codes=CODES):
    """Check every corner's run folder, then write the Touchstone files."""
    for corner in corners:
        runs.run_folder(bench_folder, corner)
    Path(output).mkdir(parents=True, exist_ok=True)
    return [path for corner in corners
            for path in convert_corner(bench_folder, corner, output, codes)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "touchstone":
        print(__doc__, file=sys.stderr)
        return 2
    try:
        written = convert(argv[1], argv[2])
    except MeasurementError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"views: {len(written)} Touchstone files in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
