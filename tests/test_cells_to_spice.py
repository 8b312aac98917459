"""Tests of the kit-cell netlist writer"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import cells_to_spice  # noqa: E402

PORTS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
         "sky130_fd_sc_hd__conb_1": ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]}

NETLIST = """module top(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a[1]),
    .Y(y)
  );
endmodule
"""


def test_pins_are_mapped_by_name_with_power():
    text, count = cells_to_spice.convert(NETLIST, PORTS)
    assert count == 1
    lines = text.splitlines()
    assert lines[1] == ".subckt top a1 a0 y dvdd vss"
    assert lines[2] == "x_1_ a1 vss vss dvdd dvdd y sky130_fd_sc_hd__inv_1"


def test_an_unconnected_pin_fails():
    with pytest.raises(ValueError, match="not connected"):
        cells_to_spice.convert(NETLIST.replace(".Y(y)", ""), PORTS)


def test_an_unknown_cell_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        cells_to_spice.convert(NETLIST.replace("inv_1", "inv_9"), PORTS)


def test_a_constant_or_an_assign_fails():
    with pytest.raises(ValueError, match="constant"):
        cells_to_spice.convert(NETLIST.replace(".A(a[1])", ".A(1'b1)"), PORTS)
    with pytest.raises(ValueError, match="assign"):
        cells_to_spice.convert(NETLIST.replace("endmodule", "  assign y = a[0];\nendmodule"), PORTS)


def test_an_empty_netlist_fails():
    with pytest.raises(ValueError):
        cells_to_spice.convert("module top(a);\n  input a;\nendmodule\n", PORTS)


def test_ports_follow_the_module_header_not_the_declarations():
    netlist = NETLIST.replace("module top(a, y);", "module top(y, a);")
    text, _ = cells_to_spice.convert(netlist, PORTS)
    assert text.splitlines()[1] == ".subckt top y a1 a0 dvdd vss"


def test_a_header_port_without_a_declaration_fails():
    netlist = NETLIST.replace("module top(a, y);", "module top(a, y, z);")
    with pytest.raises(ValueError, match="z"):
        cells_to_spice.convert(netlist, PORTS)
