# ==============================================================================
# test_fixture.py
# Device walk and source level of the command testbenches
# ==============================================================================

import math

import pytest

from taigate.benches.fixture import SimulationError, device_groups, device_names, name_of, nfets, switches
from taigate.benches.stress import emf_amplitude


def test_nfets_follow_ports_and_inner_nets(cases):
    found = nfets([cases / "devices_netlist.sp"], "top", "xdut", ["in", "bias", "out", "0"])
    assert found == [
        ("xdut.xp.xm1", ["in", "bias", "xdut.xp.mid", "0"]),
        ("xdut.xp.xm2", ["xdut.xp.mid", "bias", "out", "0"]),
        ("xdut.xm3", ["out", "in", "0", "0"]),
    ]


def test_nfets_refuse_a_missing_subcircuit(cases):
    with pytest.raises(SimulationError, match="pair is not defined"):
        nfets([cases / "devices_missing.sp"], "top", "xdut", ["a", "b", "c", "0"])


def test_nfets_refuse_a_wrong_port_count(cases):
    with pytest.raises(SimulationError, match="4 ports, given 3"):
        nfets([cases / "devices_netlist.sp"], "top", "xdut", ["a", "b", "0"])


def test_emf_amplitude_of_known_levels():
    # 0 dBm available from 50 ohm is 1 mW, an open-circuit amplitude of 0.632 V
    assert emf_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert emf_amplitude(-20.0) == pytest.approx(math.sqrt(0.4) / 10, rel=1e-12)


class Corner:
    def __init__(self, netlist):
        self.netlist = netlist


def test_groups_join_fingers_in_both_orientations_and_drop_dummies(cases):
    groups = device_groups(Corner(cases / "core_fingers.sp"))
    assert sorted(groups) == ["casc__bias__source", "iref__iref__0", "sw__trim0__0"]
    path, nodes = groups["casc__bias__source"]
    assert path == "xdut.xcore.x0"
    assert nodes == ["xdut.xcore.casc", "xdut.xcore.bias", "xdut.source", "0"]


def test_switches_are_found_by_their_mim_bottom_plate(cases):
    # the fixed tank MIM has its bottom plate on ground, which marks nothing
    assert switches(Corner(cases / "core_fingers.sp")) == {"sw__trim0__0"}


def test_device_names_share_a_name_across_fingers(cases):
    names = device_names(Corner(cases / "core_fingers.sp"))
    assert names["xdut.xcore.x0"] == names["xdut.xcore.x1"] == "casc__bias__source"
    assert names["xdut.xcore.x7"] == "vdd__interstage"
    assert name_of("xdut.xcore.x7.x0.rbody", names) == "vdd__interstage"
