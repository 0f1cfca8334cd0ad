# ==============================================================================
# test_plots.py
# Tests of the datasheet figure generators
# ==============================================================================

import os
import re
import shutil
import subprocess

import matplotlib.image
import numpy as np
import PIL.Image
import pytest

from taigate.errors import MeasurementError
from tests.helpers import copy_run, replace_line
from taigate.plots import main, noise_curve, trim_table, two_tone


FIGURE_BYTES = 150_000


def picture_size(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    return width, height


def only_git_on_path(folder, monkeypatch):
    folder.mkdir()
    os.symlink(shutil.which("git"), folder / "git")
    monkeypatch.setenv("PATH", str(folder))


# ------------------------------------------------------------------------------
# Parsed values
# ------------------------------------------------------------------------------

def test_noise_curve(cases):
    freq, figure_db = noise_curve(cases / "run_rf")

    assert freq.tolist() == [2.40e9, 2.44e9, 2.48e9]
    np.testing.assert_allclose(figure_db, 10 * np.log10([2.0, 2.5, 3.0]), atol=1e-6)


def test_trim_table(cases):
    code, peaks, steps = trim_table(cases / "run_rf")

    assert code == 2
    assert list(peaks) == list(range(8))
    assert peaks[2] == 2.45 and peaks[7] == 2.27
    assert list(steps) == list(range(7))
    assert steps[3] == 40.0


def test_two_tone(cases):
    level, fundamental, im3, iip3, oip3 = two_tone(cases / "run_iip3")

    assert level.tolist() == [-41.0, -37.0, -33.0, -29.0]
    assert fundamental.tolist() == [-25.0, -21.0, -17.0, -13.0]
    assert im3.tolist() == [-93.0, -81.0, -69.0, -57.0]
    assert (iip3, oip3) == (-7.0, 9.0)


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, reason", [
    ("level2_im3_dbm = -69.000", "level2_im3_dbm = -69.0.0", "command.log:9: cannot parse line"),
    ("level2_im3_dbm = -69.000", "", "no line 'level2_im3_dbm = value'"),
    ("level0_pin_dbm", "level_pin_dbm", "no line 'level0_pin_dbm = value'"),
    ("oip3_dbm = 9.000", "", "no line 'oip3_dbm = value'"),
    ("iip3_dbm = -7.000", "iip3_dbm = -6.000", "levels give IIP3 -7.000 dBm"),
])
def test_broken_two_tone_log_raises(cases, tmp_path, old, new, reason):
    folder = copy_run(cases, tmp_path, "run_iip3")
    replace_line(folder / "command.log", old, new)

    with pytest.raises(MeasurementError, match=reason):
        two_tone(folder)


def test_garbled_peak_raises(cases, tmp_path):
    folder = copy_run(cases, tmp_path, "run_rf")
    replace_line(folder / "command.log", "peak_code4_ghz = 2.3700", "peak_code4_ghz = 2.37 GHz")

    with pytest.raises(MeasurementError, match="command.log:12: cannot parse line"):
        trim_table(folder)


def test_missing_noise_sweep_raises(cases, tmp_path):
    folder = copy_run(cases, tmp_path, "run_rf")
    (folder / "noise_sweep.txt").unlink()

    with pytest.raises(MeasurementError, match="noise_sweep.txt: file not found"):
        noise_curve(folder)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_every_figure_is_drawn(cases, rf_bench, wide_bench, stress_bench, tmp_path):
    outputs = {
        "sparameters": (rf_bench / "slow_hot", tmp_path / "sparameters.png"),
        "noise":       (rf_bench, tmp_path / "noise.png"),
        "trim":        (rf_bench, tmp_path / "trim.png"),
        "iip3":        (cases / "run_iip3", tmp_path / "iip3.png"),
        "stability":   (wide_bench, tmp_path / "stability.png"),
        "delay":       (wide_bench, tmp_path / "delay.png"),
        "compression": (stress_bench, tmp_path / "compression.png"),
        "supply":      (cases / "run_supply", tmp_path / "supply.png"),
    }
    for kind, (folder, output) in outputs.items():
        assert main([kind, str(folder), str(output)]) == 0
        assert picture_size(output) == (900, 360)
        assert output.stat().st_size < FIGURE_BYTES


def test_figure_names_its_run(rf_bench, tmp_path):
    output = tmp_path / "noise.png"
    assert main(["noise", str(rf_bench), str(output)]) == 0

    text = PIL.Image.open(output).text
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True,
                             check=True).stdout.split()[1]
    assert re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", text["Commit"])
    assert text["Signoff"] == version
    assert text["Netlist"] == "extracted core"
    assert text["Source"] == f"extracted core, run folder {rf_bench}"


def test_model_figure_names_the_model(cases, tmp_path):
    bench = tmp_path / "model"
    for corner in ("tt", "slow_hot", "slow_cold", "fast_cold"):
        folder = bench / corner
        folder.mkdir(parents=True)
        shutil.copy(cases / "run_rf" / "cells.spice", folder)
        shutil.copy(cases / "run_rf" / "command.log", folder)
        for name in ("transistor_band.txt", "model_band.txt"):
            shutil.copy(cases / "sparams_wrdata.txt", folder / name)

    assert main(["model", str(bench), str(tmp_path / "model.png")]) == 0
    assert PIL.Image.open(tmp_path / "model.png").text["Netlist"] == "model and extracted core"


def test_figure_without_signoff_fails(rf_bench, tmp_path, monkeypatch, capsys):
    only_git_on_path(tmp_path / "bin", monkeypatch)

    assert main(["noise", str(rf_bench), str(tmp_path / "noise.png")]) == 1
    assert "cannot run 'signoff --version'" in capsys.readouterr().err
    assert not (tmp_path / "noise.png").exists()


def test_figure_without_git_fails(rf_bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert main(["trim", str(rf_bench), str(tmp_path / "trim.png")]) == 1
    assert "cannot run 'git rev-parse --short HEAD'" in capsys.readouterr().err
    assert not (tmp_path / "trim.png").exists()


def test_figure_of_a_broken_stress_run_fails(stress_bench, tmp_path, capsys):
    replace_line(stress_bench / "fast_cold" / "command.log", "input_p1db_dbm = -12.50\n", "")

    assert main(["compression", str(stress_bench), str(tmp_path / "c.png")]) == 1
    assert "no line 'input_p1db_dbm = value'" in capsys.readouterr().err
    assert not (tmp_path / "c.png").exists()


def test_figure_of_a_missing_corner_fails(rf_bench, tmp_path, capsys):
    shutil.rmtree(rf_bench / "fast_cold")

    assert main(["noise", str(rf_bench), str(tmp_path / "noise.png")]) == 1
    assert "fast_cold: run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "noise.png").exists()


def test_figure_of_a_missing_touchstone_fails(rf_bench, tmp_path, capsys):
    (rf_bench / "tt" / "corner_band_6.s2p").unlink()

    assert main(["sparameters", str(rf_bench / "tt"), str(tmp_path / "s.png")]) == 1
    assert "corner_band_6.s2p: file not found" in capsys.readouterr().err


def test_unknown_figure_is_refused():
    assert main(["smith", "a", "b.png"]) == 2
