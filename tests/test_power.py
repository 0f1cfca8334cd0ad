# ==============================================================================
# test_power.py
# Bias nets of the power-down testbench
# ==============================================================================

import pytest

from taigate.benches.fixture import SimulationError, amplifier
from taigate.benches.power import bias_nets


class Corner:
    def __init__(self, netlist):
        self.netlist = netlist


def test_bias_nets_are_found_by_connection(cases):
    # the replica and the CS cascode are listed with drain and source swapped
    nets = bias_nets(amplifier(Corner(cases / "core_enable.sp")))
    assert nets == {
        "top":             "xdut.xcore.top",
        "cg_cascode_gate": "xdut.xcore.cgcasg",
        "cs_cascode_gate": "xdut.xcore.cscasg",
        "bias_cg":         "xdut.xcore.bias_cg",
        "bias_cs":         "xdut.xcore.bias_cs",
        "mid":             "xdut.xcore.mid",
        "iref":            "xdut.diref",
    }


def test_a_core_without_cascodes_fails(cases):
    with pytest.raises(SimulationError, match="expected one cg cascode gate net, found 0"):
        bias_nets(amplifier(Corner(cases / "core_fingers.sp")))
