"""Tests of tools/ctrl_netlist.py, the mapped-Verilog to SPICE converter."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "ctrl_netlist.py"

_spec = importlib.util.spec_from_file_location("ctrl_netlist", TOOL)
cn = importlib.util.module_from_spec(_spec)
sys.modules["ctrl_netlist"] = cn
_spec.loader.exec_module(cn)

CELLS = CASES / "ctrl_netlist_cells.spice"


def body(text):
    """The lines that are not SPICE comments."""
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_small_netlist_known_answer():
    got = cn.convert(CASES / "ctrl_netlist_small.v", CELLS)
    want = (CASES / "ctrl_netlist_small.sp").read_text()
    assert body(got) == body(want)
    first = got.splitlines()[0]
    assert "GENERATED" in first and "tools/ctrl_netlist.py" in first


def test_known_answer_has_no_sources_and_supplies_everywhere():
    got = body(cn.convert(CASES / "ctrl_netlist_small.v", CELLS))
    instances = [line for line in got if not line.startswith(".")]
    assert instances and all(line.startswith("X") for line in instances)
    assert all(line.split()[-3:-1] == ["VDD", "VSS"] for line in instances)


def test_explicit_port_order_is_used_and_checked():
    order = "q2 q1 y a1 a0 rst_n clk".split()
    got = cn.convert(CASES / "ctrl_netlist_small.v", CELLS, ports=order)
    assert ".subckt small q2 q1 y a1 a0 rst_n clk VDD VSS" in got
    with pytest.raises(cn.NetlistError, match="does not match"):
        cn.convert(CASES / "ctrl_netlist_small.v", CELLS, ports=order[:-1])


def test_unknown_cell_fails():
    with pytest.raises(cn.NetlistError, match=r"ctrl_netlist_unknown_cell.v:9: unknown cell nokit_inv_1"):
        cn.convert(CASES / "ctrl_netlist_unknown_cell.v", CELLS)


def test_garbled_line_fails_with_its_line():
    with pytest.raises(cn.NetlistError, match=r"ctrl_netlist_garbled.v:7: expected ','"):
        cn.convert(CASES / "ctrl_netlist_garbled.v", CELLS)


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(cn.NetlistError, match="cannot read netlist"):
        cn.convert(tmp_path / "absent.v", CELLS)


def test_missing_cell_library_fails(tmp_path):
    with pytest.raises(cn.NetlistError, match="cannot read cell library"):
        cn.convert(CASES / "ctrl_netlist_small.v", tmp_path / "absent.spice")


def test_library_without_subckt_fails(tmp_path):
    lib = tmp_path / "empty.spice"
    lib.write_text("* nothing here\n")
    with pytest.raises(cn.NetlistError, match="no .subckt"):
        cn.read_cell_pins(lib)


SMALL_HEAD = """module m(a, b, y);
  input a; wire a; input b; wire b; output y; wire y;
"""


def convert_text(tmp_path, text):
    path = tmp_path / "m.v"
    path.write_text(text)
    return cn.convert(path, CELLS)


def test_constant_left_in_netlist_fails(tmp_path):
    text = SMALL_HEAD + "  sg13g2_nand2_1 u (.A(a), .B(1'h1), .Y(y));\nendmodule\n"
    with pytest.raises(cn.NetlistError, match="tie cells"):
        convert_text(tmp_path, text)


def test_two_ports_joined_fail(tmp_path):
    text = SMALL_HEAD + "  assign y = a;\nendmodule\n"
    with pytest.raises(cn.NetlistError, match="ports y and a are one net"):
        convert_text(tmp_path, text)


def test_open_input_pin_fails(tmp_path):
    text = SMALL_HEAD + "  sg13g2_nand2_1 u (.A(a), .Y(y));\nendmodule\n"
    with pytest.raises(cn.NetlistError, match="input pin B of u"):
        convert_text(tmp_path, text)


def test_unknown_pin_fails(tmp_path):
    text = SMALL_HEAD + "  sg13g2_inv_1 u (.A(a), .Z(y));\nendmodule\n"
    with pytest.raises(cn.NetlistError, match="has no pin Z"):
        convert_text(tmp_path, text)


def test_undeclared_net_fails(tmp_path):
    text = SMALL_HEAD + "  sg13g2_inv_1 u (.A(c), .Y(y));\nendmodule\n"
    with pytest.raises(cn.NetlistError, match="net c is not declared"):
        convert_text(tmp_path, text)


def test_missing_endmodule_fails(tmp_path):
    text = SMALL_HEAD + "  sg13g2_inv_1 u (.A(a), .Y(y));\n"
    with pytest.raises(cn.NetlistError, match="no endmodule"):
        convert_text(tmp_path, text)


def test_command_line_error_goes_to_stderr(tmp_path):
    run = subprocess.run(
        [sys.executable, str(TOOL), "--cells", str(CELLS), "-o", str(tmp_path / "o.sp"),
         str(CASES / "ctrl_netlist_unknown_cell.v")],
        capture_output=True, text=True)
    assert run.returncode == 1
    assert "unknown cell nokit_inv_1" in run.stderr
    assert not (tmp_path / "o.sp").exists()


def test_kit_pin_order():
    """The pin orders that the controller relies on, read from the kit itself."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    pins = cn.read_cell_pins(Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert pins["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert pins["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]
