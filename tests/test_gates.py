import subprocess
import sys

import pytest

from taivar import gates

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {"clk": [2], "pd": [3], "out": [4]}
    return {"modules": {"top": {
        "ports": {name: {"direction": "input", "bits": bits} for name, bits in ports.items()},
        "cells": cells,
        "netnames": {"clk": {"bits": [2]}, "pd": {"bits": [3]}, "out": {"bits": [4]},
                     "$abc$1": {"bits": [5], "hide_name": 1}, "state": {"bits": [6]}},
    }}}


def test_pins_follow_the_kit_order_not_the_json_order():
    cells = {"b": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [5], "RESET_B": [3], "CLK": [2], "Q": [6]}},
             "a": {"type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [4]}}}
    text = gates.subcircuit(netlist(cells), "top", gates.kit_ports(KIT))
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt top VDD VSS CLK PD OUT"
    assert lines[1] == "x1 OUT STATE VDD VSS sg13g2_inv_1"
    assert lines[2] == "x2 STATE CLK NET5 PD VDD VSS sg13g2_dfrbpq_1"
    assert lines[3] == ".ends top"


def test_a_port_keeps_its_own_name_where_an_internal_net_is_shorter():
    design = netlist({"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}})
    design["modules"]["top"]["netnames"]["q"] = {"bits": [4]}
    text = gates.subcircuit(design, "top", gates.kit_ports(KIT))
    assert "x1 OUT CLK VDD VSS sg13g2_inv_1" in text


@pytest.mark.parametrize("cells, words", [
    ({"a": {"type": "sg13g2_nand9_1", "connections": {}}}, "no kit cell"),
    ({"a": {"type": "sg13g2_inv_1", "connections": {"Y": [4]}}}, "unconnected"),
    ({"a": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [4]}}}, "constant"),
])
def test_a_netlist_that_cannot_be_written_fails(cells, words):
    with pytest.raises(gates.NetlistError, match=words):
        gates.subcircuit(netlist(cells), "top", gates.kit_ports(KIT))


def test_a_missing_module_or_bus_port_or_empty_kit_fails():
    with pytest.raises(gates.NetlistError, match="no module"):
        gates.subcircuit(netlist({}), "other", gates.kit_ports(KIT))
    with pytest.raises(gates.NetlistError, match="bus"):
        gates.subcircuit(netlist({}, {"clk": [2, 3]}), "top", gates.kit_ports(KIT))
    with pytest.raises(gates.NetlistError, match="no .subckt"):
        gates.kit_ports("* nothing here\n")


def test_the_command_rejects_garbled_json(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text("{\"modules\": ")
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    done = subprocess.run([sys.executable, "-m", "taivar.gates", str(broken), str(kit), "top", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
