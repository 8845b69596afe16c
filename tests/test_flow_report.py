"""Tests of flow/flow_report.py, the controller flow's slack and routing figures."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "flow" / "flow_report.py"

_spec = importlib.util.spec_from_file_location("flow_report", TOOL)
fr = importlib.util.module_from_spec(_spec)
sys.modules["flow_report"] = fr
_spec.loader.exec_module(fr)


def text(name):
    return (CASES / name).read_text()


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *args],
                          capture_output=True, text=True, check=False)


def figures_of(stdout):
    """The 'name = value' lines of the printed output."""
    out = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out[name] = value
    return out


# ---------------------------------------------------------------- known answer

def test_sta_known_answer():
    # This run's reports (heads): slow 38.8642 / 0.3772, fast 39.4080 / 0.1290.
    assert fr.parse_sta(text("flow_sta_slow.rpt"), "slow") == (38.8642, 0.3772)
    assert fr.parse_sta(text("flow_sta_fast.rpt"), "fast") == (39.4080, 0.1290)


def test_command_known_answer():
    r = run("--sta", f"slow={CASES / 'flow_sta_slow.rpt'}",
            "--sta", f"fast={CASES / 'flow_sta_fast.rpt'}",
            "--drt-log", str(CASES / "flow_drt_route.log"),
            "--drt-rpt", str(CASES / "flow_drt_clean.rpt"))
    assert r.returncode == 0, r.stderr
    # Setup is worst at slow, hold at fast.
    assert figures_of(r.stdout) == {"setup_slack": "38.8642", "hold_slack": "0.1290",
                                    "route_violations": "0"}
    assert "corner slow: setup slack 38.8642 ns, hold slack 0.3772 ns" in r.stdout
    assert "corner fast: setup slack 39.4080 ns, hold slack 0.1290 ns" in r.stdout


# ------------------------------------------------------ worst of two, both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_fast_worse_setup_slow_worse_hold(order):
    files = {"slow": "flow_sta_slow.rpt", "fast": "flow_sta_fast_setup_violated.rpt"}
    lines = fr.figures({c: text(files[c]) for c in order},
                       text("flow_drt_route.log"), "")
    got = figures_of("\n".join(lines))
    # fast: setup -1.2345 (worse than slow's 38.8642), hold 0.5000 (better
    # than slow's 0.3772); negative slack stays negative.
    assert got["setup_slack"] == "-1.2345"
    assert got["hold_slack"] == "0.3772"
    assert "worst setup at fast, worst hold at slow" in lines


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slow_worse_hold_negative(order):
    files = {"slow": "flow_sta_slow_hold_violated.rpt", "fast": "flow_sta_fast.rpt"}
    lines = fr.figures({c: text(files[c]) for c in order},
                       text("flow_drt_route.log"), "")
    got = figures_of("\n".join(lines))
    assert got["setup_slack"] == "12.5000"
    assert got["hold_slack"] == "-0.0420"


@pytest.mark.parametrize("a,b", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_picks_least_either_way(a, b):
    assert fr.worst({"slow": a, "fast": b})[0] == -0.3


# ------------------------------------------------------------- routing count

def test_drt_clean_and_left():
    assert fr.parse_drt(text("flow_drt_route.log"), text("flow_drt_clean.rpt")) == 0
    assert fr.parse_drt(text("flow_drt_route_left3.log"), text("flow_drt_3.rpt")) == 3


@pytest.mark.parametrize("log,rpt,says", [
    ("flow_drt_route.log", "flow_drt_3.rpt", "report has 3 violations, its log 0"),
    ("flow_drt_route_left3.log", "flow_drt_clean.rpt", "report has 0 violations, its log 3"),
    ("flow_drt_route_cut.log", "flow_drt_clean.rpt", "Complete detail routing"),
    ("flow_drt_route.log", "flow_drt_garbled.rpt", "no 'violation type:' block"),
])
def test_drt_inconsistent_or_garbled_fails(log, rpt, says):
    with pytest.raises(fr.ReportError, match=says):
        fr.parse_drt(text(log), text(rpt))


def test_drt_log_without_count_fails():
    with pytest.raises(fr.ReportError, match="no 'Number of violations'"):
        fr.parse_drt("[INFO DRT-0198] Complete detail routing.\n", "")


# ------------------------------------------------------- missing and garbled

@pytest.mark.parametrize("name,corner,says", [
    ("flow_sta_garbled.rpt", "slow", "not a number: '38.86.42'"),
    ("flow_sta_no_hold.rpt", "slow", "0 'worst slack min' lines"),
    ("flow_sta_unconstrained.rpt", "fast", "nothing constrained"),
    ("flow_sta_fast.rpt", "slow", "names corners \\['fast'\\]"),
])
def test_sta_garbled_fails(name, corner, says):
    with pytest.raises(fr.ReportError, match=says):
        fr.parse_sta(text(name), corner)


def test_sta_infinite_hold_fails():
    bad = "corner = fast\nworst slack max 1.0\nworst slack min INF\n"
    with pytest.raises(fr.ReportError, match="not a number: 'INF'"):
        fr.parse_sta(bad, "fast")


def test_command_missing_report_fails_without_figures():
    r = run("--sta", f"slow={CASES / 'flow_sta_slow.rpt'}",
            "--sta", f"fast={CASES / 'flow_sta_absent.rpt'}",
            "--drt-log", str(CASES / "flow_drt_route.log"),
            "--drt-rpt", str(CASES / "flow_drt_clean.rpt"))
    assert r.returncode == 1
    assert "cannot read" in r.stderr
    assert figures_of(r.stdout) == {}


def test_command_garbled_report_fails_without_figures():
    r = run("--sta", f"slow={CASES / 'flow_sta_garbled.rpt'}",
            "--sta", f"fast={CASES / 'flow_sta_fast.rpt'}",
            "--drt-log", str(CASES / "flow_drt_route.log"),
            "--drt-rpt", str(CASES / "flow_drt_clean.rpt"))
    assert r.returncode == 1
    assert "not a number" in r.stderr
    assert r.stdout == ""


def test_command_missing_drt_report_fails():
    r = run("--sta", f"slow={CASES / 'flow_sta_slow.rpt'}",
            "--drt-log", str(CASES / "flow_drt_route.log"),
            "--drt-rpt", str(CASES / "flow_drt_absent.rpt"))
    assert r.returncode == 1
    assert "detailed-routing report: cannot read" in r.stderr
    assert r.stdout == ""


# ------------------------------------- electrical limits and unconstrained endpoints

def test_max_slew_violator_fails():
    with pytest.raises(fr.ReportError, match="max slew"):
        fr.parse_sta(text("flow_sta_slow_max_slew.rpt"), "slow")


def test_unconstrained_endpoint_beyond_the_sdc_fails():
    with pytest.raises(fr.ReportError, match="ready"):
        fr.parse_sta(text("flow_sta_slow_unconstrained_ready.rpt"), "slow")


def test_the_sdc_own_unconstrained_endpoints_pass():
    assert fr.parse_sta(text("flow_sta_slow_unconstrained_own.rpt"), "slow") == (38.8642, 0.3772)
