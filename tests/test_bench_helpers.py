import math

import numpy as np
import pytest

from tobrin_meas import netlist
from tobrin_meas.model_fit import Tuning, scaled_tuning
from tobrin_meas.noise import frequency_to_phase, step_sensitivities

CORE = """\
* a core
.subckt vco_core p1 p3 vctrl en ibias vcm vdd vss
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25
xmtaila tail_a gtail vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25  $ tail
xmtailb tail_b gtail vdd vdd sky130_fd_pr__pfet_01v8 w=120
+ l=0.25
xvara1 vara1 vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.5
xvara2 vara2 vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.5
xrva1 vara1 vvar vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.8
xrva2 vvar vara2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.8
.ends vco_core
"""


# NETLIST

def test_core_nodes_are_read():
    ports, body = netlist.subcircuit(CORE, "vco_core")
    assert ports == ["p1", "p3", "vctrl", "en", "ibias", "vcm", "vdd", "vss"]
    assert len(body) == 7
    assert netlist.varactor_bias(CORE) == (["vara1", "vara2"], "vvar")
    assert netlist.gate_node(CORE, "xmtail") == "gtail"


def test_devices_of_a_model_are_read_with_their_nodes_and_parameters():
    found = netlist.devices(CORE, "cap_var_lvt")
    assert found == [("xvara1", ["vara1", "vctrl", "vss"], ["sky130_fd_pr__cap_var_lvt", "w=8", "l=0.5"]),
                     ("xvara2", ["vara2", "vctrl", "vss"], ["sky130_fd_pr__cap_var_lvt", "w=8", "l=0.5"])]
    tails = netlist.devices(CORE, "pfet_01v8", count=4)
    assert [name for name, _, _ in tails] == ["xmdiode", "xmtaila", "xmtailb"]
    assert tails[2][2] == ["sky130_fd_pr__pfet_01v8", "w=120", "l=0.25"]
    with pytest.raises(ValueError):
        netlist.devices(CORE, "cap_mim")


def test_a_port_keeps_the_deck_net_and_an_internal_node_gets_the_prefix():
    nets = {"vvar": "bias_out"}
    assert netlist.hierarchical("vvar", nets, "xcore") == "bias_out"
    assert netlist.hierarchical("gtail", nets, "xcore") == "xcore.gtail"


def test_instance_line_follows_the_port_order():
    nets = {port: port.upper() for port in ["p1", "p3", "vctrl", "en", "ibias", "vcm", "vdd", "vss"]}
    assert netlist.instance_line(CORE, "vco_core", "xcore", nets) == "xcore P1 P3 VCTRL EN IBIAS VCM VDD VSS vco_core"


def test_a_new_port_or_a_missing_cell_fails():
    with_pin = CORE.replace("vcm vdd vss\n", "vcm vvar vdd vss\n", 1)
    nets = {port: port for port in ["p1", "p3", "vctrl", "en", "ibias", "vcm", "vdd", "vss"]}
    with pytest.raises(ValueError, match="vvar"):
        netlist.instance_line(with_pin, "vco_core", "xcore", nets)
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.subcircuit(CORE, "nokit_core")
    with pytest.raises(ValueError, match=".ends"):
        netlist.subcircuit(CORE.replace(".ends vco_core", ""), "vco_core")


def test_varactors_biased_from_two_nodes_fail():
    split = CORE.replace("xrva2 vvar vara2", "xrva2 vvar2 vara2")
    with pytest.raises(ValueError, match="2 nodes"):
        netlist.varactor_bias(split)
    with pytest.raises(ValueError, match="gate nodes"):
        netlist.gate_node(CORE.replace("xmtailb tail_b gtail", "xmtailb tail_b gother"), "xmtail")


# LOW MODE FROM THE HIGH MODE

def test_scaled_tuning_known_answer():
    high = Tuning(a=4.0e-20, b=3.0e-22, d=-2.0e-21, e=3.0e-21)
    low = Tuning(a=4.4e-20, b=3.3e-22, d=-2.2e-21, e=3.3e-21)
    banks = (8, 15, 0)
    scaled = scaled_tuning(high, banks, [low.frequency(bank, 0.0) for bank in banks])
    for name in "abde":
        assert getattr(scaled, name) == pytest.approx(getattr(low, name), rel=1e-6)


def test_scaled_tuning_rejects_garbled_input():
    high = Tuning(a=4.0e-20, b=3.0e-22, d=-2.0e-21, e=3.0e-21)
    with pytest.raises(ValueError):
        scaled_tuning(high, (8, 8, 8), (4.6e9, 4.6e9, 4.6e9))
    with pytest.raises(ValueError):
        scaled_tuning(high, (8, 15), (4.6e9, float("nan")))
    with pytest.raises(ValueError):
        scaled_tuning(high, (8, 15), (4.5e9, 4.6e9))  # frequency rising with the bank


# STEP SENSITIVITIES

def test_step_sensitivities_known_answer():
    result = step_sensitivities(4.80e9, 4.79e9, 4.815e9, 0.05, 4.9e-3, 5e-3)
    assert result["pushing_held"] == pytest.approx(-200e6)
    assert result["gate_gain"] == pytest.approx(25e6 / 4.9e-3)
    swapped = step_sensitivities(4.79e9, 4.80e9, 4.785e9, 0.05, 4.9e-3, 5e-3)
    assert swapped["pushing_held"] == pytest.approx(200e6)
    assert swapped["gate_gain"] < 0


def test_step_sensitivities_reject_a_gate_that_did_not_move():
    with pytest.raises(ValueError, match="moved"):
        step_sensitivities(4.8e9, 4.79e9, 4.815e9, 0.05, 0.1e-3, 5e-3)
    with pytest.raises(ValueError, match="moved"):
        step_sensitivities(4.8e9, 4.79e9, 4.815e9, 0.05, -5e-3, 5e-3)
    with pytest.raises(ValueError):
        step_sensitivities(4.8e9, float("nan"), 4.815e9, 0.05, 5e-3, 5e-3)


# FREQUENCY NOISE

def test_frequency_noise_to_phase_known_answer():
    frequency = np.logspace(3, 8, 51)
    phase = frequency_to_phase(frequency, np.full(51, 4.0), np.array([1e4, 1e6]))
    assert phase == pytest.approx([4e-8, 4e-12])


def test_frequency_noise_to_phase_rejects_garbled_input():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        frequency_to_phase(frequency[::-1], np.ones(51), np.array([1e4]))
    with pytest.raises(ValueError):
        frequency_to_phase(frequency, -np.ones(51), np.array([1e4]))
    with pytest.raises(ValueError):
        frequency_to_phase(frequency, np.ones(51), np.array([1e9]))
