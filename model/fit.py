"""Fits the compact model's parameters (model/gaterail_model.py) at one corner.

From the extracted pump core (the cells that signoff simulates):
    C        the storage caps of a stage: the kit's cap_cmim area and edge
             terms at the corner's cap_carea, plus the extracted coupling
             between a stage node and its own phase, which is in parallel
    alpha    the extracted capacitance on PHI1 and PHI2 to anything but
             their own stage nodes, over N C
    C_g      each switch's boost cap (cap_cmim and the extracted BST-to-gate
             coupling)
    alpha_g  the extracted capacitance on BST1 and BST2 to anything but their
             own gates, over the sum of the C_g
From the block runs of the model bench:
    drive (benches/model/drive.sp: clkgen, boost and core, every cycle
    pumping, VOUT held at the regulated output 3.0 V, and at 4.0 V)
        beta     the PHI pull-ups' charge into the core beyond N I_out and the
                 bottom plates, as eq. 8's (2N + 1) beta / (1 + beta) I_out
        beta_g   from the boost caps' measured coupling k = C_g / (C_g + C_ig):
                 beta_g = 1 / k - 1 (k of S2 for S1 to S4, which have one cap
                 size; S5's own)
        V_B      the BST high level
        R_sw, V_m  eq. 1 through the two runs' (V_out, I_out), an offset and
                 a slope; the rest from the run at the regulated output
        q_clk    clkgen's supply charge a cycle beyond the PHI pull-ups'
        q_bst    the boost block's supply charge a cycle beyond twice the boost
                 caps' charge from V_B (model: boost_charge_vb)
    parked (benches/model/parked.sp: the macro enabled, VOUT held above its
    target, so every cycle is skipped)
        i_fix    VDD's current then
        g_div    VOUT's current over vhold
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

try:  # as a package (tests) or from tools/model_bench.py with model/ on the path
    from . import gaterail_model as gm
except ImportError:  # pragma: no cover
    import gaterail_model as gm

CJSW = 40e-18  # F/um, cap_cmim's edge term (the kit's cmim_core model)
STAGE_NODES = ("n1", "n2", "n3", "n4")
GATES = ("g1", "g2", "g3", "g4", "g5")


class FitError(ValueError):
    """An input the fit cannot use; the message says which and why."""


# ------------------------------------------------------------ the header

def header_vdd(header: str) -> float:
    """The supply of a signoff header (its one '.param vdd=' line)."""
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise FitError(f"the header has {len(found)} '.param vdd=' lines; one expected")
    return _number(found[0], "vdd")


def header_cap_area(header: str) -> float:
    """cap_cmim's capacitance per area (F/um^2) at the header's cap corner:
    the section of the kit's cornerCAP.lib that the header loads."""
    found = re.findall(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise FitError(f"the header loads cornerCAP.lib {len(found)} times; once expected")
    path, section = found[0]
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise FitError(f"cannot read {path}: {err.strerror}") from None
    m = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text, re.M | re.S | re.I)
    if not m:
        raise FitError(f"{path} has no section {section}")
    p = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(.+?)\s*$", m.group(1), re.M | re.I)
    if not p:
        raise FitError(f"section {section} of {path} sets no cap_carea")
    return _product(p.group(1))


def _product(expr: str) -> float:
    """A product of plain numbers such as '0.9*1.5E-15'."""
    value = 1.0
    for part in expr.split("*"):
        value *= _number(part.strip(), f"cap_carea '{expr}'")
    return value


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------- the extracted core

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_value(text: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", text.strip())
    if not m:
        raise FitError(f"'{text}' is not a SPICE value")
    return float(m.group(1)) * SPICE_SCALE[m.group(2)]


@dataclass(frozen=True)
class CoreCaps:
    """The pump core's capacitances (F)."""

    c_stage: tuple[float, ...]  # storage capacitance of N1 .. N4
    c_bot: float  # on PHI1 and PHI2, not to their own stage nodes
    c_g: tuple[float, ...]  # boost caps of S1 .. S5
    c_bg: float  # on BST1 and BST2, not to their own gates


def subckt_lines(netlist: str, name: str) -> list[str]:
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if re.match(rf"^\.subckt\s+{re.escape(name)}\s", line, re.I):
            if inside or lines:
                raise FitError(f"subcircuit {name} is defined twice")
            inside = True
            continue
        if inside and re.match(r"^\.ends\b", line, re.I):
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    if inside:
        raise FitError(f"subcircuit {name} has no .ends")
    if not lines:
        raise FitError(f"no subcircuit {name} in the netlist")
    return lines


def core_caps(netlist: str, cap_area: float) -> CoreCaps:
    """Read the flat extracted pump_core: its cap_cmim instances (storage caps
    on PHI1 or PHI2, boost caps on BST1 or BST2) and its extracted caps."""
    mims: list[tuple[str, str, float]] = []
    wires: list[tuple[str, str, float]] = []
    for line in subckt_lines(netlist, "pump_core"):
        f = line.split()
        kind = f[0][0].upper()
        if kind == "X" and len(f) >= 4 and f[3].lower() == "cap_cmim":
            par = dict(kv.split("=", 1) for kv in f[4:] if "=" in kv)
            try:
                l_um, w_um = spice_value(par["l"]) * 1e6, spice_value(par["w"]) * 1e6
            except KeyError:
                raise FitError(f"cap_cmim without l or w: {line}") from None
            c = cap_area * l_um * w_um + CJSW * 2 * (l_um + w_um)
            mims.append((f[1].lower(), f[2].lower(), c))
        elif kind == "X":
            model = [x for x in f[1:] if "=" not in x][-1:]  # the last word without '='
            if not model or model[0].lower() not in ("sg13_hv_pmos", "sg13_hv_nmos"):
                raise FitError(f"pump_core is not flat (instance {f[0]} of "
                               f"{model[0] if model else '?'}); the model reads the extracted core")
        elif kind == "C":
            if len(f) < 4:
                raise FitError(f"garbled capacitor line: {line}")
            wires.append((f[1].lower(), f[2].lower(), spice_value(f[3])))

    own: dict[str, set[str]] = {"phi1": set(), "phi2": set(), "bst1": set(), "bst2": set()}
    stage = {n: 0.0 for n in STAGE_NODES}
    gate = {g: 0.0 for g in GATES}
    for a, b, c in mims:
        pair = {a, b}
        top = pair & set(STAGE_NODES) or pair & set(GATES)
        clk = pair & set(own)
        if len(top) != 1 or len(clk) != 1:
            raise FitError(f"a cap_cmim between {a} and {b} is neither a storage cap "
                           "(stage node to PHI) nor a boost cap (gate to BST)")
        (t,), (k,) = top, clk
        own[k].add(t)
        if t in stage:
            stage[t] += c
        else:
            gate[t] += c
    if not all(stage.values()) or not all(gate.values()):
        missing = [n for n, c in {**stage, **gate}.items() if not c]
        raise FitError(f"no cap_cmim at {', '.join(missing)}")

    c_bot = c_bg = 0.0
    for a, b, c in wires:
        for x, y in ((a, b), (b, a)):
            if x in own and y in own[x]:  # in parallel with its own MIM cap
                if y in stage:
                    stage[y] += c
                else:
                    gate[y] += c
                break
        else:
            on_phi = {a, b} & {"phi1", "phi2"}
            on_bst = {a, b} & {"bst1", "bst2"}
            if on_phi:
                c_bot += c  # PHI1 to PHI2 counts once
            if on_bst:
                c_bg += c
    return CoreCaps(tuple(stage[n] for n in STAGE_NODES), c_bot,
                    tuple(gate[g] for g in GATES), c_bg)


# --------------------------------------------------------------- the fit

DRIVE_FIGURES = ("i_clkgen", "i_boost", "i_core", "i_out", "i_phi", "i_bst", "vb", "vbst", "k2", "k5")
PARKED_FIGURES = ("i_fixed", "i_div", "parked")


def _need(figs: dict, names: tuple[str, ...], run: str) -> None:
    missing = [n for n in names if n not in figs]
    if missing:
        raise FitError(f"the {run} run printed no {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figs[n])]
    if bad:
        raise FitError(f"the {run} run printed no number for {', '.join(bad)}")


def fit(caps: CoreCaps, drives: list[dict], parked: dict, vdd: float, f: float,
        v_drives: tuple[float, float], v_parked: float) -> gm.Params:
    """The model's parameters from the core's capacitances and the block runs
    (their printed figures, SI units): drives[0] at the regulated output
    v_drives[0], drives[1] at v_drives[1], and the parked run."""
    if len(drives) != 2 or len(v_drives) != 2:
        raise FitError("the fit needs two drive runs")
    for i, drive in enumerate(drives):
        _need(drive, DRIVE_FIGURES, f"drive at {v_drives[i]:g} V")
    _need(parked, PARKED_FIGURES, "parked")
    if parked["parked"] != 1:
        raise FitError("in the parked run the pump was not parked (CLKG pulsed)")
    drive = drives[0]
    n = gm.N
    c = sum(caps.c_stage) / n
    if max(abs(x - c) for x in caps.c_stage) > 0.02 * c:
        raise FitError(f"the stages' storage caps differ by more than 2 %: {caps.c_stage}")
    alpha = caps.c_bot / (n * c)
    alpha_g = caps.c_bg / sum(caps.c_g)
    i_out = drive["i_out"]
    if i_out <= 0:
        raise FitError(f"the drive run delivered no current into VOUT ({i_out:g} A)")
    top = drive["i_phi"] - n * i_out - n * alpha * c * vdd * f
    if top < 0:
        raise FitError("the PHI pull-ups' charge is less than N I_out and the bottom plates")
    x = top / ((2 * n + 1) * i_out)  # beta / (1 + beta)
    beta = x / (1 - x)
    for name in ("k2", "k5"):
        if not 0 < drive[name] <= 1:
            raise FitError(f"the boost coupling {name} = {drive[name]:g} is not in (0, 1]")
    beta_g = (1 / drive["k2"] - 1,) * 4 + (1 / drive["k5"] - 1,)
    (v1, v2), (i1, i2) = v_drives, (drives[0]["i_out"], drives[1]["i_out"])
    if not (v2 > v1 and i1 > i2):
        raise FitError(f"eq. 1 needs less current at the higher output: {i1:g} A at "
                       f"{v1:g} V, {i2:g} A at {v2:g} V")
    r_total = (v2 - v1) / (i1 - i2)
    r_sw = r_total - n / (f * c * (1 + beta))  # may come out negative (see the model)
    v_m = (n + 1) * vdd / (1 + beta) - v1 - i1 * r_total
    q_clk = (drive["i_clkgen"] - drive["i_phi"]) / f
    partial = gm.Params(vdd=vdd, f=f, c=c, alpha=alpha, beta=beta, c_g=caps.c_g,
                        alpha_g=alpha_g, beta_g=beta_g, v_b=drive["vbst"], v_m=v_m, r_sw=r_sw,
                        q_clk=q_clk, q_bst=0.0, i_fix=parked["i_fixed"],
                        g_div=parked["i_div"] / v_parked)
    q_bst = drive["i_boost"] / f - 2 * gm.boost_charge_vb(partial)
    return gm.Params(**{**partial.as_dict(), "q_bst": q_bst})
