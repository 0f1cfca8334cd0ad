# ==============================================================================
# test_views.py
# Tests of the Touchstone files for system users
# ==============================================================================

import shutil

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.touchstone import read_touchstone, write_touchstone
from taigate.views import convert, convert_trim, main, merge_sweeps

from tests.helpers import replace_line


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


# ------------------------------------------------------------------------------
# Files at the trim conditions
# ------------------------------------------------------------------------------

def hot_corner_with_codes(rf_bench):
    """slow_hot at its own 1.62 V and 85 C, with S21 of trim code N scaled by N + 1."""
    folder = rf_bench / "slow_hot"
    replace_line(folder / "header.spice", ".temp 27", ".temp 85")
    replace_line(folder / "header.spice", ".param vdd=1.8", ".param vdd=1.62")
    base = read_touchstone(folder / "trim_band_0.s2p")
    for code in range(8):
        network = base.copy()
        network.s[:, 1, 0] *= code + 1
        write_touchstone(network, folder / f"trim_band_{code}.s2p")
    return folder


def test_trim_files_every_corner_and_code(rf_bench, tmp_path):
    hot_corner_with_codes(rf_bench)

    output = tmp_path / "touchstone"

    written = convert_trim(rf_bench, output)

    names = sorted(path.name for path in written)
    assert names == sorted(f"taigate_{corner}_trim_code{code}.s2p"
                           for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")
                           for code in range(8))
    assert sorted(path.name for path in output.iterdir()) == names
    for code in range(8):
        back = read_touchstone(output / f"taigate_slow_hot_trim_code{code}.s2p")
        assert back.f.tolist() == [2.3e9, 2.4e9, 2.5e9]
        assert back.s[1, 1, 0] == pytest.approx((code + 1) * (-3.2 + 1.1j), abs=1e-12)
        assert back.s[1, 0, 0] == 0.13 - 0.21j


def test_trim_header_states_the_trim_conditions(rf_bench, tmp_path):
    hot_corner_with_codes(rf_bench)

    convert_trim(rf_bench, tmp_path, corners=["slow_hot"], codes=[2, 5])

    lines = (tmp_path / "taigate_slow_hot_trim_code5.s2p").read_text().splitlines()
    assert lines[:10] == [
        "! Taigate LNA, port 1 RFIN, port 2 RFOUT, at the trim conditions",
        "! source       extracted taigate_core (Magic, C only), coils Ls, L1 and L2 outside at "
        "Q = 10",
        "! corner       slow_hot process, resistor and capacitor models",
        "! conditions   trim tester, 1.8 V and 27 C (taigate_slow_hot_codeN.s2p holds the "
        "corner's own 1.62 V and 85 C)",
        "! code         5, trim picks code 2 at this corner",
        "! supply       1.8 V",
        "! temperature  27 C",
        "! sweep        2.3 to 2.5 GHz, 3 points, band sweep alone",
        "! generator    taigate.views, from the rf testbench of signoff/taigate.toml",
        "! Created with skrf " + lines[9].split("skrf ", 1)[1],
    ]
    trimmed = (tmp_path / "taigate_slow_hot_trim_code2.s2p").read_text().splitlines()
    assert "! code         2, the code trimmed at this corner" in trimmed


def test_corner_files_keep_the_corner_conditions(rf_bench, tmp_path):
    hot_corner_with_codes(rf_bench)

    convert(rf_bench, tmp_path, corners=["slow_hot"], codes=[5])

    lines = (tmp_path / "taigate_slow_hot_code5.s2p").read_text().splitlines()
    assert "! supply       1.62 V" in lines
    assert "! temperature  85 C" in lines
    assert ("! conditions   the corner's own supply and temperature "
            "(taigate_slow_hot_trim_codeN.s2p holds the trim conditions)") in lines
    assert read_touchstone(tmp_path / "taigate_slow_hot_code5.s2p").s[3, 1, 0] == -3.3 + 0.9j


@pytest.mark.parametrize("remove, reason", [
    ("slow_cold/trim_band_6.s2p",    "trim_band_6.s2p: file not found"),
    ("fast_cold/trim_header.spice",  "trim_header.spice: file not found"),
])
def test_missing_trim_input_fails(rf_bench, tmp_path, remove, reason):
    (rf_bench / remove).unlink()

    with pytest.raises(MeasurementError, match=reason):
        convert_trim(rf_bench, tmp_path)


@pytest.mark.parametrize("old, new, reason", [
    (".temp 27",       ".temp 85",        "85 C are not the trim conditions 1.8 V and 27 C"),
    (".param vdd=1.8", ".param vdd=1.62", "1.62 V and 27 C are not the trim conditions"),
    (".temp 27",       ".temp 2O",        "cannot parse .temp '2O'"),
])
def test_trim_header_at_other_conditions_fails(rf_bench, tmp_path, old, new, reason):
    replace_line(rf_bench / "tt" / "trim_header.spice", old, new)

    with pytest.raises(MeasurementError, match=reason):
        convert_trim(rf_bench, tmp_path)


def test_garbled_trim_file_fails(rf_bench, tmp_path, cases):
    shutil.copy(cases / "die_garbled_code3.s2p", rf_bench / "tt" / "trim_band_3.s2p")

    with pytest.raises(MeasurementError, match=r"trim_band_3.s2p:5: cannot parse line"):
        convert_trim(rf_bench, tmp_path)


def test_command_writes_both_sets(rf_bench, tmp_path, capsys):
    output = tmp_path / "out"

    assert main(["touchstone", str(rf_bench), str(output)]) == 0

    assert len(list(output.glob("taigate_*_trim_code*.s2p"))) == 32
    assert len(list(output.iterdir())) == 64
    assert "32 Touchstone files at the corners' own conditions and 32 at the trim conditions" \
        in capsys.readouterr().out


def test_command_fails_without_trim_files(rf_bench, tmp_path, capsys):
    (rf_bench / "tt" / "trim_band_0.s2p").unlink()

    assert main(["touchstone", str(rf_bench), str(tmp_path / "out")]) == 1
    assert "trim_band_0.s2p: file not found" in capsys.readouterr().err


def test_command_line(rf_bench, tmp_path, capsys):
    assert main(["touchstone", str(rf_bench), str(tmp_path / "out")]) == 0
    assert main(["touchstone", str(tmp_path / "nowhere"), str(tmp_path / "out")]) == 1
    assert "nowhere/tt: run folder not found" in capsys.readouterr().err
    assert main(["touchstone"]) == 2
