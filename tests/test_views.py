# ==============================================================================
# test_views.py
# Tests of the Touchstone files for system users
# ==============================================================================

import shutil

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.touchstone import read_touchstone
from taigate.views import convert, main, merge_sweeps


# ------------------------------------------------------------------------------
# Merged sweep
# ------------------------------------------------------------------------------

def test_merge_keeps_band_and_wide_outside(cases):
    band = read_touchstone(cases / "run_rf" / "corner_band_0.s2p")
    wide = read_touchstone(cases / "run_rf" / "corner_wide_0.s2p")

    merged = merge_sweeps(band, wide)

    assert merged.f.tolist() == [1e9, 2e9, 2.3e9, 2.4e9, 2.5e9, 3e9, 4e9]
    assert merged.s[3, 1, 0] == -3.3 + 0.9j
    assert merged.s[5, 0, 1] == 0.02 + 0.04j
    assert np.all(merged.z0 == 50)


def test_merge_refuses_band_outside_wide(cases):
    band = read_touchstone(cases / "run_rf" / "corner_band_0.s2p")
    wide = read_touchstone(cases / "run_rf" / "corner_wide_0.s2p")

    with pytest.raises(MeasurementError, match="is not inside the wide sweep"):
        merge_sweeps(wide, band)


# ------------------------------------------------------------------------------
# Conversion of a bench folder
# ------------------------------------------------------------------------------

def test_convert_every_corner_and_code(rf_bench, tmp_path):
    output = tmp_path / "touchstone"

    written = convert(rf_bench, output)
    path = output / "taigate_slow_cold_code2.s2p"
    lines = path.read_text().splitlines()
    back = read_touchstone(path)

    assert len(written) == 32
    assert sorted(written) == sorted(output.glob("taigate_*_code*.s2p"))
    assert "! corner       slow_cold" in lines
    assert "! code         2, the code trimmed at this corner" in lines
    assert "! supply       1.8 V" in lines
    assert "! temperature  27 C" in lines
    assert any("extracted taigate_core" in line and "Q = 10" in line for line in lines)
    assert any(line.startswith("! generator    taigate.views") for line in lines)
    assert len(back.f) == 7
    assert back.s[2, 0, 0] == 0.15 - 0.2j


def test_other_code_names_the_trimmed_one(rf_bench, tmp_path):
    convert(rf_bench, tmp_path, corners=["tt"], codes=[5])

    lines = (tmp_path / "taigate_tt_code5.s2p").read_text().splitlines()
    assert "! code         5, trim picks code 2 at this corner" in lines


@pytest.mark.parametrize("remove, reason", [
    ("fast_cold",                   "fast_cold: run folder not found"),
    ("slow_hot/corner_wide_5.s2p",  "corner_wide_5.s2p: file not found"),
    ("tt/header.spice",             "header.spice: file not found"),
    ("tt/corner.sp",                "corner.sp: file not found"),
])
def test_missing_input_fails(rf_bench, tmp_path, remove, reason):
    path = rf_bench / remove
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()

    with pytest.raises(MeasurementError, match=reason):
        convert(rf_bench, tmp_path / "touchstone")


def test_schematic_run_is_refused(rf_bench, tmp_path):
    cells = rf_bench / "slow_cold" / "cells.spice"
    cells.write_text(cells.read_text().replace(", extracted by Magic", ""))

    with pytest.raises(MeasurementError, match="run is of the schematic"):
        convert(rf_bench, tmp_path)


def test_run_without_the_coils_is_refused(rf_bench, tmp_path):
    deck = rf_bench / "tt" / "corner.sp"
    deck.write_text(deck.read_text().replace("coil_q10.sp", "coil_ideal.sp"))

    with pytest.raises(MeasurementError, match="does not include ip/coil_q10.sp"):
        convert(rf_bench, tmp_path)


def test_command_line(rf_bench, tmp_path, capsys):
    assert main(["touchstone", str(rf_bench), str(tmp_path / "out")]) == 0
    assert main(["touchstone", str(tmp_path / "nowhere"), str(tmp_path / "out")]) == 1
    assert "nowhere/tt: run folder not found" in capsys.readouterr().err
    assert main(["touchstone"]) == 2
