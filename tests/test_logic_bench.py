"""Tests of tools/logic_bench.py, the controller's logic bench (its parser,
its sums and its failures)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "logic_bench.py"

_spec = importlib.util.spec_from_file_location("logic_bench", TOOL)
lb = importlib.util.module_from_spec(_spec)
sys.modules["logic_bench"] = lb
_spec.loader.exec_module(lb)


def case(name):
    return (CASES / name).read_text()


# Known answers: the bench's own output of a clean run (no failure line), a run
# with three failure lines, and a reset run whose two lines hold 8 unknown bits
# (t's four bits in each).
@pytest.mark.parametrize("name, figure, want", [
    ("logic_tb_pass.log", "failures", (0, 0)),
    ("logic_tb_fail.log", "failures", (3, 3)),
    ("logic_reset_fail.log", "unknown_outputs", (8, 2)),
])
def test_known_outputs(name, figure, want):
    assert lb.parse(case(name), figure, name) == want


def test_figure_is_the_summary_not_the_line_count():
    # the bench prints at most 60 lines but counts all failures
    text = "FAIL at 1.000 ns [x]: one\nfailures = 75\n"
    assert lb.parse(text, "failures") == (75, 1)


def test_other_figure_is_not_taken():
    with pytest.raises(lb.BenchError, match="line of no known form: 'failures = 3'"):
        lb.parse(case("logic_tb_fail.log"), "unknown_outputs")


@pytest.mark.parametrize("name, message", [
    ("logic_tb_no_summary.log", "no summary line 'failures = N'"),
    ("logic_tb_garbled.log", r"logic_tb_garbled.log:6: garbled summary line: 'failures = 3x'"),
    ("logic_tb_two_summaries.log", "2 summary lines"),
    ("logic_tb_stray_line.log", r"logic_tb_stray_line.log:4: line of no known form: 'VOUT 3.0 V'"),
    ("logic_tb_lines_under_zero.log", "failures = 0 but 2 failure lines"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(lb.BenchError, match=message):
        lb.parse(case(name), "failures", name)


@pytest.mark.parametrize("value", ["-1", "1.5", "", "x"])
def test_garbled_numbers_fail(value):
    with pytest.raises(lb.BenchError, match="garbled|no summary"):
        lb.parse(f"failures = {value}\n", "failures")


def test_summary_alone_without_failure_lines_is_read():
    assert lb.parse("failures =  12 \n", "failures") == (12, 0)


def test_figures_are_sums_over_rtl_and_netlist(monkeypatch, tmp_path, capsys):
    # unequal figures on the two designs, each bench: sums 2 + 5 and 0 + 3
    got = {("rtl", "ctrl_tb"): 2, ("netlist", "ctrl_tb"): 5,
           ("rtl", "ctrl_reset_tb"): 0, ("netlist", "ctrl_reset_tb"): 3}
    monkeypatch.setattr(lb, "find_icarus", lambda: ("iverilog", "vvp"))
    monkeypatch.setattr(lb, "cell_models", lambda: [])
    monkeypatch.setattr(lb, "run_one", lambda bench, dut_name, *a: got[(dut_name, bench)])
    rtl = tmp_path / "r.sv"
    rtl.write_text("")
    assert lb.main([str(tmp_path / "run"), "--rtl", str(rtl), "--netlist", str(rtl)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["failures = 7", "unknown_outputs = 3"]


def run_tool(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def test_compile_error_fails(tmp_path):
    broken = CASES / "logic_broken_rtl.sv"
    r = run_tool(str(tmp_path), "--rtl", str(broken), "--netlist", str(broken))
    assert r.returncode != 0
    assert "rtl_ctrl_tb: compile failed" in r.stderr
    assert "failures =" not in r.stdout


def test_missing_tool_fails(tmp_path):
    broken = CASES / "logic_broken_rtl.sv"
    env = dict(os.environ, IVERILOG="no_such_iverilog")
    r = run_tool(str(tmp_path), "--rtl", str(broken), "--netlist", str(broken), env=env)
    assert r.returncode != 0
    assert "iverilog not found" in r.stderr


def test_missing_netlist_fails(tmp_path):
    r = run_tool(str(tmp_path), "--netlist", str(tmp_path / "none.v"))
    assert r.returncode != 0
    assert "no netlist" in r.stderr and "make ctrl" in r.stderr


def test_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = run_tool(env=env)
    assert r.returncode != 0
    assert "no run folder" in r.stderr
