"""Tests of tools/trim.py, the trim procedure."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "trim.py"

_spec = importlib.util.spec_from_file_location("trim", TOOL)
trim = importlib.util.module_from_spec(_spec)
sys.modules["trim"] = trim
_spec.loader.exec_module(trim)


# Known answers from c = 8 + round((3.0 / Vm - 1) / 0.0125), worked by hand:
#   2.85 V: 3/2.85 - 1 = +5.26 %  -> +4.21 steps -> 12
#   3.15 V: 3/3.15 - 1 = -4.76 %  -> -3.81 steps -> 4
#   2.76 V: +8.70 % -> +6.96 steps -> 15;  3.33 V: -9.91 % -> -7.93 steps -> 0
#   2.97 V: +1.01 % -> +0.81 -> 9;  3.03 V: -0.99 % -> -0.79 -> 7
# A factor of 2 in the step would give 10 and 6 for 2.85 V and 3.15 V; a swapped
# sign would give 4 and 12.
@pytest.mark.parametrize("v, code", [
    (3.0, 8),
    (2.85, 12),
    (3.15, 4),
    (2.97, 9),
    (3.03, 7),
    (2.76, 15),
    (3.33, 0),
    ("2.85", 12),
])
def test_known_codes(v, code):
    assert trim.trim_code(v) == code


def test_low_output_needs_higher_code():
    codes = [trim.trim_code(v) for v in (2.80, 2.90, 3.00, 3.10, 3.20, 3.30)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] > 8 > codes[-1]


def test_trimmed_output_within_half_a_step():
    """The code brings the output, Vm (1 + (c - 8) 1.25 %), to within a step of 3.0 V."""
    for i in range(58):
        vm = 2.76 + i * 0.01
        c = trim.trim_code(vm)
        assert 0 <= c <= 15
        vout = vm * (1 + (c - 8) * 0.0125)
        assert abs(vout - 3.0) <= 0.5 * 0.0125 * vm * 1.0001


@pytest.mark.parametrize("bad", [2.75, 3.34, 0.0, -3.0, 30.0])
def test_outside_reach_refused(bad):
    with pytest.raises(trim.TrimError, match="outside the trim reach"):
        trim.trim_code(bad)


@pytest.mark.parametrize("bad, why", [
    (math.nan, "not a finite number"),
    (math.inf, "not a finite number"),
    (-math.inf, "not a finite number"),
    ("nan", "not a finite number"),
    (None, "no measurement"),
    ("", "no measurement"),
    ("   ", "no measurement"),
    ("abc", "not a number"),
    ([3.0], "not a number"),
    (True, "not a number"),
])
def test_not_a_measurement_refused(bad, why):
    with pytest.raises(trim.TrimError, match=why):
        trim.trim_code(bad)


def test_trim_error_is_a_value_error():
    assert issubclass(trim.TrimError, ValueError)


LOG = """Circuit: regulation
vout_mean = 2.9123e+00
ripple_pp = 0.041
"""


def test_reader_finds_the_value():
    assert trim.read_vout_mean(LOG) == pytest.approx(2.9123)
    assert trim.read_vout_mean("  vout_mean=3.01  \n") == pytest.approx(3.01)


def test_reader_then_code():
    assert trim.trim_code(trim.read_vout_mean("vout_mean = 2.85\n")) == 12


def test_reader_missing_line():
    with pytest.raises(trim.TrimError, match="no line 'vout_mean"):
        trim.read_vout_mean("ripple_pp = 0.041\nvout_meanx = 3.0\n")


def test_reader_duplicated_line():
    with pytest.raises(trim.TrimError, match="printed 2 times"):
        trim.read_vout_mean(LOG + "vout_mean = 2.95\n")


@pytest.mark.parametrize("line", [
    "vout_mean = abc",
    "vout_mean =",
    "vout_mean = 2.9 V",
    "vout_mean 2.9",
    "vout_mean = 2.9.1",
    "vout_mean = nan",
])
def test_reader_garbled_line(line):
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.read_vout_mean("ripple_pp = 0.041\n" + line + "\n")


def run_cli(*args, stdin=None):
    return subprocess.run([sys.executable, str(TOOL), *args], input=stdin,
                          capture_output=True, text=True)


def test_cli_prints_code():
    run = run_cli("2.85")
    assert run.returncode == 0
    assert run.stdout.strip() == "code = 12"


@pytest.mark.parametrize("arg", ["2.75", "nan", "abc", ""])
def test_cli_refusal_exits_nonzero(arg):
    run = run_cli(arg)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "error" in run.stderr


def test_cli_reads_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("2.9123e+00", "3.15"))
    run = run_cli("-f", str(log))
    assert run.returncode == 0 and run.stdout.strip() == "code = 4"
    run = run_cli("-f", "-", stdin="no figure here\n")
    assert run.returncode == 1 and "no line 'vout_mean" in run.stderr
    run = run_cli("-f", str(tmp_path / "absent.log"))
    assert run.returncode == 1 and "cannot read" in run.stderr
