# ==============================================================================
# curves.py
# Stability, delay, compression and supply figures
# ==============================================================================

import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from taigate import runs, stamp
from taigate.benches import stress
from taigate.benches.fixture import SimulationError
from taigate.benches.rf import BAND, ROW_STOP_HZ, TARGET_HZ
from taigate.errors import MeasurementError
from taigate.rf import group_delay, mu_factor, rollett_k
from taigate.spicedata import _read_text
from taigate.touchstone import read_touchstone

CODES          = range(8)
SIZE           = (9, 3.6)
BAND_GHZ       = tuple(edge / 1e9 for edge in BAND)
TARGET_GHZ     = TARGET_HZ / 1e9
STOP_GHZ       = ROW_STOP_HZ / 1e9
DELAY_GHZ      = (2.2, 2.7)
MU_AXIS        = (0.9, 2.0)
PRINTED_REL    = 1e-5
PRINTED_ABS    = 1e-4
CROSSING_DB    = 0.02
SUPPLY_FOLDER  = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<vdd>[0-9.]+)$")
SUPPLY_LOG     = "run.log"
SUPPLY_DECK    = "run.sp"

# rf testbench files of each coil model, and how each is drawn
COILS = {
    "series": ("corner_wide",       "-",  "series coil"),
    "lowdc":  ("corner_lowdc_wide", "--", "coil with 0.3 ohm DC"),
}


# ------------------------------------------------------------------------------
# Stability to 40 GHz
# ------------------------------------------------------------------------------

def least_stability(networks):
    """(frequency, least K, least mu) at each point over networks on one sweep."""
    freq = networks[0].f
    for network in networks[1:]:
        if not np.array_equal(network.f, freq):
            raise MeasurementError(f"{network.name}: sweep differs from {networks[0].name}")
    k = np.min([rollett_k(network) for network in networks], axis=0)
    mu = np.min([mu_factor(network) for network in networks], axis=0)
    return freq, k, mu


def stability_curves(folder):
    """{coil: (frequency, least K, least mu)} over the eight codes of one rf run.

    The least values up to 10 GHz and over the whole sweep must agree with
    the k_min, mu_min, k_min_40g and mu_min_40g lines that the run printed.
    """
    folder = Path(folder)
    log = runs.read_log(folder)
    curves = {}
    for coil, (stem, _, _) in COILS.items():
        networks = [read_touchstone(folder / f"{stem}_{code}.s2p") for code in CODES]
        freq, k, mu = least_stability(networks)
        if freq[-1] < ROW_STOP_HZ:
            raise MeasurementError(f"{folder / stem}_0.s2p: sweep ends at {freq[-1]:g} Hz, "
                                   f"below {ROW_STOP_HZ:g} Hz")

        inside = freq <= ROW_STOP_HZ * (1 + 1e-9)
        for name, values in (("k", k), ("mu", mu)):
            for label, keep in (("", inside), ("_40g", slice(None))):
                printed = log.value(f"{name}_min{label}_{coil}")
                drawn = float(np.min(values[keep]))
                if not math.isclose(drawn, printed, rel_tol=PRINTED_REL, abs_tol=PRINTED_ABS):
                    raise MeasurementError(
                        f"{folder}: the {coil} files give {name}_min{label} {drawn:.5g}, "
                        f"the log prints {printed:.5g}")
        curves[coil] = (freq, k, mu)
    return curves


def plot_stability(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())
    floor = stamp.spec_limit("stability", "min")
    if stamp.spec_limit("stability_mu", "min") != floor:
        raise MeasurementError("the K and mu rows have other limits, and the figure draws one")

    figure, (rollett, edwards) = plt.subplots(1, 2, figsize=SIZE, dpi=stamp.DPI)
    lowest = floor
    for index, (corner, folder) in enumerate(folders.items()):
        for coil, (freq, k, mu) in stability_curves(folder).items():
            lowest = min(lowest, float(np.min(mu)))
            _, style, _ = COILS[coil]
            label = corner if coil == "series" else None
            rollett.plot(freq / 1e9, k, color=f"C{index}", linestyle=style, linewidth=1,
                         label=label)
            edwards.plot(freq / 1e9, mu, color=f"C{index}", linestyle=style, linewidth=1,
                         label=label)

    for axes in (rollett, edwards):
        axes.set_xscale("log")
        axes.axhline(floor, color="black", linewidth=1.2, label=f"limit {floor:g}")
        axes.axvline(STOP_GHZ, color="0.3", linestyle=":", linewidth=1)
        axes.axvspan(STOP_GHZ, 40, color="0.93")
        axes.set_xlabel("frequency (GHz)")
    for _, style, about in COILS.values():
        edwards.plot([], [], color="0.3", linestyle=style, linewidth=1, label=about)
    rollett.set_yscale("log")
    rollett.set_ylabel("least K over the codes")
    rollett.set_title(f"Rollett K, {kind}, rf testbench", fontsize=10)
    rollett.text(STOP_GHZ * 1.1, 0.95, f"past {STOP_GHZ:g} GHz,\nbeyond the\nspecified sweep",
                 fontsize=7, va="top", transform=rollett.get_xaxis_transform())
    rollett.legend(fontsize=7, loc="lower left")
    # The axis is cut above to show the margin over 1, never below a value.
    edwards.set_ylim(min(MU_AXIS[0], lowest - 0.05), MU_AXIS[1])
    edwards.set_ylabel("least mu over the codes")
    edwards.set_title(f"Edwards-Sinsky mu, load plane (axis cut at {MU_AXIS[1]:g})", fontsize=10)
    edwards.legend(fontsize=7, loc="upper left", ncol=2)
    stamp.save(figure, (rollett, edwards), output, bench_folder, kind)


# ------------------------------------------------------------------------------
# Group delay at the trimmed code
# ------------------------------------------------------------------------------

def trimmed_delay(folder):
    """(code, frequency in Hz, S21 group delay in s) of a run's trimmed code, 2.2 to 2.7 GHz."""
    folder = Path(folder)
    code = runs.read_log(folder).integer("code")
    network = read_touchstone(folder / f"corner_band_{code}.s2p")
    freq, delay = group_delay(network)

    low, high = (edge * 1e9 for edge in DELAY_GHZ)
    if freq[0] >= low or freq[-1] <= high:
        raise MeasurementError(f"{folder}/corner_band_{code}.s2p: sweep {freq[0]:g} to "
                               f"{freq[-1]:g} Hz does not reach past {low:g} to {high:g} Hz")
    keep = (freq >= low) & (freq <= high)
    return code, freq[keep], delay[keep]


def plot_delay(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())

    figure, axes = plt.subplots(figsize=SIZE, dpi=stamp.DPI)
    for corner, folder in folders.items():
        code, freq, delay = trimmed_delay(folder)
        at_target = np.interp(TARGET_HZ, freq, delay)
        axes.plot(freq / 1e9, delay * 1e9,
                  label=f"{corner}, code {code}, {at_target * 1e9:.3f} ns at {TARGET_GHZ:g} GHz")

    axes.axvspan(*BAND_GHZ, color="0.9")
    axes.set_xlim(*DELAY_GHZ)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 group delay (ns)")
    axes.set_title(f"Group delay at the trimmed code, {kind}, rf testbench", fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    stamp.save(figure, [axes], output, bench_folder, kind)


# ------------------------------------------------------------------------------
# Compression and rating level
# ------------------------------------------------------------------------------

def crossing(levels, values, limit, path):
    try:
        return stress.crossing(levels, values, limit)
    except SimulationError as error:
        raise MeasurementError(f"{path}: {error}") from None


def compression(folder):
    """(levels, gains, largest nfet voltages, P1dB, rating level or None) of a stress run.

    P1dB and the rating level are found again from the printed levels and
    must agree with the printed ones.
    """
    log = runs.read_log(Path(folder))
    count = 0
    while f"level{count}_pin_dbm" in log.values:
        count += 1
    if count < 2:
        raise MeasurementError(f"{log.path}: {count} levels printed, at least two needed")
    sweep = np.array([[log.value(f"level{index}_{name}") for name in
                       ("pin_dbm", "gain_db", "max_device_v")] for index in range(count)])
    levels, gains, voltages = sweep.T

    if log.value("small_signal_gain_db") != gains[0]:
        raise MeasurementError(f"{log.path}: small_signal_gain_db is not the lowest level's gain")
    p1db = log.value("input_p1db_dbm")
    found = crossing(levels, gains[0] - gains, 1.0, log.path)
    if found is None:
        raise MeasurementError(f"{log.path}: the gain does not fall 1 dB, yet P1dB is printed")
    if abs(found - p1db) > CROSSING_DB:
        raise MeasurementError(f"{log.path}: the levels give P1dB {found:.2f} dBm, "
                               f"the log prints {p1db:.2f}")

    reached = log.integer("rating_reached")
    if reached not in (0, 1):
        raise MeasurementError(f"{log.path}: rating_reached = {reached} is neither 0 nor 1")
    rating = log.value("rating_level_dbm")
    found = crossing(levels, voltages, stress.RATING_V, log.path)
    if reached != (found is not None):
        raise MeasurementError(f"{log.path}: rating_reached = {reached}, but the voltages "
                               f"{'do not reach' if found is None else 'reach'} "
                               f"{stress.RATING_V:g} V")
    if found is not None and abs(found - rating) > CROSSING_DB:
        raise MeasurementError(f"{log.path}: the levels give the rating level {found:.2f} dBm, "
                               f"the log prints {rating:.2f}")
    return levels, gains, voltages, p1db, found


def plot_compression(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())
    rating_v = stamp.spec_limit("overstress", "max", stamp.PROJECT)
    if rating_v != stress.RATING_V:
        raise MeasurementError(f"the overstress row limits {rating_v:g} V, the stress testbench "
                               f"rates at {stress.RATING_V:g} V")

    figure, (gain, voltage) = plt.subplots(1, 2, figsize=SIZE, dpi=stamp.DPI)
    for index, (corner, folder) in enumerate(folders.items()):
        levels, gains, voltages, p1db, rating = compression(folder)
        colour = f"C{index}"
        rated = f"rating {rating:.1f} dBm" if rating is not None else \
                f"rating not reached to {levels[-1]:g} dBm"
        gain.plot(levels, gains, "-o", color=colour, markersize=2.5,
                  label=f"{corner}, P1dB {p1db:.1f} dBm, {rated}")
        gain.plot(p1db, gains[0] - 1, "D", color=colour, markersize=6, markerfacecolor="none")
        voltage.plot(levels, voltages, "-o", color=colour, markersize=2.5, label=corner)
        if rating is not None:
            gain.plot(rating, np.interp(rating, levels, gains), "x", color=colour, markersize=8)
            voltage.plot(rating, rating_v, "x", color=colour, markersize=8)

    for axes in (gain, voltage):
        axes.axvline(stress.LEVEL_DBM, color="0.4", linestyle=":", linewidth=1)
        axes.set_xlabel("available input power (dBm)")
    voltage.axhline(rating_v, color="black", linewidth=1.2, label=f"{rating_v:g} V")
    gain.set_ylabel(f"gain at {stress.TONE_HZ / 1e9:g} GHz (dB)")
    gain.set_title(f"Gain, {kind}, stress testbench (diamonds: P1dB, crosses: rating)",
                   fontsize=9)
    gain.legend(fontsize=6.5, loc="lower left")
    voltage.set_ylabel("largest nfet terminal voltage (V)")
    voltage.set_title(f"Terminal voltage (dotted: {stress.LEVEL_DBM:g} dBm rated input)",
                      fontsize=9)
    voltage.legend(fontsize=7, loc="upper left")
    stamp.save(figure, (gain, voltage), output, bench_folder, kind)


# ------------------------------------------------------------------------------
# Supply current against supply
# ------------------------------------------------------------------------------

def deck_conditions(path):
    """(supply, temperature) of a run's deck, whose .param vdd lines must all agree."""
    text = _read_text(path)
    supplies = {float(value) for value in
                re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text)}
    temps = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if len(supplies) != 1 or len(temps) != 1:
        raise MeasurementError(f"{path}: expected one supply in its .param vdd lines and one "
                               f".temp line, found {sorted(supplies)} and {temps}")
    return supplies.pop(), float(temps[0])


def supply_current(bench_folder, corners=runs.CORNERS):
    """{corner: (temperature, supplies in V, idd in mA)} of core_bias runs made with --at vdd=...

    Each run folder is named CORNER_vdd_VALUE. Its deck must set that supply,
    the runs of a corner must share one temperature, and every corner must
    hold the same supplies, at least two of them.
    """
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasurementError(f"{bench_folder}: folder not found")
    found = {corner: {} for corner in corners}
    temps = {corner: set() for corner in corners}
    for folder in sorted(bench_folder.iterdir()):
        match = SUPPLY_FOLDER.match(folder.name)
        if not folder.is_dir() or not match or match["corner"] not in found:
            raise MeasurementError(f"{folder}: not a run folder CORNER_vdd_VALUE of a known corner")
        vdd, temp = deck_conditions(folder / SUPPLY_DECK)
        if not math.isclose(vdd, float(match["vdd"])):
            raise MeasurementError(f"{folder / SUPPLY_DECK}: sets vdd = {vdd:g}, "
                                   f"the folder is named for {match['vdd']}")
        found[match["corner"]][vdd] = runs.read_log(folder, SUPPLY_LOG).value("idd_ma")
        temps[match["corner"]].add(temp)

    supplies = sorted(found[corners[0]])
    table = {}
    for corner, currents in found.items():
        if len(currents) < 2 or sorted(currents) != supplies:
            raise MeasurementError(f"{bench_folder}: {corner} has runs at {sorted(currents)} V, "
                                   f"{corners[0]} at {supplies} V")
        if len(temps[corner]) != 1:
            raise MeasurementError(f"{bench_folder}: {corner} runs at {sorted(temps[corner])} C")
        table[corner] = (temps[corner].pop(), np.array(supplies),
                         np.array([currents[vdd] for vdd in supplies]))
    return table


def plot_supply(bench_folder, output):
    table = supply_current(bench_folder)
    kind = runs.common_source(path for path in Path(bench_folder).iterdir())

    figure, axes = plt.subplots(figsize=SIZE, dpi=stamp.DPI)
    for corner, (temp, supplies, currents) in table.items():
        axes.plot(supplies, currents, "-o", markersize=3, label=f"{corner}, {temp:g} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("supply current (mA)")
    axes.set_title(f"Idle supply current, {kind}, core_bias testbench", fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    stamp.save(figure, [axes], output, bench_folder, kind)
