# ==============================================================================
# test_fixture.py
# Device walk and source level of the command testbenches
# ==============================================================================

import math

import pytest

from taigate.benches.fixture import (SimulationError, amplifier, available_amplitude, device_groups,
                                     device_names, enable_logic, enable_nets, kit_devices, name_of,
                                     nfets_of, output_dbm, switches)


def test_nfets_follow_ports_and_inner_nets(cases):
    found = nfets_of(kit_devices([cases / "devices_netlist.sp"], "top", "xdut", ["in", "bias", "out", "0"]))
    assert found == [
        ("xdut.xp.xm1", ["in", "bias", "xdut.xp.mid", "0"]),
        ("xdut.xp.xm2", ["xdut.xp.mid", "bias", "out", "0"]),
        ("xdut.xm3", ["out", "in", "0", "0"]),
    ]


def test_nfets_refuse_a_missing_subcircuit(cases):
    with pytest.raises(SimulationError, match="pair is not defined"):
        kit_devices([cases / "devices_missing.sp"], "top", "xdut", ["a", "b", "c", "0"])


def test_nfets_refuse_a_wrong_port_count(cases):
    with pytest.raises(SimulationError, match="4 ports, given 3"):
        kit_devices([cases / "devices_netlist.sp"], "top", "xdut", ["a", "b", "0"])


def test_emf_amplitude_of_known_levels():
    # 0 dBm available from 50 ohm is 1 mW, an open-circuit amplitude of 0.632 V
    assert available_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert available_amplitude(-20.0) == pytest.approx(math.sqrt(0.4) / 10, rel=1e-12)


def test_output_dbm_of_known_amplitudes():
    # a 0.316 V sine into 50 ohm carries 1 mW
    assert output_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert output_dbm(math.sqrt(0.1) / 10) == pytest.approx(-20.0, abs=1e-12)


class Corner:
    def __init__(self, netlist):
        self.netlist = netlist


def test_groups_join_fingers_in_both_orientations_and_drop_dummies(cases):
    groups = device_groups(amplifier(Corner(cases / "core_fingers.sp")))
    assert sorted(groups) == ["casc__bias__source", "diref__diref__source", "sw__dtrim0__vss2"]
    path, nodes = groups["casc__bias__source"]
    assert path == "xdut.xcore.x0"
    assert nodes == ["xdut.xcore.casc", "xdut.xcore.bias", "xdut.source", "xdut.vss1"]


def test_switches_are_found_by_their_mim_bottom_plate(cases):
    # the fixed tank MIM has its bottom plate on a ground pin, which marks nothing
    kit = amplifier(Corner(cases / "core_fingers.sp"))
    assert switches(kit, device_groups(kit)) == {"sw__dtrim0__vss2"}


def test_device_names_share_a_name_across_fingers(cases):
    kit = amplifier(Corner(cases / "core_fingers.sp"))
    names = device_names(kit, device_groups(kit))
    assert names["xdut.xcore.x0"] == names["xdut.xcore.x1"] == "casc__bias__source"
    assert names["xdut.xcore.x7"] == "dvdd__interstage"
    assert name_of("xdut.xcore.x7.x0.rbody", names) == "dvdd__interstage"


def test_enable_nets_follow_resistors_from_the_pin_and_stop_at_ground(cases):
    kit = amplifier(Corner(cases / "core_enable.sp"))
    assert enable_nets(kit) == {"xdut.den", "xdut.xcore.a", "xdut.xcore.enf", "xdut.xcore.cscasg",
                                "xdut.xcore.cgcasg"}


def test_enable_logic_takes_the_inverter_and_its_clamp_only(cases):
    # the follower and the cascodes are gated from EN too, but none has a
    # channel terminal on a ground, so all three must saturate
    kit = amplifier(Corner(cases / "core_enable.sp"))
    groups = device_groups(kit)
    assert enable_logic(kit, groups) == {"vss1__enf__enb", "top__enb__vss1"}
