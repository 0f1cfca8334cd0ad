# ==============================================================================
# test_curves.py
# Tests of the stability, delay, compression and supply figures
# ==============================================================================

import importlib.util
import shutil

import numpy as np
import pytest
import skrf

from taigate import curves
from taigate.errors import MeasurementError
from taigate.touchstone import read_touchstone, write_touchstone
from tests.helpers import copy_run, replace_line

ROOT = curves.stamp.ROOT


def network(freq, s11, s21, s12, s22):
    freq = np.asarray(freq, dtype=float)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_least_stability_is_taken_at_each_frequency():
    # S11 0.5 and S22 0 give K = (0.75 + x^2) / 2x and mu = 0.5 / x for |S12 S21| = x
    first = network([1e9, 2e9], 0.5, [25, 20], 0.01, 0)
    second = network([1e9, 2e9], 0.5, [10, 50], 0.01, 0)

    freq, k, mu = curves.least_stability([first, second])

    assert freq.tolist() == [1e9, 2e9]
    np.testing.assert_allclose(k, [1.625, 1.0], rtol=1e-12)
    np.testing.assert_allclose(mu, [2.0, 1.0], rtol=1e-12)


def test_least_stability_refuses_other_sweeps():
    with pytest.raises(MeasurementError, match="sweep differs"):
        curves.least_stability([network([1e9, 2e9], 0.5, 20, 0.01, 0),
                                network([1e9, 3e9], 0.5, 20, 0.01, 0)])


def test_stability_curves(wide_bench):
    found = curves.stability_curves(wide_bench / "slow_hot")

    freq, k, mu = found["series"]
    assert freq.tolist() == [1e8, 1e9, 1e10, 4e10]
    np.testing.assert_allclose(k, [1.625, 1.975, 3.8, 1.1375], rtol=1e-12)
    np.testing.assert_allclose(mu, [2.0, 2.5, 5.0, 1.25], rtol=1e-12)
    _, k, mu = found["lowdc"]
    np.testing.assert_allclose(k, [1.25, 2.125, 2.6, 1.25], rtol=1e-12)
    np.testing.assert_allclose(mu, [2.0, 4.0, 5.0, 2.0], rtol=1e-12)


def test_stability_curves_take_the_worst_code(wide_bench):
    folder = wide_bench / "tt"
    worse = network([1e8, 1e9, 1e10, 4e10], 0.5, [25, 60, 10, 40], 0.01, 0)
    write_touchstone(worse, folder / "corner_wide_5.s2p")

    with pytest.raises(MeasurementError, match="give k_min 0.925, the log prints 1.625"):
        curves.stability_curves(folder)

    printed = {"k_min_series = 1.6250":      "k_min_series = 0.9250",
               "k_min_40g_series = 1.1375":  "k_min_40g_series = 0.9250",
               "mu_min_series = 2.0000":     "mu_min_series = 0.8333",
               "mu_min_40g_series = 1.2500": "mu_min_40g_series = 0.8333"}
    for old, new in printed.items():
        replace_line(folder / "command.log", old, new)
    _, k, mu = curves.stability_curves(folder)["series"]
    np.testing.assert_allclose(k, [1.625, 0.925, 3.8, 1.1375], rtol=1e-12)
    np.testing.assert_allclose(mu, [2.0, 0.5 / 0.6, 5.0, 1.25], rtol=1e-12)


@pytest.mark.parametrize("old, new, reason", [
    ("k_min_40g_series = 1.1375", "k_min_40g_series = 1.6250", "give k_min_40g 1.1375"),
    ("mu_min_lowdc = 2.0000", "mu_min_lowdc = 2.0500", "give mu_min 2, the log prints 2.05"),
    ("mu_min_40g_lowdc = 2.0000", "", "no line 'mu_min_40g_lowdc = value'"),
])
def test_stability_curves_disagreeing_with_the_log_fail(cases, tmp_path, old, new, reason):
    folder = copy_run(cases, tmp_path, "run_wide")
    for code in range(1, 8):
        for stem in ("corner_wide", "corner_lowdc_wide"):
            shutil.copy(folder / f"{stem}_0.s2p", folder / f"{stem}_{code}.s2p")
    replace_line(folder / "command.log", old, new)

    with pytest.raises(MeasurementError, match=reason):
        curves.stability_curves(folder)


def test_stability_of_a_missing_code_fails(wide_bench):
    (wide_bench / "slow_cold" / "corner_lowdc_wide_6.s2p").unlink()

    with pytest.raises(MeasurementError, match="corner_lowdc_wide_6.s2p: file not found"):
        curves.stability_curves(wide_bench / "slow_cold")


def test_stability_of_a_short_sweep_fails(wide_bench):
    folder = wide_bench / "tt"
    for code in range(8):
        write_touchstone(network([1e8, 1e9, 5e9], 0.5, 20, 0.01, 0),
                         folder / f"corner_wide_{code}.s2p")

    with pytest.raises(MeasurementError, match="sweep ends at 5e\\+09 Hz"):
        curves.stability_curves(folder)


# ------------------------------------------------------------------------------
# Group delay
# ------------------------------------------------------------------------------

def test_trimmed_delay(wide_bench):
    code, freq, delay = curves.trimmed_delay(wide_bench / "tt")

    assert code == 0
    assert freq[0] == pytest.approx(2.2e9) and freq[-1] == pytest.approx(2.7e9)
    np.testing.assert_allclose(delay, 0.8e-9, rtol=1e-6)


def test_delay_case_matches_its_generator(cases, tmp_path):
    spec = importlib.util.spec_from_file_location("make_delay", cases / "make_delay.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    fresh = generator.write_delay(tmp_path)

    committed = cases / "run_wide" / fresh.name
    np.testing.assert_array_equal(read_touchstone(committed).f, read_touchstone(fresh).f)
    np.testing.assert_allclose(read_touchstone(committed).s, read_touchstone(fresh).s,
                               rtol=1e-11, atol=0)
    assert committed.read_text().splitlines()[:2] == fresh.read_text().splitlines()[:2]


def test_trimmed_delay_reads_the_trimmed_code(wide_bench):
    folder = wide_bench / "tt"
    replace_line(folder / "command.log", "code = 0", "code = 4")
    (folder / "corner_band_4.s2p").unlink()

    with pytest.raises(MeasurementError, match="corner_band_4.s2p: file not found"):
        curves.trimmed_delay(folder)


def test_delay_of_a_short_sweep_fails(wide_bench):
    freq = np.linspace(2.3e9, 2.6e9, 31)
    write_touchstone(network(freq, 0.1, np.exp(-2j * np.pi * freq * 1e-9), 0.01, 0.1),
                     wide_bench / "tt" / "corner_band_0.s2p")

    with pytest.raises(MeasurementError, match="does not reach past"):
        curves.trimmed_delay(wide_bench / "tt")


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_compression(cases):
    levels, gains, voltages, p1db, rating = curves.compression(cases / "run_stress")

    assert levels.tolist() == [-35.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0]
    assert gains.tolist() == [16.0, 16.0, 15.9, 15.5, 14.5, 12.0, 9.0]
    assert voltages.tolist() == [1.5, 1.6, 1.7, 1.9, 2.1, 2.3, 2.5]
    assert p1db == -12.5
    assert rating == pytest.approx(-13.0)


def test_compression_without_rating(cases, tmp_path):
    folder = copy_run(cases, tmp_path, "run_stress")
    for index, value in ((4, "2.100"), (5, "2.300"), (6, "2.500")):
        replace_line(folder / "command.log", f"level{index}_max_device_v = {value}",
                     f"level{index}_max_device_v = 1.950")
    replace_line(folder / "command.log", "rating_reached = 1", "rating_reached = 0")
    replace_line(folder / "command.log", "rating_level_dbm = -13.00", "rating_level_dbm = 0.00")

    assert curves.compression(folder)[4] is None


@pytest.mark.parametrize("old, new, reason", [
    ("input_p1db_dbm = -12.50", "", "no line 'input_p1db_dbm = value'"),
    ("input_p1db_dbm = -12.50", "input_p1db_dbm = -11.50", "give P1dB -12.50 dBm, the log prints -11.50"),
    ("rating_level_dbm = -13.00", "rating_level_dbm = -10.00", "rating level -13.00 dBm"),
    ("rating_reached = 1", "rating_reached = 0", "rating_reached = 0, but the voltages reach"),
    ("rating_reached = 1", "rating_reached = 2", "neither 0 nor 1"),
    ("small_signal_gain_db = 16.000", "small_signal_gain_db = 16.100", "not the lowest level"),
    ("level4_gain_db = 14.500", "level4_gain_db = 14,500", "command.log:22: cannot parse line"),
    ("level3_pin_dbm = -15.0", "level3_pin_dbm = -36.0", "the levels must rise"),
    ("level0_max_device_v = 1.500", "level0_max_device_v = 2.000", "lowest level -35 already"),
    ("level0_pin_dbm = -35.0", "", "0 levels printed"),
])
def test_broken_stress_log_fails(cases, tmp_path, old, new, reason):
    folder = copy_run(cases, tmp_path, "run_stress")
    replace_line(folder / "command.log", old, new)

    with pytest.raises(MeasurementError, match=reason):
        curves.compression(folder)


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def test_supply_current(cases):
    table = curves.supply_current(cases / "run_supply")

    assert list(table) == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    temp, supplies, currents = table["slow_hot"]
    assert temp == 85.0
    assert supplies.tolist() == [1.62, 1.98]
    assert currents.tolist() == [5.6, 6.2]
    assert table["fast_cold"][0] == -40.0
    assert table["fast_cold"][2].tolist() == [5.3, 6.4]


@pytest.fixture
def supply_runs(cases, tmp_path):
    shutil.copytree(cases / "run_supply", tmp_path / "core_bias")
    return tmp_path / "core_bias"


def test_supply_of_a_missing_log_fails(supply_runs):
    (supply_runs / "slow_cold_vdd_1.98" / "run.log").unlink()

    with pytest.raises(MeasurementError, match="slow_cold_vdd_1.98/run.log: file not found"):
        curves.supply_current(supply_runs)


@pytest.mark.parametrize("folder, name, old, new, reason", [
    ("tt_vdd_1.62", "run.log", "idd_ma = 5.5000000000e+00", "idd_ma = 5.5 mA", "run.log:7: cannot parse"),
    ("tt_vdd_1.62", "run.log", "idd_ma = 5.5000000000e+00", "", "no line 'idd_ma = value'"),
    ("tt_vdd_1.98", "run.sp", ".param vdd=1.98\n.end", ".param vdd=1.8\n.end", "found \\[1.8, 1.98\\]"),
    ("tt_vdd_1.98", "run.sp", ".temp 27", ".temp 28", "tt runs at \\[27.0, 28.0\\] C"),
])
def test_garbled_supply_run_fails(supply_runs, folder, name, old, new, reason):
    replace_line(supply_runs / folder / name, old, new)

    with pytest.raises(MeasurementError, match=reason):
        curves.supply_current(supply_runs)


def test_supply_of_a_misnamed_run_fails(supply_runs):
    (supply_runs / "tt_vdd_1.98").rename(supply_runs / "tt_vdd_1.8")

    with pytest.raises(MeasurementError, match="sets vdd = 1.98, the folder is named for 1.8"):
        curves.supply_current(supply_runs)


def test_supply_of_a_missing_point_fails(supply_runs):
    shutil.rmtree(supply_runs / "fast_cold_vdd_1.62")

    with pytest.raises(MeasurementError, match="fast_cold has runs at \\[1.98\\] V"):
        curves.supply_current(supply_runs)


def test_supply_of_a_stray_folder_fails(supply_runs):
    (supply_runs / "typical_vdd_1.8").mkdir()

    with pytest.raises(MeasurementError, match="not a run folder CORNER_vdd_VALUE"):
        curves.supply_current(supply_runs)


def test_core_bias_prints_the_supply_current():
    deck = (ROOT / "benches" / "core_bias.sp").read_text()

    assert any(line.startswith("print ") and "idd_ma" in line.split() for line in deck.splitlines())
