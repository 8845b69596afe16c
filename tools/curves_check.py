#!/usr/bin/env python3
"""The model's curves against the transistors, outside CI (`make curves-check`).

The datasheet's curves against load and supply (tools/model_curves.py) are
the compact model alone. This script holds them against the whole macro at a
few points at tt:

1. the model bench at tt (`signoff sim signoff/curves/gaterail.toml model
   --corner tt`): the fit (model_params.json in its run folder) and its own
   macro run at 50 uA, 1.2 V (its efficiency_macro and idd_macro, and the
   vout_mean of its macro.log);
2. the regulation bench at the corners of signoff/curves/gaterail.toml
   (typical at 20 uA and 80 uA, and at 1.08 V with 50 uA), up to three at a
   time, one run folder a run;

then writes, for each point, the model's efficiency and supply current from
that fit (the calls of tools/model_curves.py: the regulated model at 3.0 V,
moved to another supply by the model's first-order law) beside the macro's,
and their differences, to a Markdown file. The load and supply of each
regulation run are read from the deck that ran (its last '.param iload=' and
'.param vdd=' lines, the ones ngspice takes). A run that fails, does not
regulate or leaves a figure out stops the script (exit 1), as does a missing
or garbled parameter file.

    python3 tools/curves_check.py -o doc/curves_check.md
    python3 tools/curves_check.py --no-run -o FILE   (the run folders already in --build)
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import model_curves as mc  # noqa: E402  (the curves' parameter reader and settings)
from model import gaterail_model as gm  # noqa: E402

CONFIG = "signoff/curves/gaterail.toml"
FIT_CORNER = "tt"
CORNERS = ["c_tt_20u", "c_tt_80u", "c_tt_1v08"]
MACRO_FIGURES = ("regulating", "vout_mean", "efficiency", "idd")
MODEL_BENCH_FIGURES = ("efficiency_model", "efficiency_macro", "idd_model", "idd_macro")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


class CheckError(RuntimeError):
    """A run or a file that the check can't use; the message says which."""


# ------------------------------------------------------------------ inputs

def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix: '2e-05', '50u', '1.08'."""
    m = re.fullmatch(rf"({_NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise CheckError(f"'{text}' is not a number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def deck_param(deck: str, name: str) -> float:
    """The value ngspice takes for a parameter: its last '.param NAME=' line."""
    values = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.M | re.I)
    if not values:
        raise CheckError(f"the deck has no '.param {name}=' line")
    return spice_number(values[-1])


def log_figures(text: str, names: tuple[str, ...], where: str) -> dict[str, float]:
    """The named 'name = number' lines of a log (the last of each name, as
    signoff reads it); a missing one fails."""
    figs = {}
    for m in re.finditer(rf"^(\w+)\s*=\s*({_NUMBER})\s*$", text, re.M):
        figs[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in figs]
    if missing:
        raise CheckError(f"{where}: no line for {', '.join(missing)}")
    return {n: figs[n] for n in names}


def read_text(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as err:
        raise CheckError(f"cannot read {path}: {err.strerror}") from None


def bench_log(folder: Path) -> Path:
    """A run folder's log: command.log for a command bench, else run.log."""
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise CheckError(f"{folder}: no command.log or run.log")


def read_regulation(folder: Path) -> dict[str, float]:
    """A regulation run: its load (A) and supply (V) from run.sp, and its
    vout_mean (V), efficiency (%) and idd (mA) from run.log; a run that did
    not regulate fails."""
    deck = read_text(folder / "run.sp")
    log = read_text(folder / "run.log")
    where = str(folder / "run.log")
    figs = log_figures(log, ("regulating",), where)
    if figs["regulating"] != 1:
        raise CheckError(f"{where}: the macro did not regulate (regulating = 0)")
    figs = log_figures(log, MACRO_FIGURES, where)
    figs["iload"] = deck_param(deck, "iload")
    figs["vdd"] = deck_param(deck, "vdd")
    m = re.search(rf"^Transient analysis time\s*=\s*({_NUMBER})", log, re.M)
    figs["trantime"] = float(m.group(1)) if m else float("nan")
    return figs


# ------------------------------------------------------------ the model

def predict(p: gm.Params, iload: float, vdd: float) -> tuple[float, float]:
    """The model's (efficiency %, supply current uA) at a load and supply, as
    tools/model_curves.py draws them: regulated at its V_REG, the fit moved
    to another supply by gm.at_supply."""
    q = p if vdd == p.vdd else gm.at_supply(p, vdd)
    op = gm.regulated(q, iload, mc.V_REG)
    return op.efficiency, 1e6 * op.currents.total


def row(label: str, p: gm.Params, macro: dict[str, float]) -> dict:
    """One point: the model's and the macro's figures and model - macro."""
    eff, idd = predict(p, macro["iload"], macro["vdd"])
    idd_macro = 1e3 * macro["idd"]  # the deck prints mA
    return {"point": label, "eff_model": eff, "eff_macro": macro["efficiency"],
            "eff_diff": eff - macro["efficiency"], "idd_model": idd, "idd_macro": idd_macro,
            "idd_diff": idd - idd_macro, "idd_diff_pct": 100.0 * (idd - idd_macro) / idd_macro,
            "vout_mean": macro["vout_mean"]}


def point_label(iload: float, vdd: float) -> str:
    return f"{iload * 1e6:.0f} uA, {vdd:.2f} V"


# ------------------------------------------------------------------ runs

def signoff_sim(bench: str, corner: str, out: Path) -> float:
    """One `signoff sim` run into out; its wall time (s). A failed run raises."""
    t0 = time.monotonic()
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - t0
    (out.parent / f"{out.name}.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["no output"]
        raise CheckError(f"{bench} at {corner}: signoff sim exited {proc.returncode}: {tail[0]}")
    return wall


def model_dir(build: Path) -> Path:
    return build / f"model_{FIT_CORNER}"


def regulation_dir(build: Path, corner: str) -> Path:
    return build / f"regulation_{corner}"


def run_all(build: Path, jobs: int) -> dict[str, float]:
    """The model bench first (the fit), then the regulation runs, at most
    `jobs` at a time; the wall time of each (s)."""
    build.mkdir(parents=True, exist_ok=True)
    walls = {"model": signoff_sim("model", FIT_CORNER, model_dir(build))}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {c: pool.submit(signoff_sim, "regulation", c, regulation_dir(build, c))
                   for c in CORNERS}
        for c, f in futures.items():
            walls[c] = f.result()
    return walls


def collect(build: Path) -> tuple[list[dict], dict[str, float]]:
    """The rows from the run folders in build: the model bench's own point
    (50 uA at the fit's supply), then one a regulation corner; and each
    regulation run's transient analysis time (s)."""
    folder = model_dir(build) / "spec" / "model" / FIT_CORNER
    p = load_fit(folder / "model_params.json")
    log = bench_log(folder)
    mb = log_figures(read_text(log), MODEL_BENCH_FIGURES, str(log))
    # the bench's macro run: macro.log, or macro_trap.log after a time-step retry
    macro_log = next((folder / n for n in ("macro_trap.log", "macro.log")
                      if (folder / n).is_file()), folder / "macro.log")
    vout = log_figures(read_text(macro_log), ("vout_mean",), str(macro_log))["vout_mean"]
    own = row(point_label(50e-6, p.vdd) + " (the model bench's macro run)", p,
              {"iload": 50e-6, "vdd": p.vdd, "efficiency": mb["efficiency_macro"],
               "idd": mb["idd_macro"] * 1e-3, "vout_mean": vout})
    eff_bench = mb["efficiency_model"]
    if abs(own["eff_model"] - eff_bench) > 1e-3 * max(abs(eff_bench), 1.0):
        raise CheckError(f"{log}: the bench's efficiency_model {eff_bench:g} is not the "
                         f"fit's {own['eff_model']:g}: another fit?")
    rows, trantimes = [own], {}
    for c in CORNERS:
        macro = read_regulation(regulation_dir(build, c) / "spec" / "regulation" / c)
        rows.append(row(point_label(macro["iload"], macro["vdd"]), p, macro))
        trantimes[c] = macro["trantime"]
    return rows, trantimes


def load_fit(path: Path) -> gm.Params:
    try:
        return mc.load_params(path)
    except mc.CurveError as err:
        raise CheckError(str(err)) from None


# ---------------------------------------------------------------- report

def tree_name() -> str:
    """'tree of <commit>', with a note when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"tree of {head}" + (" with uncommitted changes" if dirty.strip() else "")


def report(rows: list[dict], run: str, trantimes: dict[str, float],
           walls: dict[str, float] | None = None) -> str:
    cost = ", ".join(f"{c} {trantimes[c]:.0f} s" for c in CORNERS if c in trantimes)
    if walls:
        cost += "; wall: " + ", ".join(f"{k} {v:.0f} s" for k, v in walls.items())
    lines = [
        "# The model's curves against the transistors",
        "",
        "Generated by tools/curves_check.py (`make curves-check`); not run in CI. Run: "
        f"`signoff sim {CONFIG}` of the model bench at {FIT_CORNER} (the fit, and its own "
        "macro run at 50 uA) and of the regulation bench at "
        f"{', '.join(CORNERS)}, {run}; the macro with the pump core extracted from its "
        "layout. Model: the model bench's fit at tt, regulated at 3.0 V, moved to 1.08 V by "
        "the model's first-order supply law, as tools/model_curves.py draws the datasheet's "
        "curves. Supply current in uA; differences are model - macro.",
        "",
        "| point (load, supply; tt, 27 C) | efficiency model (%) | efficiency macro (%) | "
        "difference (pp) | supply current model (uA) | supply current macro (uA) | "
        "difference (uA) | difference (%) | macro vout_mean (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['point']} | {r['eff_model']:.2f} | {r['eff_macro']:.2f} | "
                     f"{r['eff_diff']:+.2f} | {r['idd_model']:.1f} | {r['idd_macro']:.1f} | "
                     f"{r['idd_diff']:+.1f} | {r['idd_diff_pct']:+.1f} | {r['vout_mean']:.4f} |")
    lines += ["", f"Transient analysis time of the regulation runs: {cost}."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--output", required=True, help="the Markdown file to write")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "curves",
                    help="the run folders' parent (default build/curves)")
    ap.add_argument("-j", "--jobs", type=int, default=3, help="regulation runs at a time (1 to 3)")
    ap.add_argument("--no-run", action="store_true", help="read the run folders already in --build")
    ap.add_argument("--run", help="the run's name in the file (default: the git tree)")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        ap.error("--jobs must be 1, 2 or 3")
    try:
        walls = None if args.no_run else run_all(args.build, args.jobs)
        rows, trantimes = collect(args.build)
        text = report(rows, args.run or tree_name(), trantimes, walls)
    except (CheckError, gm.ModelError) as err:
        print(f"curves_check: error: {err}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    for r in rows:
        print(f"{r['point']}: efficiency {r['eff_model']:.2f} / {r['eff_macro']:.2f} % "
              f"(model / macro), supply current {r['idd_model']:.1f} / {r['idd_macro']:.1f} uA")
    print(f"written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
