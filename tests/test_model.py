# ==============================================================================
# test_model.py
# Device terms, stage nets and level fit of the model testbench
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from taigate.benches import model, tones
from taigate.benches.fixture import SimulationError, kit_devices
from taigate.errors import MeasurementError

PORTS = ["rfin", "source", "interstage", "tank", "rfout", "iref", "en", "trim0", "trim1", "trim2",
         "vdd", "vss1", "vss2"]
NETS  = {"cg_gate": "bias_cg", "cg_casc": "xcg_casc", "cg_casg": "xcg_casg", "cs_gate": "bias_cs",
         "cs_degen": "xcs_degen", "cs_casc": "xcs_casc", "cs_casg": "xcs_casg"}

# unequal terms, so that a swap or a factor of 2 shows
KNOWN = {"gm": 0.030, "gds": 0.0015, "gm2": 0.15, "gmd": 0.012, "gds2": -4e-4,
         "gm3": -0.07, "gm2d": 0.025, "gmd2": -0.003, "gds3": 2e-4}


def current(vgs, vds, terms, quartic=0.0):
    return (1e-3 + terms["gm"] * vgs + terms["gds"] * vds + terms["gm2"] * vgs ** 2
            + terms["gmd"] * vgs * vds + terms["gds2"] * vds ** 2 + terms["gm3"] * vgs ** 3
            + terms["gm2d"] * vgs ** 2 * vds + terms["gmd2"] * vgs * vds ** 2
            + terms["gds3"] * vds ** 3 + quartic * vgs ** 4)


def grid(span_gs=0.05, span_ds=0.3, points=11):
    vgs, vds = np.meshgrid(np.linspace(-span_gs, span_gs, points), np.linspace(-span_ds, span_ds, points))
    return vgs.ravel(), vds.ravel()


# ------------------------------------------------------------------------------
# Device terms
# ------------------------------------------------------------------------------

def test_drain_terms_return_the_taylor_terms():
    vgs, vds = grid()
    found = model.drain_terms(vgs, vds, current(vgs, vds, KNOWN), "device")
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_drain_terms_keep_a_fourth_order_out_of_the_third():
    vgs, vds = grid()
    found = model.drain_terms(vgs, vds, current(vgs, vds, KNOWN, quartic=5.0), "device")
    assert found["gm3"] == pytest.approx(KNOWN["gm3"], rel=1e-6)
    assert found["gm2"] == pytest.approx(KNOWN["gm2"], rel=1e-6)


def test_drain_terms_follow_the_argument_order():
    vgs, vds = grid(0.3, 0.05)
    swapped = model.drain_terms(vds, vgs, current(vgs, vds, KNOWN), "device")
    assert swapped["gm"] == pytest.approx(KNOWN["gds"], rel=1e-6)
    assert swapped["gds"] == pytest.approx(KNOWN["gm"], rel=1e-6)
    assert swapped["gm3"] == pytest.approx(KNOWN["gds3"], rel=1e-6)


def test_drain_terms_refuse_a_sweep_that_holds_vds():
    vgs, _ = grid()
    with pytest.raises(SimulationError, match="does not span"):
        model.drain_terms(vgs, np.zeros_like(vgs), current(vgs, 0 * vgs, KNOWN), "device")


def test_drain_terms_refuse_a_falling_current():
    vgs, vds = grid()
    falling = {name: -value for name, value in KNOWN.items()}
    with pytest.raises(SimulationError, match="not positive"):
        model.drain_terms(vgs, vds, current(vgs, vds, falling), "device")


def test_drain_terms_refuse_a_curve_with_a_step():
    vgs, vds = grid()
    stepped = current(vgs, vds, KNOWN) + 1e-3 * (vgs > 0.02)
    with pytest.raises(SimulationError, match="fit leaves"):
        model.drain_terms(vgs, vds, stepped, "device")


# ------------------------------------------------------------------------------
# Nets of the stages
# ------------------------------------------------------------------------------

def test_stage_nets_found_by_connection(cases):
    kit = kit_devices([cases / "core_stages.sp"], "taigate_core", "xcore", PORTS)
    assert model.stage_nets(kit) == NETS


def test_stage_nets_refuse_two_gates(cases):
    kit = kit_devices([cases / "core_two_gates.sp"], "taigate_core", "xcore", PORTS)
    with pytest.raises(SimulationError, match="one net for the CS gate"):
        model.stage_nets(kit)


def test_stage_nets_refuse_a_hierarchical_core(cases):
    kit = kit_devices([cases / "core_nested.sp"], "taigate_core", "xcore", PORTS)
    with pytest.raises(SimulationError, match="needs the extracted core"):
        model.stage_nets(kit)


def test_ports_are_added_after_the_continued_header(cases, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((cases / "core_stages.sp").read_text())
    env = SimpleNamespace(netlist=netlist, folder=tmp_path)
    lines = model.netlist_with_ports(env, NETS).read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    assert lines[header + 1] == "+ VSS1 VSS2"
    assert lines[header + 2] == "+ bias_cg xcg_casc xcg_casg bias_cs xcs_degen xcs_casc xcs_casg"
    kit = kit_devices([tmp_path / "core_ports.spice"], "taigate_core", "xcore", PORTS + list(NETS))
    assert ("xcore.x3", "sky130_fd_pr__nfet_01v8", ["cs_casc", "cs_gate", "cs_degen", "vss2"]) in kit
    assert ("xcore.x2", "sky130_fd_pr__nfet_01v8", ["interstage", "cg_casg", "cg_casc", "vss1"]) in kit


def test_ports_refuse_a_netlist_without_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    env = SimpleNamespace(netlist=netlist, folder=tmp_path)
    with pytest.raises(SimulationError, match="one .subckt taigate_core"):
        model.netlist_with_ports(env, {name: "n" for name in model.NETS})


# ------------------------------------------------------------------------------
# Level fit
# ------------------------------------------------------------------------------

def levels(iip3, gain, count=4, broken_top=False):
    rows = []
    for index in range(count):
        level = -41.0 + 4 * index
        fundamental = level + gain
        im3 = 3 * level + gain - 2 * iip3
        if broken_top and index == count - 1:
            fundamental, im3 = fundamental + 12, im3 + 30
        rows.append((level, fundamental, im3))
    return rows


def test_level_fit_takes_every_level_that_fits():
    result, used = tones.fit_levels(levels(-7.0, 16.0))
    assert len(used) == 4
    assert result.iip3_dbm == pytest.approx(-7.0, abs=1e-9)


def test_level_fit_drops_a_top_level_off_its_slopes():
    result, used = tones.fit_levels(levels(-13.0, 21.0, broken_top=True))
    assert len(used) == 3
    assert result.iip3_dbm == pytest.approx(-13.0, abs=1e-9)


def test_level_fit_refuses_three_levels_off_their_slopes():
    rows = [(level, fundamental + 2 * index, im3) for index, (level, fundamental, im3)
            in enumerate(levels(-7.0, 16.0))]
    with pytest.raises(MeasurementError, match="slope"):
        tones.fit_levels(rows)


def test_level_fit_refuses_two_levels():
    with pytest.raises(MeasurementError, match="at least 3"):
        tones.fit_levels(levels(-7.0, 16.0, count=2))


# ------------------------------------------------------------------------------
# Level runs
# ------------------------------------------------------------------------------

def runner(stops_at=None):
    ran = []

    def run_level(index):
        ran.append(index)
        return index != stops_at
    return run_level, ran


def test_level_runs_go_through_every_level():
    run_level, ran = runner()
    assert tones.run_levels(run_level) == 4
    assert ran == [0, 1, 2, 3]


def test_a_stopped_top_level_ends_the_runs():
    run_level, ran = runner(stops_at=3)
    assert tones.run_levels(run_level) == 3
    assert ran == [0, 1, 2, 3]


@pytest.mark.parametrize("stops_at", [0, 2])
def test_a_stopped_level_among_the_lowest_three_fails(stops_at):
    run_level, ran = runner(stops_at=stops_at)
    with pytest.raises(SimulationError, match="below the lowest 3 levels"):
        tones.run_levels(run_level)
    assert ran[-1] == stops_at


def test_level_control_writes_only_the_given_levels():
    control = tones.level_control("model", [2])
    assert "reset" not in control
    assert control[-1] == "wrdata model_level2.txt v(rfout)"
    assert sum(line.startswith("tran") for line in control) == 1
    assert len([line for line in tones.level_control("iip3") if line.startswith("tran")]) == 4
