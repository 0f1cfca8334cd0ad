# ==============================================================================
# test_runs.py
# Tests of the run folder readers
# ==============================================================================


import pytest

from taigate.errors import MeasurementError
from tests.helpers import copy_run, replace_line
from taigate.runs import common_source, conditions, read_log, run_folder, source


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_log_values(cases):
    log = read_log(cases / "run_rf")

    assert log.integer("code") == 2
    assert log.value("peak_code5_ghz") == 2.335
    assert log.value("step_code6_mhz") == 30.0
    assert len(log.values) == 26


def test_missing_log_raises(tmp_path):
    with pytest.raises(MeasurementError, match="command.log: file not found"):
        read_log(tmp_path)


def test_missing_line_raises(cases):
    with pytest.raises(MeasurementError, match="no line 'oip3_dbm = value'"):
        read_log(cases / "run_rf").value("oip3_dbm")


@pytest.mark.parametrize("old, new, reason", [
    ("peak_code3_ghz = 2.4100", "peak_code3_ghz = 2.41x0", r"command.log:10: cannot parse line"),
    ("peak_code3_ghz = 2.4100", "peak_code3_ghz =", r"command.log:10: cannot parse line"),
    ("peak_code3_ghz = 2.4100", "peak_code3_ghz = nan", r"command.log:10: non-finite"),
    ("step_code6_mhz = 30.0", "code = 3", r"command.log:26: code is printed twice"),
])
def test_garbled_line_raises(cases, tmp_path, old, new, reason):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "command.log", old, new)

    with pytest.raises(MeasurementError, match=reason):
        read_log(folder)


def test_measure_with_its_place(cases, tmp_path):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "command.log", "step_code6_mhz = 30.0",
                 "zpeak               =  3.835069e+02 at=  2.457500e+09")
    log = read_log(folder)

    assert log.value("zpeak") == 383.5069
    assert log.value("zpeak_at") == 2.4575e9


@pytest.mark.parametrize("garbled", ["zpeak = 3.8e+02 at= 2.4x", "zpeak = 3.8e+02 at=",
                                     "zpeak = 3.8e+02 by= 2.4e9"])
def test_garbled_measure_raises(cases, tmp_path, garbled):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "command.log", "step_code6_mhz = 30.0", garbled)

    with pytest.raises(MeasurementError, match="command.log:26: cannot parse line"):
        read_log(folder)


def test_fractional_code_raises(cases, tmp_path):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "command.log", "code = 2", "code = 2.5")

    with pytest.raises(MeasurementError, match="code = 2.5 is not a whole number"):
        read_log(folder).integer("code")


# ------------------------------------------------------------------------------
# Conditions and source
# ------------------------------------------------------------------------------

def test_conditions_and_source(cases):
    assert conditions(cases / "run_rf") == (1.8, 27.0)
    assert source(cases / "run_rf") == "extracted core"


def test_schematic_run(cases, tmp_path):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "cells.spice", "taigate_core, extracted by Magic", "taigate_core")

    assert source(folder) == "schematic"
    with pytest.raises(MeasurementError, match="mix extracted core and schematic"):
        common_source([cases / "run_rf", folder])


def test_unknown_source_raises(cases, tmp_path):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "cells.spice", "taigate_core, extracted by Magic", "nokit_core")

    with pytest.raises(MeasurementError, match="cannot tell schematic from extraction"):
        source(folder)


def test_header_without_supply_raises(cases, tmp_path):
    folder = copy_run(cases, tmp_path)
    replace_line(folder / "header.spice", ".param vdd=1.8\n", "")

    with pytest.raises(MeasurementError, match="expected one .temp and one .param vdd"):
        conditions(folder)


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(MeasurementError, match="slow_hot: run folder not found"):
        run_folder(tmp_path, "slow_hot")
