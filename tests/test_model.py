"""Tests of the compact model (model/gaterail_model.py), its fit (model/fit.py)
and the model bench's command line (tools/model_bench.py): hand-computed cases
tight enough to catch a factor of 2 or a sign, a fit on made-up data with a
known answer, and refused inputs."""

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit as mf  # noqa: E402
from model import gaterail_model as gm  # noqa: E402

CASES = ROOT / "tests" / "cases"


def params(**kw) -> gm.Params:
    """A plain pump: 10 pF a stage, 20 MHz, 1.2 V, no parasitics or overheads."""
    base = dict(vdd=1.2, f=20e6, c=10e-12, alpha=0.0, beta=0.0, c_g=(1e-12,) * 5,
                alpha_g=0.0, beta_g=(0.0,) * 5, v_b=2.0, v_m=0.0, r_sw=0.0, q_clk=0.0,
                q_bst=0.0, i_fix=0.0, g_div=0.0)
    base.update(kw)
    return gm.Params(**base)


# ------------------------------------------------------------------ eq. 1

def test_eq1_ideal():
    # 5 x 1.2 V, less 50 uA x 4 / (20 MHz x 10 pF) = 50 uA x 20 kOhm = 1 V
    assert gm.vout_open_loop(params(), 50e-6) == pytest.approx(5.0, abs=1e-9)


def test_eq1_beta_vm_rsw():
    # beta 0.25: 6 / 1.25 = 4.8 V, 20 kOhm / 1.25 = 16 kOhm; V_m 0.3 V; R_sw 4 kOhm
    p = params(beta=0.25, v_m=0.3, r_sw=4e3)
    assert gm.vout_open_loop(p, 50e-6) == pytest.approx(4.8 - 0.3 - 50e-6 * 20e3, abs=1e-9)
    assert gm.i_cycle(p, 3.5) == pytest.approx(1.0 / 20e3, rel=1e-9)


def test_eq1_finite_output_cap_lowers_the_mean_by_half_a_step():
    # 50 uA at 20 MHz into 10 pF: a 250 mV step, the mean 125 mV below eq. 1
    assert gm.vout_open_loop(params(), 50e-6, 10e-12) == pytest.approx(5.0 - 0.125, abs=1e-9)
    with pytest.raises(gm.ModelError):
        gm.vout_open_loop(params(), 50e-6, 0.0)


def test_eq1_out_of_reach():
    with pytest.raises(gm.ModelError):
        gm.i_cycle(params(), 6.5)


# ------------------------------------------------------------------ eq. 8

def test_eq8_storage_and_bottom_plates():
    p = params(alpha=0.01, beta=0.1)
    cur = gm.supply_current(p, 100e-6, 10e6)
    assert cur.storage == pytest.approx(500e-6 + 9 * (0.1 / 1.1) * 100e-6, rel=1e-9)
    assert cur.bottom == pytest.approx(4 * 0.01 * 10e-12 * 1.2 * 10e6, rel=1e-9)  # 4.8 uA


def test_boost_caps_through_the_doubler():
    # per cycle from V_B: 5 x 1 pF x 2 V x (0.25 / 1.25 + 0.05) = 2.5 pC; twice from VDD
    p = params(beta_g=(0.25,) * 5, alpha_g=0.05)
    assert gm.boost_charge_vb(p) == pytest.approx(2.5e-12, rel=1e-9)
    assert gm.supply_current(p, 0.0, 10e6).boost_caps == pytest.approx(50e-6, rel=1e-9)


def test_dr2_terms_scale_with_the_pumping_rate():
    p = params(q_clk=1e-12, q_bst=2e-12, i_fix=7e-6)
    cur = gm.supply_current(p, 0.0, 5e6)
    assert (cur.clkgen_own, cur.boost_own, cur.fixed) == pytest.approx((5e-6, 10e-6, 7e-6))


# ------------------------------------------------------------ regulation

def test_regulated_ideal_is_vout_over_n_plus_1_vdd():
    op = gm.regulated(params(), 50e-6, 3.0)
    assert op.efficiency == pytest.approx(100 * 3.0 / (5 * 1.2), rel=1e-9)  # 50 %
    # I_cyc = (6 - 3) V / 20 kOhm = 150 uA, so a third of the cycles pump
    assert op.f_e == pytest.approx(20e6 / 3, rel=1e-9)


def test_regulated_fixed_current_and_divider():
    # 50 uA fixed: 150 uW out of 1.2 V x (250 + 50) uA = 41.67 %
    op = gm.regulated(params(i_fix=50e-6), 50e-6, 3.0)
    assert op.efficiency == pytest.approx(100 * 150e-6 / (1.2 * 300e-6), rel=1e-9)
    # a divider of 10 uA at 3 V: the pump carries 60 uA, the output power stays 150 uW
    op = gm.regulated(params(g_div=10e-6 / 3.0), 50e-6, 3.0)
    assert op.efficiency == pytest.approx(100 * 150e-6 / (1.2 * 300e-6), rel=1e-9)


def test_regulated_out_of_reach():
    with pytest.raises(gm.ModelError):
        gm.regulated(params(), 200e-6, 3.0)  # the pump gives 150 uA at 3 V


def test_efficiency_open_loop_eq12():
    # ideal pump at 50 uA: V_out 5 V, I_total 250 uA: 250 uW / 300 uW
    assert gm.efficiency_open_loop(params(), 50e-6) == pytest.approx(100 * 5 / 6, rel=1e-9)


# ----------------------------------------------------------------- ripple

def test_ripple_is_a_few_pump_steps_and_scales_with_the_decap():
    p = params()
    step = gm.i_cycle(p, 3.0) / p.f / 200e-12  # one pumping cycle: 37.5 mV
    r200 = gm.ripple(p, 50e-6, 3.0, 200e-12)
    r400 = gm.ripple(p, 50e-6, 3.0, 400e-12)
    assert step <= r200 <= 3 * step
    assert r400 == pytest.approx(r200 / 2, rel=0.15)


def test_ripple_refuses_bad_input():
    with pytest.raises(gm.ModelError):
        gm.ripple(params(), 50e-6, 3.0, 0.0)


# ------------------------------------------------------------ parameters

@pytest.mark.parametrize("field,value", [("vdd", 0.0), ("c", -1e-12), ("alpha", math.nan),
                                          ("r_sw", -1e6), ("q_clk", math.inf)])
def test_params_refused(field, value):
    with pytest.raises(gm.ModelError):
        params(**{field: value})


def test_params_need_five_boost_caps():
    with pytest.raises(gm.ModelError):
        params(c_g=(1e-12,) * 4)


# --------------------------------------------------------------- the fit

CAP_AREA = 1.5e-15  # F/um^2


def test_core_caps_by_hand():
    caps = mf.core_caps((CASES / "model_core_small.sp").read_text(), CAP_AREA)
    mim = 1.5e-15 * 100 + 40e-18 * 40  # 151.6 fF
    boost = 1.5e-15 * 25 + 40e-18 * 20  # 38.3 fF
    assert caps.c_stage[0] == pytest.approx(mim + 2e-15)  # PHI1-n1 is in parallel
    assert caps.c_stage[1:] == pytest.approx((mim,) * 3)
    assert caps.c_bot == pytest.approx(3e-15 + 3e-15 + 1e-15 + 0.5e-15)
    assert caps.c_g[0] == pytest.approx(boost + 0.4e-15)
    assert caps.c_bg == pytest.approx(1e-15 + 0.2e-15)


def test_core_caps_refuse_a_hierarchical_core():
    text = ".subckt pump_core VDD VSS PHI1 PHI2 BST1 BST2 VOUT\nXS1 VDD n1 g1 PHI2 pump_switch\n.ends\n"
    with pytest.raises(mf.FitError):
        mf.core_caps(text, CAP_AREA)


def test_core_caps_refuse_a_hierarchical_core_with_parameters():
    text = (".subckt pump_core VDD VSS PHI1 PHI2 BST1 BST2 VOUT\n"
            "XS1 VDD n1 BST1 PHI2 VSS g1 w1 pump_switch ws=24u wb=12u cb=18u\n.ends\n")
    with pytest.raises(mf.FitError):
        mf.core_caps(text, CAP_AREA)


def test_core_caps_refuse_a_missing_core():
    with pytest.raises(mf.FitError):
        mf.core_caps("* nothing\n", CAP_AREA)


def synthetic_runs(p: gm.Params, v_drives=(3.0, 4.0), v_parked=3.09):
    """Block-run figures that the model itself gives for p."""
    n, f = gm.N, p.f
    drives = []
    for v in v_drives:
        i = gm.i_cycle(p, v)
        i_phi = n * i + n * p.alpha * p.c * p.vdd * f + (2 * n + 1) * p.beta / (1 + p.beta) * i
        drives.append(dict(i_clkgen=i_phi + p.q_clk * f,
                           i_boost=2 * gm.boost_charge_vb(p) * f + p.q_bst * f,
                           i_core=i, i_out=i, i_phi=i_phi, i_bst=0.0, vb=p.v_b - 0.3,
                           vbst=p.v_b, k2=1 / (1 + p.beta_g[0]), k5=1 / (1 + p.beta_g[4])))
    parked = dict(i_fixed=p.i_fix, i_div=p.g_div * v_parked, parked=1.0)
    return drives, parked


def test_fit_recovers_known_parameters():
    caps = mf.CoreCaps((8e-12,) * 4, 0.26e-12, (0.5e-12,) * 4 + (0.25e-12,), 0.06e-12)
    truth = gm.Params(vdd=1.2, f=20e6, c=8e-12, alpha=0.26e-12 / 32e-12, beta=0.03,
                      c_g=caps.c_g, alpha_g=0.06e-12 / 2.25e-12, beta_g=(0.07,) * 4 + (0.45,),
                      v_b=2.5, v_m=0.2, r_sw=1.5e3, q_clk=1.2e-12, q_bst=2.1e-12,
                      i_fix=9e-6, g_div=0.8e-6)
    drives, parked = synthetic_runs(truth)
    got = mf.fit(caps, drives, parked, 1.2, 20e6, (3.0, 4.0), 3.09)
    for name, want in truth.as_dict().items():
        assert getattr(got, name) == pytest.approx(want, rel=1e-9, abs=1e-15), name


def test_fit_refuses_a_missing_figure():
    caps = mf.CoreCaps((8e-12,) * 4, 0.26e-12, (0.5e-12,) * 5, 0.06e-12)
    drives, parked = synthetic_runs(params(c=8e-12, r_sw=1e3, c_g=(0.5e-12,) * 5))
    del drives[0]["k2"]
    with pytest.raises(mf.FitError):
        mf.fit(caps, drives, parked, 1.2, 20e6, (3.0, 4.0), 3.09)


def test_fit_refuses_a_pump_that_was_not_parked():
    caps = mf.CoreCaps((8e-12,) * 4, 0.26e-12, (0.5e-12,) * 5, 0.06e-12)
    drives, parked = synthetic_runs(params(c=8e-12, r_sw=1e3, c_g=(0.5e-12,) * 5))
    parked["parked"] = 0.0
    with pytest.raises(mf.FitError):
        mf.fit(caps, drives, parked, 1.2, 20e6, (3.0, 4.0), 3.09)


def test_fit_refuses_swapped_drive_points():
    caps = mf.CoreCaps((8e-12,) * 4, 0.26e-12, (0.5e-12,) * 5, 0.06e-12)
    drives, parked = synthetic_runs(params(c=8e-12, r_sw=1e3, c_g=(0.5e-12,) * 5))
    with pytest.raises(mf.FitError):
        mf.fit(caps, drives[::-1], parked, 1.2, 20e6, (3.0, 4.0), 3.09)


# ------------------------------------------------------------ the header

def test_header_vdd_and_cap_area(tmp_path):
    lib = tmp_path / "cornerCAP.lib"
    lib.write_text(".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n"
                   ".lib cap_wcs\n.param cap_carea = 0.9*1.5E-15\n.endl cap_wcs\n")
    header = f"* h\n.lib {lib} cap_wcs\n.temp 0\n.param vdd=1.08\n"
    assert mf.header_vdd(header) == 1.08
    assert mf.header_cap_area(header) == pytest.approx(1.35e-15)


@pytest.mark.parametrize("header", ["* no supply\n", ".param vdd=1.2\n.param vdd=1.3\n",
                                    ".param vdd=abc\n"])
def test_header_vdd_refused(header):
    with pytest.raises(mf.FitError):
        mf.header_vdd(header)


def test_header_cap_area_refused(tmp_path):
    with pytest.raises(mf.FitError):
        mf.header_cap_area(f".lib {tmp_path}/cornerCAP.lib cap_wcs\n")  # no such file


# ------------------------------------------------------ the command line

def test_bench_without_its_inputs_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    proc = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    assert proc.returncode == 1
    assert "SIGNOFF_HEADER" in proc.stderr


def test_macro_out_of_regulation_says_so():
    sys.path.insert(0, str(ROOT / "tools"))
    import model_bench as mb
    with pytest.raises(mb.tb.BenchError, match="did not regulate"):
        mb.read_macro("regulating = 0\nvout_end = 2.1\n")
    got = mb.read_macro("regulating = 1\nvout_mean = 3.0\nripple_pp = 0.06\n"
                        "efficiency = 38.0\nidd = 0.33\n")
    assert got == {"vout_mean": 3.0, "ripple_pp": 0.06, "efficiency": 38.0, "idd": 0.33}
    with pytest.raises(mb.tb.BenchError):
        mb.read_macro("regulating = 1\nvout_mean = 3.0\n")  # the rest missing


@pytest.mark.parametrize("macro_minus_model", [2.0, -2.0])
def test_bench_report_sign_and_units(macro_minus_model):
    sys.path.insert(0, str(ROOT / "tools"))
    import model_bench as mb
    p = params(r_sw=1e3)
    op = gm.regulated(p, 50e-6, 3.0)
    macro = {"efficiency": op.efficiency + macro_minus_model, "idd": 0.3}
    out = mb.report(p, op, macro, (4.5, 4.3), (0.060, 0.0635))
    assert out["efficiency_error"] == pytest.approx(2.0)  # the size, either way
    assert out["efficiency_diff"] == pytest.approx(-macro_minus_model)
    assert out["idd_macro"] == pytest.approx(300.0)  # mA in, uA out
    assert out["ripple_macro"] == pytest.approx(63.5)
    assert out["vout_ol_model"] - out["vout_ol_macro"] == pytest.approx(0.2)


# -------------------------------------------------- the curves' reader

def test_curves_read_back_the_bench_parameters(tmp_path):
    import json
    sys.path.insert(0, str(ROOT / "tools"))
    import model_curves as mc
    p = params(r_sw=1e3, q_clk=1e-12)
    (tmp_path / "model_params.json").write_text(json.dumps(p.as_dict()))
    assert mc.load_params(tmp_path / "model_params.json") == p


@pytest.mark.parametrize("text", ["not json", "{}", '{"vdd": 1.2}'])
def test_curves_refuse_a_garbled_parameter_file(tmp_path, text):
    sys.path.insert(0, str(ROOT / "tools"))
    import model_curves as mc
    (tmp_path / "model_params.json").write_text(text)
    with pytest.raises(mc.CurveError):
        mc.load_params(tmp_path / "model_params.json")


def test_curves_refuse_a_missing_parameter_file(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import model_curves as mc
    with pytest.raises(mc.CurveError):
        mc.load_params(tmp_path / "model_params.json")
