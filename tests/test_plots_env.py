"""The plotting tools without matplotlib (`make plots` installs it under
build/): each stops with a message that names it, and exit status 1."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import datasheet_plots as dp  # noqa: E402
import model_curves as mc  # noqa: E402
from model import gaterail_model as gm  # noqa: E402


def test_datasheet_plots_name_matplotlib(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)  # import fails
    rc = dp.main(["--startup", str(CASES / "datasheet_startup_known"), "--out-dir", str(tmp_path)])
    assert rc == 1
    assert "matplotlib" in capsys.readouterr().err
    assert not (tmp_path / "startup.png").exists()


def test_model_curves_name_matplotlib(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    p = gm.Params(vdd=1.2, f=20e6, c=10e-12, alpha=0.0, beta=0.0, c_g=(1e-12,) * 5,
                  alpha_g=0.0, beta_g=(0.0,) * 5, v_b=2.0, v_m=0.0, r_sw=0.0, q_clk=0.0,
                  q_bst=0.0, i_fix=0.0, g_div=0.0)
    (tmp_path / "model_params.json").write_text(json.dumps(p.as_dict()))
    rc = mc.main(["--run", "x", "--out-dir", str(tmp_path / "img"), f"tt={tmp_path}"])
    assert rc == 1
    assert "matplotlib" in capsys.readouterr().err
    assert not (tmp_path / "img" / "model_load.png").exists()
