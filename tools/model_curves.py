#!/usr/bin/env python3
"""The compact model's curves for the datasheet (records too long for CI).

Reads the parameters that the model bench fitted at each corner
(model_params.json in its run folders, tools/model_bench.py) and draws, from
the model alone (model/gaterail_model.py):

  model_load.png    efficiency and supply current against load current,
                    5 to 100 uA, regulated at 3.0 V, at each corner given
  model_supply.png  efficiency against supply, 1.08 to 1.32 V, at 50 uA, from
                    each corner's fit moved by the model's first-order supply
                    law (at_supply)
  model_ripple.png  ripple against the tile's decap, 50 to 500 pF, at 50 uA

Every title says "compact model" and names the run given with --run. A load
beyond what the pump gives at 3.0 V ends that corner's curve (said in the
output). A missing or garbled parameter file stops the script (exit 1).

    model_curves.py --run "CI <commit>" --out-dir doc/img tt=DIR ss_cold=DIR ff_hot=DIR
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import gaterail_model as gm  # noqa: E402

V_REG = 3.0
I_LOAD = 50e-6
C_DECAP = 200e-12
LOADS_UA = [5 * k for k in range(1, 21)]  # 5 .. 100 uA
SUPPLIES = [1.08 + 0.02 * k for k in range(13)]  # 1.08 .. 1.32 V
DECAPS_PF = [50, 75, 100, 150, 200, 300, 400, 500]


class CurveError(ValueError):
    """A parameter file the curves cannot use."""


def load_params(path: Path) -> gm.Params:
    """The model's parameters from a model bench's model_params.json."""
    try:
        raw = json.loads(path.read_text())
    except OSError as err:
        raise CurveError(f"cannot read {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise CurveError(f"{path} is not JSON: {err}") from None
    names = set(gm.Params.__dataclass_fields__)
    if not isinstance(raw, dict) or set(raw) != names:
        got = set(raw) if isinstance(raw, dict) else set()
        raise CurveError(f"{path}: parameters missing {sorted(names - got)}, "
                         f"unknown {sorted(got - names)}")
    try:
        raw = {k: tuple(v) if isinstance(v, list) else v for k, v in raw.items()}
        return gm.Params(**raw)
    except (gm.ModelError, TypeError) as err:
        raise CurveError(f"{path}: {err}") from None


def load_curve(p: gm.Params) -> tuple[list[float], list[float], list[float]]:
    """(load uA, efficiency %, supply current uA) up to the pump's reach."""
    xs, eff, idd = [], [], []
    for i_ua in LOADS_UA:
        try:
            op = gm.regulated(p, i_ua * 1e-6, V_REG)
        except gm.ModelError:
            break
        xs.append(i_ua)
        eff.append(op.efficiency)
        idd.append(1e6 * op.currents.total)
    if not xs:
        raise CurveError(f"the pump does not reach {LOADS_UA[0]} uA at {V_REG} V")
    return xs, eff, idd


def supply_curve(p: gm.Params) -> tuple[list[float], list[float], list[float]]:
    """(supply V, efficiency %) at 50 uA, and the supplies where the pump does
    not reach 50 uA at 3.0 V (left out of the curve)."""
    xs, eff, dropped = [], [], []
    for v in SUPPLIES:
        try:
            op = gm.regulated(gm.at_supply(p, v), I_LOAD, V_REG)
        except gm.ModelError:
            dropped.append(v)
            continue
        xs.append(v)
        eff.append(op.efficiency)
    if not xs:
        raise CurveError("the pump reaches 50 uA at 3.0 V at no supply")
    return xs, eff, dropped


def ripple_curve(p: gm.Params) -> tuple[list[float], list[float]]:
    return DECAPS_PF, [1e3 * gm.ripple(p, I_LOAD, V_REG, c * 1e-12) for c in DECAPS_PF]


def _finish(plt, fig, axes, title: str, fontsize: int, path: Path) -> None:
    """Grid and legend on each axis, the title, and the PNG written."""
    for a in axes:
        a.grid(alpha=0.3)
        a.legend(fontsize=8)
    fig.suptitle(title, fontsize=fontsize)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_all(fits: dict[str, gm.Params], run: str, out: Path) -> None:
    """Draw the three PNGs into out."""
    try:
        import matplotlib
    except ImportError:
        raise CurveError("the curves need matplotlib, which is not installed "
                         "(`make plots` installs it under build/)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    note = f"compact model, fitted by the model bench: {run}"

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner, p in fits.items():
        xs, eff, idd = load_curve(p)
        a1.plot(xs, eff, marker=".", label=corner)
        a2.plot(xs, idd, marker=".", label=corner)
        if xs[-1] < LOADS_UA[-1]:
            print(f"{corner}: the pump reaches {xs[-1]} uA at 3.0 V; the curve ends there")
    a1.set(xlabel="load current (uA)", ylabel="efficiency (%)")
    a2.set(xlabel="load current (uA)", ylabel="supply current (uA)")
    _finish(plt, fig, (a1, a2), f"Efficiency and supply current against load, 3.0 V\n{note}",
            9, out / "model_load.png")

    fig, a = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    for corner, p in fits.items():
        xs, eff, dropped = supply_curve(p)
        a.plot(xs, eff, marker=".", label=f"{corner} fit")
        if dropped:
            print(f"{corner}: the pump does not reach 50 uA at 3.0 V at "
                  f"{', '.join(f'{v:.2f}' for v in dropped)} V; left out")
    a.set(xlabel="supply (V)", ylabel="efficiency (%)")
    _finish(plt, fig, (a,), "Efficiency against supply, 50 uA, 3.0 V (first-order supply law)\n"
            f"{note}", 7, out / "model_supply.png")

    fig, a = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    for corner, p in fits.items():
        xs, rip = ripple_curve(p)
        a.plot(xs, rip, marker=".", label=corner)
    a.axhline(120, color="k", lw=0.8, ls="--")
    a.set(xlabel="decap (pF)", ylabel="ripple p-p (mV)", xscale="log")
    a.set_xticks(DECAPS_PF, [str(c) for c in DECAPS_PF])
    a.minorticks_off()
    _finish(plt, fig, (a,), f"Ripple against decap, 50 uA, 3.0 V\n{note}", 7,
            out / "model_ripple.png")
    for name in ("model_load.png", "model_supply.png", "model_ripple.png"):
        print(f"wrote {out / name}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the compact model's curves")
    ap.add_argument("--run", required=True, help="the run that fitted the parameters")
    ap.add_argument("--out-dir", default=str(ROOT / "doc" / "img"))
    ap.add_argument("corners", nargs="+", help="CORNER=RUN_FOLDER of the model bench")
    args = ap.parse_args(argv)
    try:
        fits = {}
        for item in args.corners:
            corner, sep, folder = item.partition("=")
            if not sep or not corner or not folder:
                raise CurveError(f"'{item}' is not CORNER=FOLDER")
            fits[corner] = load_params(Path(folder) / "model_params.json")
    except CurveError as err:
        print(f"model_curves: error: {err}", file=sys.stderr)
        return 1

    try:
        plot_all(fits, args.run, Path(args.out_dir))
    except (CurveError, gm.ModelError, OSError) as err:
        print(f"model_curves: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
