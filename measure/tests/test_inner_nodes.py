import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

import inner_nodes  # noqa: E402
from inner_nodes import InputError  # noqa: E402

NETLIST = """* a two-half loop in the cell's naming
.subckt ronzgf_biquad_2p1z VDD VSS in_u in_l bp_u bp_l pio
XB1 vcc pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XRU1 ru1 bp_u VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4
XRCU1 pu1 vcc ru1 VSS sky130_fd_pr__nfet_01v8_lvt w=4
+ l=1
XPDU1 pu1 pu1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XRL1 rl1 bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4
XRCL1 pl1 vcc rl1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XPDL1 pl1 pl1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XCAPU1 bp_u VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
XCAPL1 bp_l VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
Cw0 pu1 VSS 2.5e-15
Cw1 ru1 pu1 1e-15
.ends
"""


def test_inner_nodes_leave_out_ports_plates_and_bias_lines():
    ports, devices, wiring = inner_nodes.read_subckt(NETLIST)
    halves, capacitors = inner_nodes.inner_nodes(ports, devices)
    assert halves == {"upper": ["pu1", "ru1"], "lower": ["pl1", "rl1"]}
    assert capacitors == ["bp_l", "bp_u"]
    assert inner_nodes.capacitor_halves(devices) == {"upper": ["bp_u"], "lower": ["bp_l"]}
    wires = inner_nodes.wiring_per_net(wiring)
    assert wires["pu1"] == pytest.approx(3.5e-15)
    assert wires["ru1"] == pytest.approx(1e-15)


def test_node_current_takes_sources_and_diodes():
    _, devices, _ = inner_nodes.read_subckt(NETLIST)
    currents = {name: 1.5e-9 for name, _, model in devices if "cap_mim" not in model}
    voltages = {"VDD": 1.8, "VSS": 0.0, "ru1": 0.1, "pu1": 1.2, "vcc": 0.9, "bp_u": 0.3,
                "rl1": 0.1, "pl1": 1.2, "bp_l": 0.3, "pio": 1.3}
    # ru1 is the cascode's source only, pu1 the diode's drain and gate
    assert inner_nodes.node_current("ru1", devices, currents, voltages) == pytest.approx(1.5e-9)
    assert inner_nodes.node_current("pu1", devices, currents, voltages) == pytest.approx(1.5e-9)


def test_budget_sums_each_half():
    halves = {"upper": ["ru1"], "lower": ["rl1"]}
    capacitors = {"upper": ["bp_u"], "lower": ["bp_l"]}
    caps = {"ru1": 15e-15, "rl1": 30e-15, "bp_u": 2e-12, "bp_l": 2e-12}
    currents = {"ru1": 1.5e-9, "rl1": 3e-9}
    rows, sums = inner_nodes.budget_table(halves, capacitors, caps, currents, {"ru1": 5e-15})
    assert sums["upper"][1] == pytest.approx(15e-15 / 2e-12)
    assert sums["upper"][2] == pytest.approx(5e-15 / 2e-12)
    assert sums["lower"][1] == pytest.approx(15e-15 / 2e-12)
    assert len(rows) == 2


def test_garbled_input_fails():
    with pytest.raises(InputError):
        inner_nodes.read_subckt("* nothing here\n")
    with pytest.raises(InputError):
        inner_nodes.read_subckt(NETLIST.replace("Cw0 pu1 VSS 2.5e-15", "Cw0 pu1 VSS lots"))
    with pytest.raises(InputError):
        inner_nodes.budget_table({"upper": ["ru1"]}, {"upper": ["bp_u"]}, {"ru1": 1e-15, "bp_u": 2e-12}, {"ru1": 0.0}, {})


def test_bench_instance_gives_port_nets():
    bench = "* title\nXdut vdd 0 a b ronzgf_biquad_2p1z\n.end\n"
    assert inner_nodes.dut_ports(bench) == ["vdd", "0", "a", "b"]
    with pytest.raises(InputError):
        inner_nodes.dut_ports("* title\n.end\n")
