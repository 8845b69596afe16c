#!/usr/bin/env python3
"""The model bench: fits the compact model at a corner and holds it against
the transistors.

Run by signoff as a command bench, once for each corner, with SIGNOFF_HEADER
(the kit header of that corner) and SIGNOFF_NETLIST (the cells, the pump core
extracted from its layout) in the environment; it works in SIGNOFF_DIR. By
hand: model_bench.py --header H --netlist N --dir D.

Runs, one after the other, each behind the header and cells:
  drive_3v0, drive_4v0  benches/model/drive.sp with VOUT held at 3.0 V and
                        4.0 V (the charge of a pumping cycle, eq. 1's two
                        points, the boost caps' coupling)
  parked                benches/model/parked.sp (the fixed currents, the
                        divider's)
  open_loop             benches/model/open_loop.sp from the model's open-loop
                        output (the transistors' open-loop output)
  macro                 benches/regulation.sp as it is (the whole macro in
                        regulation, code 8): the transistors' efficiency,
                        ripple and supply current
then fits the model (model/fit.py) from the core's capacitances and the block
runs, and prints, as "name = value":
  efficiency_error     |model - transistors| efficiency (percentage points)
  efficiency_model, efficiency_macro (%), efficiency_diff (model - macro, pp)
  vout_ol_model, vout_ol_macro (V, 50 uA and the divider's current, open loop)
  ripple_model, ripple_macro (mV, 200 pF, 50 uA)
  idd_model, idd_macro (uA)
  the model's current breakdown (uA: i_storage, i_bottom, i_boost_caps,
  i_clkgen_own, i_boost_own, i_fixed; i_div; f_eff in MHz) and its parameters
  (c_pf, alpha, beta, alpha_g, beta_g_s1, beta_g_s5, v_b, v_m, r_sw_kohm,
  q_clk_pc, q_bst_pc).
The parameters are also written to model_params.json in the run folder, for
the model's curves (tools/model_curves.py). A run that stops on its time step
is run once more with trapezoidal integration (as the trim bench does); any
other failure, an unread figure or a fit that fails exits non-zero.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import trim  # noqa: E402
import trim_bench as tb  # noqa: E402  (deck assembly and the ngspice runner)
from model import fit as mf  # noqa: E402
from model import gaterail_model as gm  # noqa: E402

F_CLK = 20e6  # Hz, the bench clock
V_REG = 3.0  # V, the regulated output at code 8 (the specification's rail)
V_DRIVE = (3.0, 4.0)  # V, the drive runs' held outputs (eq. 1's two points)
V_PARKED = 3.09  # V, 3 % above the target: every cycle skipped
I_LOAD = 50e-6  # A
C_DECAP = 200e-12  # F
C_OPEN = 10e-12  # F, the open-loop runs' output cap (the headroom bench's)
MACRO_CODE = trim.MID_CODE

DRIVE_DECK = ROOT / "benches" / "model" / "drive.sp"
PARKED_DECK = ROOT / "benches" / "model" / "parked.sp"
OPEN_DECK = ROOT / "benches" / "model" / "open_loop.sp"
MACRO_DECK = ROOT / "benches" / "regulation.sp"


def block_deck(path: Path, header: str, netlist: str, params: dict[str, float]) -> str:
    """A block deck behind the header and the cells, with its parameters."""
    body = tb.inline(path)
    title, body = body[0], body[1:]
    lines = [f"model: {title}", header.rstrip()]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(f".include {netlist}")
    return "\n".join(lines + body) + "\n"


def run_output(deck: str, name: str, workdir: Path) -> tuple[str, int]:
    """Run a deck, once more with trapezoidal integration after a time-step
    stop (the trim bench's retrying); (its output, retries)."""
    return tb.retrying(tb.run_deck, deck, name, workdir)


def read_figures(out: str, name: str, names: tuple[str, ...]) -> dict[str, float]:
    """The named figures of a run's output; a missing or garbled one fails."""
    try:
        return {n: trim.read_figure(out, n) for n in names}
    except trim.TrimError as err:
        raise tb.BenchError(f"{name}: {err}") from None


def run_figures(deck: str, name: str, workdir: Path, names: tuple[str, ...]) -> tuple[dict, int]:
    """Run a deck (see run_output) and read the named figures; (figures, retries)."""
    out, retries = run_output(deck, name, workdir)
    return read_figures(out, name, names), retries


def read_macro(out: str) -> dict[str, float]:
    """The regulation deck's figures; the deck prints them only when the loop
    regulates, so a macro out of regulation fails here with that reason."""
    if read_figures(out, "macro", ("regulating",))["regulating"] != 1:
        raise tb.BenchError("macro: the macro did not regulate (regulating = 0): "
                            "no efficiency to compare")
    return read_figures(out, "macro", ("vout_mean", "ripple_pp", "efficiency", "idd"))


def report(p: gm.Params, op: gm.Operating, macro: dict, vol: tuple[float, float],
           rip: tuple[float, float]) -> dict[str, float]:
    """The printed figures (in the units of the bench's docstring)."""
    diff = op.efficiency - macro["efficiency"]
    cur = op.currents
    return {
        "efficiency_error": abs(diff),
        "efficiency_model": op.efficiency,
        "efficiency_macro": macro["efficiency"],
        "efficiency_diff": diff,
        "vout_ol_model": vol[0],
        "vout_ol_macro": vol[1],
        "ripple_model": 1e3 * rip[0],
        "ripple_macro": 1e3 * rip[1],
        "idd_model": 1e6 * cur.total,
        "idd_macro": 1e3 * macro["idd"],  # the deck prints mA
        "i_storage": 1e6 * cur.storage,
        "i_bottom": 1e6 * cur.bottom,
        "i_boost_caps": 1e6 * cur.boost_caps,
        "i_clkgen_own": 1e6 * cur.clkgen_own,
        "i_boost_own": 1e6 * cur.boost_own,
        "i_fixed": 1e6 * cur.fixed,
        "i_div": 1e6 * op.i_div,
        "f_eff": 1e-6 * op.f_e,
        "c_pf": 1e12 * p.c,
        "alpha": p.alpha,
        "beta": p.beta,
        "alpha_g": p.alpha_g,
        "beta_g_s1": p.beta_g[0],
        "beta_g_s5": p.beta_g[-1],
        "v_b": p.v_b,
        "v_m": p.v_m,
        "r_sw_kohm": 1e-3 * p.r_sw,
        "q_clk_pc": 1e12 * p.q_clk,
        "q_bst_pc": 1e12 * p.q_bst,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    try:
        if not (args.header and args.netlist and args.dir):
            raise tb.BenchError("give --header, --netlist and --dir (or SIGNOFF_HEADER, "
                                "SIGNOFF_NETLIST and SIGNOFF_DIR)")
        header = Path(args.header).read_text()
        netlist_text = Path(args.netlist).read_text()
        netlist = str(Path(args.netlist).resolve())
        workdir = Path(args.dir)
        vdd = mf.header_vdd(header)
        caps = mf.core_caps(netlist_text, mf.header_cap_area(header))

        retries = 0
        drives = []
        for v in V_DRIVE:
            figs, r = run_figures(block_deck(DRIVE_DECK, header, netlist, {"vhold": v}),
                                  f"drive_{v:.1f}".replace(".", "v"), workdir, mf.DRIVE_FIGURES)
            drives.append(figs)
            retries += r
        parked, r = run_figures(block_deck(PARKED_DECK, header, netlist, {"vhold": V_PARKED}),
                                "parked", workdir, mf.PARKED_FIGURES)
        retries += r
        p = mf.fit(caps, drives, parked, vdd, F_CLK, V_DRIVE, V_PARKED)
        (workdir / "model_params.json").write_text(json.dumps(p.as_dict(), indent=1) + "\n")

        i_ol = I_LOAD + p.g_div * gm.vout_open_loop(p, I_LOAD, C_OPEN)
        vol_model = gm.vout_open_loop(p, i_ol, C_OPEN)
        ol, r = run_figures(block_deck(OPEN_DECK, header, netlist,
                                       {"vpre": vol_model, "iload_div": i_ol - I_LOAD}),
                            "open_loop", workdir, ("vout_ol",))
        retries += r
        out, r = run_output(tb.make_deck(header, netlist, MACRO_CODE, MACRO_DECK), "macro", workdir)
        retries += r
        macro = read_macro(out)

        op = gm.regulated(p, I_LOAD, V_REG)
        rip_model = gm.ripple(p, I_LOAD, V_REG, C_DECAP)
        figs = report(p, op, macro, (vol_model, ol["vout_ol"]), (rip_model, macro["ripple_pp"]))
    except (tb.BenchError, mf.FitError, gm.ModelError, trim.TrimError, OSError) as err:
        print(f"model bench: error: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    print(f"retries = {retries}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
