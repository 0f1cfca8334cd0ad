# ==============================================================================
# views.py
# Touchstone files of every corner and code for system users
# ==============================================================================
"""Convert the rf testbench runs into Touchstone files for every corner and code.

    python3 -m taigate.views touchstone BENCH_FOLDER OUTPUT_FOLDER

BENCH_FOLDER holds the run folder of each corner (build/signoff/taigate.sim.rf/
spec/rf after 'signoff sim signoff/taigate.toml rf --samples 0'). Two sets
of files are written, and the header of every file states its conditions.

    taigate_CORNER_codeN.s2p        the corner's own supply and temperature,
                                    0.1 to 10 GHz with the band sweep inside
    taigate_CORNER_trim_codeN.s2p   the trim conditions (27 C and 1.8 V) with
                                    the corner's process, resistor and
                                    capacitor models, band sweep alone

The first set is what the part does in the field after trim. The second set
is what the trim tester measures on a die of that corner, so it is the set
to try the production trim on. The trim set comes from the trim_band_N.s2p
files and trim_header.spice of each run, and its supply and temperature are
checked against the trim conditions of the testbench.
"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

from taigate import runs
from taigate.benches.fixture import TRIM_TEMP, TRIM_VDD
from taigate.errors import MeasurementError
from taigate.touchstone import REFERENCE_OHMS, read_touchstone, write_touchstone

CODES       = range(8)
GENERATOR   = "taigate.views"
COILS       = "ip/coil_q10.sp"
TRIM_HEADER = "trim_header.spice"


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


def trim_conditions(folder):
    """(supply, temperature) of the run's trim sweep, which must be the trim conditions."""
    vdd, temp = runs.conditions(folder, TRIM_HEADER)
    if not (math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP)):
        raise MeasurementError(
            f"{folder / TRIM_HEADER}: {vdd:g} V and {temp:g} C are not the trim conditions "
            f"{TRIM_VDD:g} V and {TRIM_TEMP:g} C")
    return vdd, temp


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def code_line(code, trimmed):
    return f"code         {code}, " + ("the code trimmed at this corner" if code == trimmed
                                     else f"trim picks code {trimmed} at this corner")


def header(corner, code, trimmed, vdd, temp, network, band):
    return [
        "Taigate LNA, port 1 RFIN, port 2 RFOUT",
        "source       extracted taigate_core (Magic, C only), coils Ls, L1 and L2 "
        "outside at Q = 10",
        f"corner       {corner}",
        f"conditions   the corner's own supply and temperature "
        f"(taigate_{corner}_trim_codeN.s2p holds the trim conditions)",
        code_line(code, trimmed),
        f"supply       {vdd:g} V",
        f"temperature  {temp:g} C",
        f"sweep        {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz, "
        f"{len(network.f)} points, {len(band.f)} of them from "
        f"{band.f[0] / 1e9:g} to {band.f[-1] / 1e9:g} GHz",
        f"generator    {GENERATOR}, from the rf testbench of signoff/taigate.toml",
    ]


def trim_header(corner, code, trimmed, vdd, temp, corner_vdd, corner_temp, band):
    return [
        "Taigate LNA, port 1 RFIN, port 2 RFOUT, at the trim conditions",
        "source       extracted taigate_core (Magic, C only), coils Ls, L1 and L2 "
        "outside at Q = 10",
        f"corner       {corner} process, resistor and capacitor models",
        f"conditions   trim tester, {vdd:g} V and {temp:g} C (taigate_{corner}_codeN.s2p "
        f"holds the corner's own {corner_vdd:g} V and {corner_temp:g} C)",
        code_line(code, trimmed),
        f"supply       {vdd:g} V",
        f"temperature  {temp:g} C",
        f"sweep        {band.f[0] / 1e9:g} to {band.f[-1] / 1e9:g} GHz, "
        f"{len(band.f)} points, band sweep alone",
        f"generator    {GENERATOR}, from the rf testbench of signoff/taigate.toml",
    ]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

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


def convert_trim_corner(bench_folder, corner, output, codes=CODES):
    """Write taigate_CORNER_trim_codeN.s2p of one corner and return their paths."""
    folder = runs.run_folder(bench_folder, corner)
    check_extracted(folder)
    corner_vdd, corner_temp = runs.conditions(folder)
    vdd, temp = trim_conditions(folder)
    trimmed = runs.read_log(folder).integer("code")

    written = []
    for code in codes:
        band = read_touchstone(folder / f"trim_band_{code}.s2p")
        path = Path(output) / f"taigate_{corner}_trim_code{code}.s2p"
        write_touchstone(band, path, trim_header(corner, code, trimmed, vdd, temp,
                                                 corner_vdd, corner_temp, band))
        written.append(path)
    return written


def convert(bench_folder, output, corners=runs.CORNERS, codes=CODES):
    """Check every corner's run folder, then write the files at each corner's conditions."""
    for corner in corners:
        runs.run_folder(bench_folder, corner)
    Path(output).mkdir(parents=True, exist_ok=True)
    return [path for corner in corners
            for path in convert_corner(bench_folder, corner, output, codes)]


def convert_trim(bench_folder, output, corners=runs.CORNERS, codes=CODES):
    """Check every corner's run folder, then write the files at the trim conditions."""
    for corner in corners:
        runs.run_folder(bench_folder, corner)
    Path(output).mkdir(parents=True, exist_ok=True)
    return [path for corner in corners
            for path in convert_trim_corner(bench_folder, corner, output, codes)]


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
        trimmed = convert_trim(argv[1], argv[2])
    except MeasurementError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"views: {len(written)} Touchstone files at the corners' own conditions and "
          f"{len(trimmed)} at the trim conditions in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
