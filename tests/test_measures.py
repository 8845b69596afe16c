"""Tests of the benches' own measures (benches/stress.inc, benches/settle.inc)
and of the trim bench's helpers (tools/trim_bench.py), on signals with known
answers."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "tools" / "trim_bench.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

# ngspice is required: a missing simulator fails these tests, it does not skip them
NGSPICE = shutil.which("ngspice") or "ngspice"


def run_case(tmp_path, case, subs):
    text = (CASES / case).read_text()
    for key, value in subs.items():
        text = text.replace(key, str(value))
    deck = tmp_path / case
    deck.write_text(text)
    proc = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    return proc.stdout + proc.stderr


def figure(out, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", out, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{out}"
    return float(found[0])


# --- stress.inc: the worst of five switches, wherever it sits ---------------
# With gate1 = -1.0 V the worst is S1's well to gate, 1.6 - (-1.0) = 2.6 V;
# with S5's well at 5.5 V it is S5's well to gate, 5.5 - 3.0 = 2.5 V.
@pytest.mark.parametrize("g1, nw5, worst", [(-1.0, 3.3, 2.6), (1.3, 5.5, 2.5)])
def test_stress_picks_the_worst(tmp_path, g1, nw5, worst):
    out = run_case(tmp_path, "stress_known.sp", {
        "WORST_G1": g1, "WORST_NW5": nw5, "STRESS_INC": ROOT / "benches" / "stress.inc"})
    assert figure(out, "hv_vmax") == pytest.approx(worst, abs=1e-3)
    assert figure(out, "lv_vmax") == pytest.approx(1.2, abs=1e-3)


def test_stress_missing_node_gives_no_figure(tmp_path):
    # a deck whose switches have no node 'nw': the measure must not print a figure
    text = (CASES / "stress_known.sp").read_text()
    text = text.replace("VN nw 0 {nwv}", "VN nwx 0 {nwv}").replace("RN nw 0 1k", "RN nwx 0 1k")
    case = tmp_path / "stress_missing.sp"
    case.write_text(text.replace("WORST_G1", "1.3").replace("WORST_NW5", "3.3").replace(
        "STRESS_INC", str(ROOT / "benches" / "stress.inc")))
    proc = subprocess.run([NGSPICE, "-b", case.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert re.search(r"error", out, re.I)
    assert not re.search(r"^hv_vmax\s*=\s*[-+0-9.]", out, re.M)


# --- settle.inc: the last time outside the band ------------------------------
def test_settle_known_answer(tmp_path):
    out = run_case(tmp_path, "settle_known.sp", {"SETTLE_INC": ROOT / "benches" / "settle.inc"})
    # VOUT last leaves the band (3.06 V) at 7.07 us, on its way down from the
    # excursion; less EN at 0.1 us, and up to one 10 ns sample early. A swapped
    # edge (the first entry into the band, 3.92 us) or a factor of 2 is far off
    assert figure(out, "t_settle") == pytest.approx(6.965, abs=0.015)
    assert figure(out, "overshoot") == pytest.approx(0.1, abs=2e-3)
    assert figure(out, "settled") == 1


def test_settle_not_settled(tmp_path):
    # the excursion moved into the last 3 us: settled must be 0
    text = (CASES / "settle_known.sp").read_text().replace(
        "6.9u 3.0 6.95u 3.1 7.05u 3.1 7.1u 3.0", "12.9u 3.0 12.95u 3.1 13.05u 3.1 13.1u 3.0")
    case = tmp_path / "settle_late.sp"
    case.write_text(text.replace("SETTLE_INC", str(ROOT / "benches" / "settle.inc")))
    out = subprocess.run([NGSPICE, "-b", case.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120).stdout
    assert figure(out, "settled") == 0
    assert figure(out, "t_settle") == pytest.approx(12.965, abs=0.015)


# --- trim bench helpers -------------------------------------------------------
HEADER = "* tt\n.lib x mos_tt\n.option seed=3\n.temp 100\n.param vdd=1.08\n"


def test_header_moved_to_the_trim_point():
    moved = trim_bench.at_trim_point(HEADER)
    assert ".temp 27" in moved and ".param vdd=1.2" in moved
    assert ".temp 100" not in moved and "vdd=1.08" not in moved
    assert ".option seed=3" in moved and ".lib x mos_tt" in moved


@pytest.mark.parametrize("header", [
    "* no temp\n.param vdd=1.2\n",
    "* no vdd\n.temp 27\n",
    ".temp 27\n.temp 0\n.param vdd=1.2\n",
])
def test_header_without_one_temp_and_one_vdd_fails(header):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.at_trim_point(header)


def test_code_sources():
    src = trim_bench.code_sources(5)  # 0101: T0 and T2 high
    assert src["VT0"].endswith("{vdd}") and src["VT2"].endswith("{vdd}")
    assert src["VT1"].endswith(" 0") and src["VT3"].endswith(" 0")
    assert trim_bench.code_sources(8)["VT3"].endswith("{vdd}")
    for bad in (-1, 16):
        with pytest.raises(trim_bench.BenchError):
            trim_bench.code_sources(bad)


def test_error_pct_sign_and_scale():
    assert trim_bench.error_pct(3.03) == pytest.approx(1.0)
    assert trim_bench.error_pct(2.97) == pytest.approx(-1.0)
    assert trim_bench.error_pct(3.0) == pytest.approx(0.0)


def test_deck_sets_the_code():
    deck = trim_bench.make_deck(HEADER, "/x/cells.spice", 12)
    assert "VT2 t2_s 0 {vdd}" in deck and "VT3 t3_s 0 {vdd}" in deck
    assert "VT0 t0_s 0 0" in deck and "VT1 t1_s 0 0" in deck
    assert ".include /x/cells.spice" in deck
    assert ".include benches/" not in deck  # project includes are written in place


def test_retry_only_on_a_time_step_failure():
    assert trim_bench.timestep_failure(
        "doAnalyses: TRAN:  Timestep too small; time = 6e-07, timestep = 2.5e-22")
    assert not trim_bench.timestep_failure("Error: no such vector as vout")
    assert not trim_bench.timestep_failure("")


def test_tighter_sets_reltol_after_the_header_options():
    deck = "* t\n.lib x mos_tt\n.option seed=1 method=gear\n.temp 27\nR1 a 0 1\n"
    lines = trim_bench.tighter(deck).splitlines()
    assert lines[lines.index(".option seed=1 method=gear") + 1] == ".option reltol=1e-4"
    with pytest.raises(trim_bench.BenchError):
        trim_bench.tighter("* no options\nR1 a 0 1\n")
