"""Tests of the curves check (tools/curves_check.py): the load and supply read
from the deck that ran, the model's prediction from a fit, the differences'
sign and units, and its refusal of missing or garbled run folders. No
simulation runs here (--no-run on folders that the tests write)."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import curves_check as cc  # noqa: E402
from model import gaterail_model as gm  # noqa: E402

# An ideal four-stage pump with 10 uA of fixed current: regulated at 3.0 V it
# draws 5 I + 10 uA, so 110 uA at 20 uA (45.45 %), 410 uA at 80 uA (58.54 %),
# 260 uA at 50 uA; at 1.08 V the fixed current scales to 9 uA: 259 uA (53.63 %).
PARAMS = dict(vdd=1.2, f=20e6, c=10e-12, alpha=0.0, beta=0.0, c_g=(1e-18,) * 5,
              alpha_g=0.0, beta_g=(0.0,) * 5, v_b=2.0, v_m=0.0, r_sw=0.0, q_clk=0.0,
              q_bst=0.0, i_fix=10e-6, g_div=0.0)


def deck(vdd: float, iload: str | None) -> str:
    """A run.sp as signoff writes it: the corner's parameters first and last,
    the deck's own default between."""
    corner = f".param vdd={vdd:g}\n" + (f".param iload={iload}\n" if iload else "")
    return (f"* run at tt, {vdd:g} V, 27 C\n{corner}.param iload=50u\nIL vout 0 {{iload}}\n"
            f".control\nrun\n.endc\n{corner}.end\n")


def log(eff: float, idd_ma: float, regulating: int = 1) -> str:
    return (f"regulating = {regulating:.10e}\nvout_mean = 2.9999840000e+00\n"
            f"idd = {idd_ma:.10e}\nefficiency = {eff:.10e}\n"
            "Transient analysis time = 369.281\n")


def write_build(root: Path, macro_eff: float = 40.0) -> Path:
    """A build folder of the four runs: the model bench's at tt and the three
    regulation runs, each macro at macro_eff % and 100 uA."""
    p = gm.Params(**PARAMS)
    m = root / "model_tt" / "spec" / "model" / "tt"
    m.mkdir(parents=True)
    (m / "model_params.json").write_text(json.dumps(p.as_dict()))
    own = gm.regulated(p, 50e-6, 3.0)
    (m / "command.log").write_text(
        f"efficiency_model = {own.efficiency:.6g}\nefficiency_macro = {macro_eff}\n"
        f"idd_model = {own.currents.total * 1e6:.6g}\nidd_macro = 100\nretries = 0\n")
    (m / "macro.log").write_text(log(macro_eff, 0.1))
    for corner, vdd, iload in (("c_tt_20u", 1.2, "2e-05"), ("c_tt_80u", 1.2, "8e-05"),
                               ("c_tt_1v08", 1.08, None)):
        d = root / f"regulation_{corner}" / "spec" / "regulation" / corner
        d.mkdir(parents=True)
        (d / "run.sp").write_text(deck(vdd, iload))
        (d / "run.log").write_text(log(macro_eff, 0.1))
    return root


def test_the_last_param_is_taken():
    # the corner's value after the deck's default, as ngspice takes it
    assert cc.deck_param((CASES / "curves_deck_corner_param.sp").read_text(),
                         "iload") == pytest.approx(20e-6)
    # no corner parameter: the deck's own 50u
    text = (CASES / "curves_deck_own_param.sp").read_text()
    assert cc.deck_param(text, "iload") == pytest.approx(50e-6)
    assert cc.deck_param(text, "vdd") == pytest.approx(1.08)


@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("2e-05", 2e-5), ("1.08", 1.08),
                                         ("80uA", 80e-6), ("1meg", 1e6), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert cc.spice_number(text) == pytest.approx(value)


def test_deck_without_the_param_fails():
    with pytest.raises(cc.CheckError, match="iload"):
        cc.deck_param(".param vdd=1.2\nIL vout 0 50u\n", "iload")


def test_known_answer(tmp_path):
    rows, trantimes = cc.collect(write_build(tmp_path))
    by = {r["point"].split(" (")[0]: r for r in rows}
    assert list(by) == ["50 uA, 1.20 V", "20 uA, 1.20 V", "80 uA, 1.20 V", "50 uA, 1.08 V"]
    r = by["20 uA, 1.20 V"]
    assert r["eff_model"] == pytest.approx(300 * 20 / (1.2 * 110))  # 45.45 %
    assert r["idd_model"] == pytest.approx(110.0)
    assert r["idd_macro"] == pytest.approx(100.0)  # mA in the log, uA here
    assert r["idd_diff"] == pytest.approx(10.0)
    assert r["idd_diff_pct"] == pytest.approx(10.0)
    assert by["80 uA, 1.20 V"]["idd_model"] == pytest.approx(410.0)
    low = by["50 uA, 1.08 V"]
    assert low["idd_model"] == pytest.approx(259.0)  # fixed current scaled to 9 uA
    assert low["eff_model"] == pytest.approx(300 * 50 / (1.08 * 259))
    assert by["50 uA, 1.20 V"]["idd_model"] == pytest.approx(260.0)
    assert trantimes["c_tt_20u"] == pytest.approx(369.281)


@pytest.mark.parametrize("macro_eff", [40.0, 60.0])
def test_difference_is_model_minus_macro(tmp_path, macro_eff):
    rows, _ = cc.collect(write_build(tmp_path, macro_eff))
    for r in rows:
        assert r["eff_diff"] == pytest.approx(r["eff_model"] - macro_eff)
    twenty = rows[1]
    assert (twenty["eff_diff"] > 0) == (macro_eff < 45.45)


def test_main_writes_the_table(tmp_path):
    build = write_build(tmp_path / "build")
    out = tmp_path / "check.md"
    assert cc.main(["--no-run", "--build", str(build), "-o", str(out), "--run", "tree of abc"]) == 0
    text = out.read_text()
    assert text.startswith("# The model's curves against the transistors")
    assert "Generated by tools/curves_check.py" in text and "tree of abc" in text
    assert ("| 20 uA, 1.20 V | 45.45 | 40.00 | +5.45 | 110.0 | 100.0 | +10.0 | +10.0 | 3.0000 |"
            in text)


def broken(root: Path, what: str) -> None:
    reg = root / "regulation_c_tt_80u" / "spec" / "regulation" / "c_tt_80u"
    model = root / "model_tt" / "spec" / "model" / "tt"
    if what == "no run.log":
        (reg / "run.log").unlink()
    elif what == "not regulating":
        (reg / "run.log").write_text(log(40.0, 0.1, regulating=0))
    elif what == "garbled figure":
        (reg / "run.log").write_text(log(40.0, 0.1).replace("efficiency = ", "efficiency = 3.8.0 "))
    elif what == "no fit":
        (model / "model_params.json").unlink()
    elif what == "garbled fit":
        (model / "model_params.json").write_text('{"vdd": 1.2}')
    elif what == "another fit":
        text = (model / "command.log").read_text()
        (model / "command.log").write_text("efficiency_model = 12.5\n" + text.split("\n", 1)[1])
    elif what == "no macro log":
        (model / "macro.log").unlink()
    elif what == "no model folder":
        shutil.rmtree(model)


@pytest.mark.parametrize("what", ["no run.log", "not regulating", "garbled figure", "no fit",
                                  "garbled fit", "another fit", "no macro log",
                                  "no model folder"])
def test_broken_runs_fail_clearly(tmp_path, capsys, what):
    build = write_build(tmp_path / "build")
    broken(build, what)
    with pytest.raises(cc.CheckError):
        cc.collect(build)
    out = tmp_path / "check.md"
    assert cc.main(["--no-run", "--build", str(build), "-o", str(out)]) == 1
    assert "curves_check: error:" in capsys.readouterr().err
    assert not out.exists()
