"""Tests of the crossings recorder's reading of a `signoff sim` figure line
and of its comparison with a row's limits (tools/crossings.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

OUT = ("some log line\n"
       "pump x_ff_hot_low: vol=3.4246, vout_ol=3.4246, eff_core=-5.1e-1\n"
       "Not a sign-off.\n")


def test_figures_read():
    figs = crossings.parse_figures(OUT, "pump", "x_ff_hot_low")
    assert figs == {"vol": 3.4246, "vout_ol": 3.4246, "eff_core": -0.51}


@pytest.mark.parametrize("out", [
    "no figure line at all\n",
    OUT + OUT,  # two lines for one run
    "pump x_ff_hot_low: vout_ol=3.4.2\n",  # garbled number
    "pump x_ff_hot_low: vout_ol 3.42\n",  # no '='
])
def test_unreadable_output_fails(out):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(out, "pump", "x_ff_hot_low")


def test_other_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(OUT, "pump", "x_ss_cold_bcs")


@pytest.mark.parametrize("value, row, ok", [
    (3.2, {"min": 3.1}, True), (3.0, {"min": 3.1}, False),
    (0.05, {"max": 0.1}, True), (0.2, {"max": 0.1}, False),
    (-3.5, {"min": -3, "max": 3}, False), (3.5, {"min": -3, "max": 3}, False),
    (2.9, {"min": -3, "max": 3}, True),
])
def test_meets(value, row, ok):
    assert crossings.meets(value, row) is ok


def test_log_figures_read():
    log = ("t_win1 = 1.1629900000e+01\nnoise line = x\npark_ok = 1.0\n"
           "meas tran x when v(a)=0.6 failed!\nt_gap_r = -2.5e-1\n")
    assert crossings.parse_log(log) == {"t_win1": 11.6299, "park_ok": 1.0, "t_gap_r": -0.25}


def test_log_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log("Error: no such vector\n")
