# ==============================================================================
# plots.py
# Datasheet curves from testbench run folders
# ==============================================================================
"""Write one datasheet figure from testbench run folders.

    python3 -m taigate.plots sparameters RUN_FOLDER OUTPUT.png
    python3 -m taigate.plots noise       BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots trim        BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots iip3        RUN_FOLDER OUTPUT.png
    python3 -m taigate.plots model       BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots stability   BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots delay       BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots compression BENCH_FOLDER OUTPUT.png
    python3 -m taigate.plots supply      SUPPLY_FOLDER OUTPUT.png

RUN_FOLDER is the folder of one corner's run. BENCH_FOLDER holds the run
folders of all four corners of the rf testbench, of the model testbench
for the model figure, or of the stress testbench for the compression
figure. SUPPLY_FOLDER holds the core_bias runs of signoff/taigate_core.toml
made with --at vdd=..., one folder CORNER_vdd_VALUE for each corner and
supply.

Every figure carries a caption line and PNG metadata with the commit, the
signoff version and the netlist it was drawn from, and is not written when
git or signoff cannot be asked.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from taigate import curves, runs, stamp
from taigate.benches.rf import NOISE_FILE
from taigate.errors import MeasurementError
from taigate.iip3 import fit_intercept
from taigate.noise import noise_figure_db, read_noise
from taigate.rf import db20
from taigate.touchstone import network_from_wrdata, read_touchstone

CODES            = range(8)
BAND_GHZ         = (2.40, 2.48)
TARGET_GHZ       = 2.44
SOURCE_OHM       = 50.0
SIZE             = (9, 3.6)
DPI              = stamp.DPI
FIT_AGREEMENT_DB = 0.01
LIMIT_COLOUR     = "black"
MARK_SPAN_GHZ    = 0.02


def chosen_code(folder):
    return runs.read_log(Path(folder)).integer("code")


def mark_at_target(axes, value, bound, label, colour=LIMIT_COLOUR, style="-"):
    """A point limit at 2.44 GHz: a short bar with an arrow into the allowed side."""
    axes.hlines(value, TARGET_GHZ - MARK_SPAN_GHZ, TARGET_GHZ + MARK_SPAN_GHZ, color=colour,
                linewidth=1.6, linestyle=style)
    axes.plot(TARGET_GHZ, value, "^" if bound == "min" else "v", color=colour, markersize=6,
              label=label)


def mark_band(axes, value, label, colour=LIMIT_COLOUR, style="--"):
    axes.hlines(value, *BAND_GHZ, color=colour, linewidth=1.6, linestyle=style, label=label)


# ------------------------------------------------------------------------------
# S-parameters of one corner
# ------------------------------------------------------------------------------

def plot_sparameters(folder, output):
    folder = Path(folder)
    code = chosen_code(folder)
    kind = runs.source(folder)
    networks = {each: read_touchstone(folder / f"corner_band_{each}.s2p") for each in CODES}
    s21_min = stamp.spec_limit("s21", "min")
    s11_max = stamp.spec_limit("s11", "max")
    s12_max = stamp.spec_limit("s12", "max")

    figure, (gain, match) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for each, network in networks.items():
        width = 2.2 if each == code else 0.8
        gain.plot(network.f / 1e9, db20(network.s[:, 1, 0]), linewidth=width, label=f"code {each}")

    network = networks[code]
    for label, (m, n) in (("S11", (0, 0)), ("S22", (1, 1)), ("S12", (0, 1))):
        match.plot(network.f / 1e9, db20(network.s[:, m, n]), label=label)

    mark_at_target(gain, s21_min, "min", f"limit {s21_min:g} dB at {TARGET_GHZ:g} GHz")
    mark_band(match, s11_max, f"S11 limit {s11_max:g} dB", colour="C0")
    mark_band(match, s12_max, f"S12 limit {s12_max:g} dB", colour="C2")

    for axes in (gain, match):
        axes.axvspan(*BAND_GHZ, color="0.9")
        axes.set_xlabel("frequency (GHz)")
    gain.set_ylabel("S21 (dB)")
    gain.set_title(f"S21 at every trim code, {folder.name}, {kind}", fontsize=10)
    gain.legend(fontsize=7, ncol=2)
    match.set_ylabel("dB")
    match.set_title(f"S11, S22 and S12 at code {code}, {folder.name}, {kind}", fontsize=10)
    match.legend(fontsize=7, ncol=2)
    stamp.save(figure, (gain, match), output, folder, kind)


# ------------------------------------------------------------------------------
# Noise figure over frequency
# ------------------------------------------------------------------------------

def noise_curve(folder):
    """(frequency in Hz, NF in dB) of a run's noise sweep."""
    freq, inoise, _ = read_noise(Path(folder) / NOISE_FILE)
    return freq, noise_figure_db(inoise, SOURCE_OHM)


def plot_noise(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())
    limit = stamp.spec_limit("nf", "max")
    stretch = stamp.spec_limit("nf_stretch", "max")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = {}
    for corner, folder in folders.items():
        log = runs.read_log(folder)
        freq, figure_db = noise_curve(folder)
        line, = axes.plot(freq / 1e9, figure_db,
                          label=f"{corner}, code {log.integer('code')}")
        axes.plot(TARGET_GHZ, log.value("nf_db"), "o", color=line.get_color(), markersize=4)
        colours[corner] = line.get_color()

    mark_at_target(axes, limit, "max", f"limit {limit:g} dB at {TARGET_GHZ:g} GHz")
    mark_at_target(axes, stretch, "max", f"stretch {stretch:g} dB at tt", colour=colours["tt"],
                   style=":")
    axes.axvspan(*BAND_GHZ, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"Noise figure at the trimmed code, {kind}, rf testbench "
                   f"(dots: printed nf_db at {TARGET_GHZ:g} GHz)", fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    stamp.save(figure, [axes], output, bench_folder, kind)


# ------------------------------------------------------------------------------
# Trim step table
# ------------------------------------------------------------------------------

def trim_table(folder):
    """(chosen code, {code: peak in GHz}, {code: step to the next code in MHz})."""
    log = runs.read_log(Path(folder))
    peaks = {each: log.value(f"peak_code{each}_ghz") for each in CODES}
    steps = {each: log.value(f"step_code{each}_mhz") for each in CODES[:-1]}
    return log.integer("code"), peaks, steps


def plot_trim(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())

    figure, (peak, step) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI,
                                        gridspec_kw={"width_ratios": [3, 2]})
    peak.axhspan(*BAND_GHZ, color="0.9", label="2.40 to 2.48 GHz")
    peak.axhline(TARGET_GHZ, color="0.4", linestyle="--", linewidth=0.8, label="target")
    for corner, folder in folders.items():
        code, peaks, steps = trim_table(folder)
        line, = peak.plot(list(peaks), list(peaks.values()), "-o", markersize=3, label=corner)
        peak.plot(code, peaks[code], "o", markersize=10, markerfacecolor="none",
                  color=line.get_color())
        step.plot([each + 0.5 for each in steps], list(steps.values()), "-o", markersize=3,
                  color=line.get_color(), label=corner)

    peak.set_xlabel("trim code")
    peak.set_ylabel("peak of S21 (GHz)")
    peak.set_title(f"Peak of S21 against code, {kind} (rings: trimmed code)", fontsize=10)
    peak.legend(fontsize=7, ncol=2)
    peak.set_xticks(list(CODES))
    step.set_xticks([each + 0.5 for each in CODES[:-1]],
                    [f"{each}-{each + 1}" for each in CODES[:-1]])
    step.set_xlabel("codes")
    step.set_ylabel("step (MHz)")
    step.set_title("Step to the next code", fontsize=10)
    step.legend(fontsize=7)
    stamp.save(figure, (peak, step), output, bench_folder, kind)


# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

def two_tone(folder):
    """(input, fundamental, IM3 levels in dBm, IIP3, OIP3) of an iip3 run."""
    log = runs.read_log(Path(folder))
    count = 0
    while f"level{count}_pin_dbm" in log.values:
        count += 1
    if count == 0:
        raise MeasurementError(f"{log.path}: no line 'level0_pin_dbm = value'")

    levels = np.array([[log.value(f"level{index}_{name}_dbm") for name in ("pin", "fund", "im3")]
                       for index in range(count)])
    iip3, oip3 = log.value("iip3_dbm"), log.value("oip3_dbm")

    # The printed levels are rounded, so the refit agrees to a few mdB.
    fit = fit_intercept(*levels.T)
    if abs(fit.iip3_dbm - iip3) > FIT_AGREEMENT_DB or abs(fit.oip3_dbm - oip3) > FIT_AGREEMENT_DB:
        raise MeasurementError(
            f"{log.path}: levels give IIP3 {fit.iip3_dbm:.3f} dBm and OIP3 {fit.oip3_dbm:.3f} dBm, "
            f"the log prints {iip3:.3f} and {oip3:.3f}")
    return levels[:, 0], levels[:, 1], levels[:, 2], iip3, oip3


def plot_iip3(folder, output):
    folder = Path(folder)
    level, fundamental, im3, iip3, oip3 = two_tone(folder)
    code = chosen_code(folder)
    kind = runs.source(folder)

    span = np.linspace(level[0] - 4, iip3 + 4, 50)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(span, oip3 + (span - iip3), color="C0", linewidth=0.8, label="slope 1 fit")
    axes.plot(span, oip3 + 3 * (span - iip3), color="C1", linewidth=0.8, label="slope 3 fit")
    axes.plot(level, fundamental, "o", color="C0", label="fundamental")
    axes.plot(level, im3, "s", color="C1", label="IM3")
    axes.plot(iip3, oip3, "kx")
    axes.annotate(f"IIP3 {iip3:.2f} dBm, OIP3 {oip3:.2f} dBm", (iip3, oip3),
                  textcoords="offset points", xytext=(-12, 6), ha="right", fontsize=8)

    axes.set_ylim(min(im3) - 10, oip3 + 10)
    axes.set_xlabel("available input power per tone (dBm)")
    axes.set_ylabel("output power per tone (dBm)")
    axes.set_title(f"Two-tone test at {folder.name}, code {code}, {kind}, iip3 testbench",
                   fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    stamp.save(figure, [axes], output, folder, kind)


# ------------------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------------------

def plot_model(bench_folder, output):
    folders = runs.corner_folders(bench_folder)
    kind = runs.common_source(folders.values())
    figure, (gain, error) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for index, (corner, folder) in enumerate(folders.items()):
        transistors = network_from_wrdata(folder / "transistor_band.txt")
        model = network_from_wrdata(folder / "model_band.txt")
        if not np.array_equal(transistors.f, model.f):
            raise MeasurementError(f"{folder}: the model and the transistors use other sweeps")
        ghz = transistors.f / 1e9
        colour = f"C{index}"
        label = f"{corner}, code {chosen_code(folder)}"
        gain.plot(ghz, db20(transistors.s[:, 1, 0]), color=colour, linewidth=1.2, label=label)
        gain.plot(ghz, db20(model.s[:, 1, 0]), color=colour, linewidth=1.0, linestyle="--")
        error.plot(ghz, db20(model.s[:, 1, 0]) - db20(transistors.s[:, 1, 0]), color=colour,
                   label=corner)
    for axes in (gain, error):
        axes.axvspan(*BAND_GHZ, color="0.9")
        axes.set_xlabel("frequency (GHz)")
    gain.set_ylabel("S21 (dB)")
    gain.set_title(f"S21, {kind} (solid) and model (dashed)", fontsize=10)
    gain.legend(fontsize=7)
    error.set_ylabel("model minus transistors (dB)")
    error.set_title("S21 error of the model", fontsize=10)
    error.legend(fontsize=7)
    stamp.save(figure, (gain, error), output, bench_folder, f"model and {kind}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {
    "sparameters": plot_sparameters,
    "noise":       plot_noise,
    "trim":        plot_trim,
    "iip3":        plot_iip3,
    "model":       plot_model,
    "stability":   curves.plot_stability,
    "delay":       curves.plot_delay,
    "compression": curves.plot_compression,
    "supply":      curves.plot_supply,
}


def main(argv=None):
    return runs.command("plots", __doc__, PLOTS, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
