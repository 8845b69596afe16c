"""Compact model of gaterail: a four-phase, four-stage positive charge pump
with gate-boosted switches, regulated by skipping clock cycles.

Equations from Hsu and Lin, "Analysis of power efficiency for four-phase
positive charge pumps", sections 2 and 3, with the terms of design review DR2
(the clock generator's own charge, the fixed currents, the divider as a load)
and this design's boost rail. Symbols follow the paper:

    N        stages (4)                 f        clock rate (20 MHz)
    C        storage capacitance a stage
    alpha    C_bot / C, the storage caps' bottom-plate parasitic (on PHI)
    beta     C_top / C, the switch node's parasitic (top plate, junctions)
    C_g      boost capacitance of each switch (S1 .. S5, N + 1 of them)
    alpha_g  C_bg / C_g, the boost caps' bottom-plate parasitic (on BST)
    beta_g   C_ig / C_g, each boost cap's top-plate load (the switch's gate)

Output (eq. 1). The output switch S5 is gate-boosted as the others are, so
the paper's V_m, the output switch's threshold, is no threshold here: it is
kept as eq. 1's offset, and the switches add R_sw to the slow-switching term,

    V_out = (N + 1) V_DD / (1 + beta) - V_m - I (N / (f C (1 + beta)) + R_sw),

both fitted through two block runs at 3.0 V and 4.0 V (model/fit.py), so
they carry whatever moves the line. The drawn core's output falls more slowly
with current than N / (f C (1 + beta)) at tt and ff_hot, so R_sw comes out
negative there, and V_m takes the offset (the model bench prints both, as
r_sw_kohm and v_m).
Not separated here: the boost caps, whose charge BST pushes into the
switches' nodes through the gate-boost PMOS each cycle, pump beside the
storage caps, and are a candidate for both.

Supply current (eq. 8, per pumping cycle). Storage caps as in the paper:
(N + 1) I + N alpha C V_DD f + (2N + 1) beta / (1 + beta) I. The boost caps
differ from the paper's. There each boosting cap is recharged from the supply
each cycle, so its charge I_g = gamma I_load is drawn (eq. 17's gamma form).
Here the cap hangs the gate on BST, whose swing is the boost rail V_B, and
the gate-boost PMOS ties the gate to OUT only while the switch blocks: the
cap's own charge C_g V_B swings back and forth between BST and the gate, and
what BST draws from V_B each cycle is the gate side's share and the bottom
plate,

    I_g = f C_g V_B  (the charge the swing moves),
    I_from_VB = sum over switches of (beta_g / (1 + beta_g) I_g + alpha_g I_g),

which is eq. (16) for I_ig and eq. (15) with V_B for V_DD. This is eq. (12)'s
form with I_g derived from the boost swing, not eq. (17)'s gamma I_load
(f C_g V_B / I_load is some 0.5 a switch at 50 uA and tt, 2.3 over the five,
against gamma = C_g / C = 0.06). The boost rail is a voltage doubler: every
coulomb from V_B costs two from V_DD.

DR2 terms: q_clk, the clock generator's own charge a pumping cycle (its
delay chains, NOR pairs and drivers, beyond what the PHI pull-ups put into
the core); q_bst, the boost block's own charge a cycle (the doubler's clocks
and flying-cap bottom plates, level shifters, BST drivers); i_fix, the
comparator, controller and clock buffer at the clock rate, which runs whether
the pump does or not; and the divider, a load of g_div V_out on the pump that
the output power excludes.

Pulse skipping. In regulation the controller passes a clock cycle only when
the comparator finds the output low, so the pump runs whole cycles at the
output V_reg and skips the rest. A pumping cycle delivers I_cyc / f with
I_cyc from eq. 1 at V_reg and the full clock rate f; the pump runs at the
effective rate f_e = f (I_load + I_div) / I_cyc, and every term that scales
with f in eq. 8 scales with f_e.

Ripple. A short cycle-by-cycle loop: the comparator samples VOUT at each
rising clock edge; a cycle that it passes (one edge later) delivers its
output charge while S5 conducts, in the second half of that cycle; the load
and the divider draw all the time.
"""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass

N = 4  # stages
N_SWITCH = N + 1  # transfer switches S1 .. S5, each with its boost cap


class ModelError(ValueError):
    """Parameters or inputs the model cannot use; the message says which."""


@dataclass(frozen=True)
class Params:
    """The model's parameters at one corner (SI units)."""

    vdd: float  # supply (V)
    f: float  # clock rate (Hz)
    c: float  # storage capacitance a stage (F)
    alpha: float  # storage caps' bottom-plate ratio C_bot / C
    beta: float  # switch nodes' parasitic ratio C_top / C
    c_g: tuple[float, ...]  # boost caps of S1 .. S5 (F)
    alpha_g: float  # boost caps' bottom-plate ratio
    beta_g: tuple[float, ...]  # each boost cap's gate-side ratio C_ig / C_g
    v_b: float  # BST swing, the boost rail's level at BST (V)
    v_m: float  # eq. 1's offset (V)
    r_sw: float  # switches' series resistance in eq. 1, fitted, either sign (Ohm)
    q_clk: float  # clkgen's own charge a pumping cycle (C)
    q_bst: float  # boost block's own charge a pumping cycle, from VDD (C)
    i_fix: float  # comparator, controller, clock buffer (A)
    g_div: float  # divider conductance (S)

    def __post_init__(self) -> None:
        for name in ("vdd", "f", "c", "v_b"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        for name in ("alpha", "beta", "alpha_g", "i_fix", "g_div"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a number >= 0, not {value!r}")
        for name in ("q_clk", "q_bst", "v_m", "r_sw"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} must be a finite number")
        if len(self.c_g) != N_SWITCH or len(self.beta_g) != N_SWITCH:
            raise ModelError(f"c_g and beta_g need {N_SWITCH} values, one a switch")
        if not all(math.isfinite(x) and x > 0 for x in self.c_g):
            raise ModelError("every boost cap must be a positive capacitance")
        if not all(math.isfinite(x) and x >= 0 for x in self.beta_g):
            raise ModelError("every beta_g must be a number >= 0")
        if r_out(self) <= 0:
            raise ModelError(f"eq. 1's output resistance must be positive, not {r_out(self):g} Ohm")

    def as_dict(self) -> dict:
        return asdict(self)


# ---------------------------------------------------------------- eq. 1

def v_open(p: Params) -> float:
    """No-load output, (N + 1) V_DD / (1 + beta) - V_m."""
    return (N + 1) * p.vdd / (1 + p.beta) - p.v_m


def r_out(p: Params, f: float | None = None) -> float:
    """Output resistance of eq. 1 at clock rate f: N / (f C (1 + beta)) + R_sw."""
    f = p.f if f is None else f
    return N / (f * p.c * (1 + p.beta)) + p.r_sw


def vout_open_loop(p: Params, i_out: float, c_load: float = math.inf) -> float:
    """Eq. 1: the output when every cycle pumps and i_out leaves VOUT. Eq. 1
    balances each transfer against the output at its end, the top of the
    sawtooth that a finite output cap c_load carries: its mean lies half a
    step, i_out / (2 f c_load), lower (the paper's output cap is large)."""
    if not c_load > 0:
        raise ModelError(f"the output cap must be positive, not {c_load!r}")
    return v_open(p) - i_out * r_out(p) - i_out / (2 * p.f * c_load)


def i_cycle(p: Params, v_out: float) -> float:
    """Eq. 1 solved for the current: what the pump delivers at v_out when
    every cycle pumps (A); each pumping cycle carries i_cycle / f."""
    i = (v_open(p) - v_out) / r_out(p)
    if i <= 0:
        raise ModelError(f"the pump cannot reach {v_out:.3f} V (open output {v_open(p):.3f} V)")
    return i


# ---------------------------------------------------------------- eq. 8

def boost_charge_vb(p: Params) -> float:
    """Charge that the BST drivers draw from V_B a pumping cycle (C): for each
    switch I_g / f = C_g V_B, of which beta_g / (1 + beta_g) (eq. 16) and
    alpha_g (eq. 15) are drawn."""
    return sum(cg * p.v_b * (bg / (1 + bg) + p.alpha_g) for cg, bg in zip(p.c_g, p.beta_g))


@dataclass(frozen=True)
class Currents:
    """Supply current split by its terms (A); total is what VDD gives."""

    storage: float  # (N + 1) I + (2N + 1) beta / (1 + beta) I
    bottom: float  # N alpha C V_DD f_e
    boost_caps: float  # 2 x the boost caps' charge from V_B, f_e
    clkgen_own: float  # q_clk f_e
    boost_own: float  # q_bst f_e
    fixed: float  # i_fix

    @property
    def total(self) -> float:
        return (self.storage + self.bottom + self.boost_caps + self.clkgen_own
                + self.boost_own + self.fixed)


def supply_current(p: Params, i_pump: float, f_e: float) -> Currents:
    """Eq. 8 with DR2's terms: the pump delivers i_pump (load and divider)
    at the effective clock rate f_e."""
    return Currents(
        storage=(N + 1) * i_pump + (2 * N + 1) * p.beta / (1 + p.beta) * i_pump,
        bottom=N * p.alpha * p.c * p.vdd * f_e,
        boost_caps=2 * boost_charge_vb(p) * f_e,
        clkgen_own=p.q_clk * f_e,
        boost_own=p.q_bst * f_e,
        fixed=p.i_fix,
    )


# ------------------------------------------------------- regulation, eq. 11

@dataclass(frozen=True)
class Operating:
    """The regulated macro at one load: rate, currents and efficiency."""

    v_out: float  # V
    i_load: float  # A
    i_div: float  # A
    f_e: float  # effective pumping rate (Hz)
    currents: Currents
    efficiency: float  # % (eq. 11: V_out I_load / (V_DD I_total))


def regulated(p: Params, i_load: float, v_reg: float) -> Operating:
    """The macro regulating v_reg into i_load by skipping cycles."""
    if not (math.isfinite(i_load) and i_load > 0):
        raise ModelError(f"load current must be positive, not {i_load!r}")
    i_div = p.g_div * v_reg
    i_pump = i_load + i_div
    i_cyc = i_cycle(p, v_reg)
    if i_pump > i_cyc:
        raise ModelError(f"{i_pump * 1e6:.1f} uA is more than the pump gives at "
                         f"{v_reg:.3f} V ({i_cyc * 1e6:.1f} uA): out of regulation")
    f_e = p.f * i_pump / i_cyc
    cur = supply_current(p, i_pump, f_e)
    eff = 100.0 * v_reg * i_load / (p.vdd * cur.total)
    return Operating(v_reg, i_load, i_div, f_e, cur, eff)


def efficiency_open_loop(p: Params, i_load: float) -> float:
    """Eq. 12 (%): every cycle pumps, the output from eq. 1."""
    i_pump_guess = i_load
    v = vout_open_loop(p, i_pump_guess)
    for _ in range(50):  # the divider's current depends on the output
        v = vout_open_loop(p, i_load + p.g_div * v)
    cur = supply_current(p, i_load + p.g_div * v, p.f)
    return 100.0 * v * i_load / (p.vdd * cur.total)


def at_supply(p: Params, vdd: float) -> Params:
    """The parameters moved to another supply, for the model's curves: the
    boost rail (a doubler) and the charges of the clock generator, the boost
    block and the fixed currents scale with VDD (charges C V, currents C V f);
    capacitances, ratios, V_m and R_sw stay as fitted. A first-order law
    (the transistors' speed is not in it), named as such beside every curve."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ModelError(f"supply must be a positive number, not {vdd!r}")
    s = vdd / p.vdd
    return Params(**{**p.as_dict(), "vdd": vdd, "v_b": p.v_b * s, "q_clk": p.q_clk * s,
                     "q_bst": p.q_bst * s, "i_fix": p.i_fix * s})


# ------------------------------------------------------------------ ripple

def ripple(p: Params, i_load: float, v_reg: float, c_load: float,
           cycles: int = 400, steps: int = 20) -> float:
    """Peak-to-peak output ripple in regulation (V), from the skip loop.

    The comparator samples VOUT at each rising edge (k T) and asks for a cycle
    when VOUT is below v_reg; that cycle is the next one (k + 1) and delivers
    i_cycle(VOUT) / f into VOUT during its second half, when S5 conducts. The
    load and the divider draw i_load + g_div VOUT all the time. Each cycle is
    cut into `steps` steps; the first half of the run settles and the second
    half is measured."""
    if c_load <= 0 or cycles < 20 or steps < 2 or steps % 2:
        raise ModelError("ripple needs c_load > 0, 20 cycles or more and an even step count")
    dt = 1.0 / (p.f * steps)
    v = v_reg
    pump_next = False
    lo, hi = math.inf, -math.inf
    for k in range(cycles):
        pumping, pump_next = pump_next, v < v_reg  # decision at this edge
        q_cyc = i_cycle(p, min(v, v_open(p) - 1e-6)) / p.f if pumping else 0.0
        for s in range(steps):
            i_in = q_cyc / (dt * steps / 2) if s >= steps // 2 else 0.0
            v += (i_in - i_load - p.g_div * v) * dt / c_load
            if k >= cycles // 2:
                lo, hi = min(lo, v), max(hi, v)
    return hi - lo
