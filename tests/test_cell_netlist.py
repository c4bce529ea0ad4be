# ---------------------------------------------------------------------------
# test_cell_netlist.py   kit-cell SPICE from Yosys JSON
# ---------------------------------------------------------------------------
import pytest

from viomonitor.cell_netlist import NetlistError, convert, kit_ports

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "pd": {"direction": "input", "bits": [3]},
        "q": {"direction": "output", "bits": [4, 5]},
    }
    boxes = {
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"}, "LO": {"direction": "output"}}},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells}, **boxes}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return kit_ports(path)


def test_kit_port_order(kit):
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_instances_follow_kit_order(kit):
    cells = {
        "a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [6], "A": [3]}},
        "b": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"Q": [4], "RESET_B": [6], "D": [5], "CLK": [2]}},
        "c": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [5]}},
    }
    lines = convert(netlist(cells), "top", kit, "seq").splitlines()
    body = [line for line in lines if not line.startswith("*") and line]
    assert body[0] == ".subckt seq clk pd q0 q1 vddd vss"
    assert body[1] == "X0 pd vss vss vddd vddd n6 sky130_fd_sc_hd__inv_1"
    assert body[2] == "X1 clk q1 n6 vss vss vddd vddd q0 sky130_fd_sc_hd__dfrtp_1"
    assert body[3] == "X2 q0 vss vss vddd vddd q1 sky130_fd_sc_hd__inv_1"
    assert body[4] == ".ends seq"


def test_open_output_gets_own_net(kit):
    cells = {"t": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"LO": [4]}}}
    ports = {"q": {"direction": "output", "bits": [4]}}
    assert "X0 vss vss vddd vddd open0_hi q sky130_fd_sc_hd__conb_1" in convert(netlist(cells, ports), "top", kit, "seq")


@pytest.mark.parametrize(
    "cells, ports, reason",
    [
        ({"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4]}}}, None, "pin A"),
        ({"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [4]}}}, None, "tied"),
        ({"a": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {}}}, None, "not in the kit"),
        ({}, {"a": {"direction": "output", "bits": [4]}, "b": {"direction": "output", "bits": [4]}}, "one net"),
        ({}, {"a": {"direction": "output", "bits": ["0"]}}, "constant"),
        ({}, {"vddd": {"direction": "input", "bits": [2]}}, "clash"),
    ],
)
def test_bad_netlists_raise(kit, cells, ports, reason):
    with pytest.raises(NetlistError, match=reason):
        convert(netlist(cells, ports), "top", kit, "seq")


def test_missing_module_raises(kit):
    with pytest.raises(NetlistError, match="no module"):
        convert(netlist({}), "other", kit, "seq")
