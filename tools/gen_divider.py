#!/usr/bin/env python3
"""Writes circuits/divider.sp, the trim divider (a regular netlist, typed out here).

The string is rppd. The kit's model (r3_cmc) gives a body of RSH l / (w + 12 nm)
and two heads (contacts) of 35 Ohm um / w each, with different corners and
temperature terms: the body follows rsh (260 Ohm/sq at tt, 286 at wcs, 234 at bcs,
+170 ppm/K), the heads do not (-950 ppm/K). Fitted from DC runs of the kit's rppd,
w = 0.5 to 4 um, l = 5 to 200 um (all 24 within 0.002 %):
    R(w, l) = RSH l / (w + DW) + R_HEADS_W / w     RSH 260, DW 0.012 um, R_HEADS_W 70 Ohm um
                                                     (wcs, 100 C: 290.2 and 65.1)
A resistor's head to body ratio is R_HEADS_W / (RSH K), K = l w / (w + DW). Over
the corners the heads move against the body (by -17 % at wcs, 100 C, +15 % at bcs,
0 C), so a tap fraction drifts by that factor times the difference between the
head share of the string below the tap and that of the whole string. Every tap
would hold if every rppd had one K (the previous string, 128 rppd at K = 20 um);
this one keeps few devices instead: long units below and above the taps (head
share 0.13 and 0.17 %) and tap segments at K_SEG = 30 um (0.90 %), whose share
enters the taps' sums only through their 3.8 % of the string; the number of top
units then puts the whole string's share in the middle of the taps' span (see
N_TOP). At one K, R = (RSH K + R_HEADS_W) / w: the width alone sets a segment's
value, the length trims it to the grid.
Tap c (code c = 0..15) sits at the fraction
    f_c = 0.2 / (1 + (c - 8) * 0.0125)    of the string from VSS,
so that with FB = 0.6 V the output is 3.0 V x (1 + (c - 8) x 1.25 %) (the
architecture, section Regulation and trim). Usage: gen_divider.py [OUT]
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

R_TOTAL = 1.2e6      # Ohm: 2.5 uA at 3.0 V
RSH = 260.0          # Ohm/sq, rppd body at tt (fit above)
DW = 0.012           # um, the body's width over the drawn w (fit above)
R_HEADS_W = 70.0     # Ohm um, the two heads of one rppd times its w (fit above)
N_BOTTOM = 2         # long units from VSS to tap 15 (about 217 um, K 212 um, heads
                     # 0.13 % of the body)
N_TOP = 11           # long units from tap 0 to VOUT (about 167 um, K 163 um, heads
                     # 0.17 %): a little above the bottom's share, so that the whole
                     # string's sits mid-way between tap 15's (the bottom alone) and
                     # tap 0's (the bottom and the 0.90 % segments). By the law at the
                     # six corners, worst tap: 8 units 0.019 %, 10 0.014 %, 11 0.012 %,
                     # 12 0.012 %
K_SEG = 30.0         # um, l w / (w + DW) of the tap segments: 2.15 to 3.06 x 30.1 um,
                     # heads 0.90 % of the body. By the law, worst tap over the six
                     # corners: K 6 um (0.5 um wide, 5 to 7 um long, 8 top units)
                     # 0.09 %, 20 um 0.021 %, 30 um 0.012 %, 40 um 0.008 %, 80 um
                     # 0.006 %. The area
                     # goes with K^2 (15 segments: 530, 1170, 2080, 8280 um2) and so
                     # does their capacitance to the substrate (66, 135, 225 fF at 20,
                     # 30, 40 um), which lags the low taps behind the feed-forward tap:
                     # FB's step at code 15, caps on tap 2, read -7.4 % at 40 um
                     # against -5.5 % at 30 um (see FF_TAP)
W_UNIT = 0.5         # um, units of the bottom and top sections
GRID = 0.005         # um, drawing grid
STEP = 0.0125
C_TOP = 1.0e-12      # F, feed-forward across the top section (swamps its ~0.2 pF
                     # of distributed rppd capacitance)
CAP_DENSITY = 1.5e-15  # F/um2, cap_cmim
FF_TAP = 2           # the tap that the feed-forward caps hold. The taps below it follow
                     # through the tap section into its own and the tree's capacitance,
                     # the taps above it through the current of the top section, which
                     # its own distributed RC delays. FB's step at 23 ns at ss_cold,
                     # VOUT set for FB = 0.6 V at codes 0, 8 and 15 (own deck), caps on
                     # tap 2: -0.9, -0.6, -5.5 % (on tap 3, C_TAPS 0.42 pF: -3.3, -0.3,
                     # -4.4 %). Segments of K 40 um on tap 2: +0.6, -1.0, -7.4 %; on tap 5
                     # -4.5, +2.7, -0.5 %; on tap 8 -10.8, +2.9, +2.4 %. The string of
                     # K 20 um (segments of 66 fF) read -1.8, -0.3, -4.1 % on tap 2
C_TAPS = 0.54e-12    # F: C_bot is the ideal R ratio less the capacitance that the taps
                     # carry (the string's own to the substrate, the tap segments' 0.13 pF
                     # among it, the tree's junctions and wells, FB's comparator gates of
                     # about 80 fF). The divider bench (FB's step at 23 ns at code 8):
                     # 0.54 pF +0.41 % at tt, +0.31 % at ff_hot, -0.59 % at ss_cold (own
                     # deck); with segments of K 40 um, 0.54 pF read -1.4 % at tt and
                     # -2.9 % at ss_cold, 0.78 pF +0.7 % and -1.0 %
TG_WN = 0.3          # um, tree NMOS: off at the 0.6 V taps at ss_cold (0.95 MOhm at 1 um,
                     # DC run of one device); it carries FB only below about 0.45 V, in
                     # start-up. Narrow, as its junction to VSS loads the taps
TG_WP = 2.0          # um, tree PMOS, the device that conducts at 0.6 V at ss_cold:
                     # 48 kOhm at 1 um with its well on VDD, 19 kOhm with its well on
                     # the mux's output (DC run of one device). Well on the output and
                     # 2 um: about 9 kOhm a gate, at every level, so FB's ~100 fF
                     # settles behind the tap's 20 to 40 kOhm. Divider bench, ss_cold,
                     # caps on tap 0 with C_bot 6 % under the ideal ratio: wells on VDD,
                     # 0.5 um, -34 %; wells on the outputs, 0.5 um, -7.4 %; 1 um, -3.4 %;
                     # 2 um, -2.2 %
WELL_AREA_CAP = 0.07   # fF/um2, n-well to substrate (kit: the deep n-well diode's
WELL_SIDE_CAP = 0.47   # fF/um of well edge       zero-bias figures; none given for n-well)


def well_cap(wp: float) -> float:
    """fF: the n-well of one mux's PMOS pair, (wp + 1 um) x 3 um (the shared middle
    diffusion, the 0.31 um enclosure and an n+ well tap), until the block is drawn."""
    x, y = wp + 1.0, 3.0
    return WELL_AREA_CAP * x * y + WELL_SIDE_CAP * 2 * (x + y)


def tap_fraction(code: int) -> float:
    return 0.2 / (1 + (code - 8) * STEP)


def r_of(w: float, l: float) -> float:
    """Ohm, one rppd by the fitted law (tt)."""
    return RSH * l / (w + DW) + R_HEADS_W / w


def k_of(w: float, l: float) -> float:
    """um, l w / (w + DW): equal K, equal head to body ratio."""
    return l * w / (w + DW)


def head_pct(k: float) -> float:
    """%, the heads of an rppd of this K against its body (tt)."""
    return R_HEADS_W / (RSH * k) * 100


def on_grid(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def length_for(r: float, w: float) -> float:
    """Length in um, on the grid, of an rppd of width w and resistance r."""
    length = (r - R_HEADS_W / w) * (w + DW) / RSH
    if length < 0.5:
        raise ValueError(f"rppd of {r:.0f} Ohm at w = {w} um is shorter than 0.5 um")
    return on_grid(length)


def side(cap: float) -> float:
    """Side in um of a square cap_cmim of this capacitance (area term only)."""
    return round((cap / CAP_DENSITY) ** 0.5, 2)


def series(out, prefix: str, low: str, high: str, n: int, length: float,
           last: float | None = None) -> None:
    """n rppd units (W_UNIT) in series from node low up to node high, all of this
    length but the last, which may be trimmed by a grid step or two."""
    prev = low
    for k in range(n):
        node = high if k == n - 1 else f"{prefix}{k}"
        lk = last if (k == n - 1 and last is not None) else length
        out(f"X{prefix}{k} {node} {prev} VSS rppd w={W_UNIT:g}u l={lk:g}u")
        prev = node


def netlist() -> str:
    x = [tap_fraction(c) * R_TOTAL for c in range(16)]  # Ohm from VSS, tap c
    lines = []
    out = lines.append
    out("* divider: rppd string of ratio 5 at code 8 with 16 trim taps, a binary tree")
    out("* of lv transmission gates that puts the selected tap on FB, and feed-forward")
    out(f"* MIM caps on tap {FF_TAP}. GENERATED by tools/gen_divider.py; do not edit, change the script.")
    out("* Tap c sits at 0.2 / (1 + (c - 8) x 0.0125) of the string from VSS: code 0 is")
    out("* the highest tap (0.2222), code 15 the lowest (0.1839). T0 is the LSB.")
    out("*")
    out("* Ports: VOUT FB T0 T1 T2 T3 VDD VSS")
    out(".subckt divider VOUT FB T0 T1 T2 T3 VDD VSS")
    out(f"* String: {R_TOTAL/1e6:.1f} MOhm (2.5 uA at 3.0 V) of rppd; bodies on VSS. Long units of")
    out(f"* w = {W_UNIT:g} um below and above the taps, tap segments of K = {K_SEG:g} um.")
    out("* A rppd's heads (contacts) are 70 Ohm um / (260 Ohm/sq x K) of its body,")
    out("* K = l w / (w + 12 nm); heads and body have different corners and temperature")
    out("* terms, so the tap fractions hold if the head share below each tap is the")
    out("* whole string's (the law, its fit and the choice: tools/gen_divider.py).")
    # bottom, VSS .. TAP15: N_BOTTOM units, the last trimmed to put tap 15 on its
    # fraction
    lb = length_for(x[15] / N_BOTTOM, W_UNIT)
    lb_last = length_for(x[15] - (N_BOTTOM - 1) * r_of(W_UNIT, lb), W_UNIT)
    kb = k_of(W_UNIT, lb)
    out(f"* bottom, VSS to tap 15: {N_BOTTOM} units of {r_of(W_UNIT, lb)/1e3:.2f} kOhm (K {kb:.0f} um, heads")
    out(f"* {head_pct(kb):.2f} %), the last {lb_last - lb:+.3f} um to put tap 15 on its fraction")
    series(out, "RB", "VSS", "TAP15", N_BOTTOM, lb, lb_last)
    out(f"* tap segments, tap c+1 to tap c, K = {K_SEG:g} um (heads {head_pct(K_SEG):.2f} %): the width sets")
    out("* the value, the length then trims it to the grid")
    built = {15: (N_BOTTOM - 1) * r_of(W_UNIT, lb) + r_of(W_UNIT, lb_last)}
    ks = []
    for c in range(14, -1, -1):
        want = x[c] - built[c + 1]
        ws = on_grid((RSH * K_SEG + R_HEADS_W) / want)
        ls = length_for(want, ws)
        ks.append(k_of(ws, ls))
        built[c] = built[c + 1] + r_of(ws, ls)
        out(f"XRS{c} TAP{c} TAP{c+1} VSS rppd w={ws:g}u l={ls:g}u")
    # top, TAP0 .. VOUT: from tap 0's built value, so tap 0 lands on its fraction
    r_top = built[0] / tap_fraction(0) - built[0]
    lt = length_for(r_top / N_TOP, W_UNIT)
    kt = k_of(W_UNIT, lt)
    total = built[0] + N_TOP * r_of(W_UNIT, lt)
    out(f"* top, tap 0 to VOUT: {N_TOP} units of {r_of(W_UNIT, lt)/1e3:.2f} kOhm (K {kt:.0f} um, heads {head_pct(kt):.2f} %):")
    out("* their number puts the whole string's head share mid-way between tap 15's")
    out("* and tap 0's")
    series(out, "RT", "TAP0", "VOUT", N_TOP, lt)
    worst = max(abs(built[c] / total / tap_fraction(c) - 1) for c in range(16))
    out(f"* String {total/1e6:.4f} MOhm, {N_BOTTOM + 15 + N_TOP} rppd. On the {GRID*1e3:.0f} nm grid the taps lie within")
    out(f"* {worst*100:.4f} % of their fractions (by the law, at tt); segment K {min(ks):.3f} to {max(ks):.3f} um.")
    # feed-forward caps: C_top R_top = C_bot R_bot keeps the tap FF_TAP, and every node
    # of the purely resistive string between VSS and it, a scaled copy of VOUT at any
    # frequency
    c_ideal = C_TOP * (total - built[FF_TAP]) / built[FF_TAP]
    c_bot = c_ideal - C_TAPS
    st, sb = side(C_TOP), side(c_bot)
    out(f"* Feed-forward on tap {FF_TAP}: C_top x R_top = C_bot x R_bot, less the {C_TAPS*1e12:.2f} pF")
    out("* that the taps carry (the string's own capacitance to the substrate, the")
    out("* tree's junctions and wells, FB's comparator gates), so the tap follows VOUT")
    out("* at the clock rate (the string's distributed RC is about 27 ns). The taps")
    out("* below it follow through the tap section, those above it through the top")
    out(f"* section's current, which that section's own RC delays: tap {FF_TAP} balances the")
    out("* two lags over the codes (FB's step at ss_cold at codes 0, 8, 15: see FF_TAP).")
    out(f"* C_top {C_TOP*1e12:.2f} pF, C_bot {c_bot*1e12:.2f} pF (ideal {c_ideal*1e12:.2f} pF); bottom plates on the")
    out(f"* low side, so their parasitic sits on TAP{FF_TAP} and VSS.")
    out(f"XCT VOUT TAP{FF_TAP} cap_cmim w={st:g}u l={st:g}u")
    out(f"XCB TAP{FF_TAP} VSS cap_cmim w={sb:g}u l={sb:g}u")
    out("* Tree: four levels of transmission gates, no DC current. At the 0.6 V taps")
    out("* at ss_cold (1.08 V, 0 C) the NMOS is off and the PMOS alone conducts; each")
    out("* mux's PMOS pair sits in its own n-well tied to the mux's output, which")
    out("* takes the body effect off (48 -> 19 kOhm at 1 um) and puts the source")
    out("* junction across the switch, not to a rail. A well sits at most the tap")
    out("* section's span (0.12 V at 3.0 V) below a diffusion: no junction opens.")
    out(f"* PMOS {TG_WP:g} um: about 9 kOhm a gate at ss_cold, so FB's ~100 fF settles")
    out("* behind the tap's 20 to 40 kOhm within the half clock period.")
    out(f"* NMOS {TG_WN:g} um: carries FB below about 0.45 V (start-up); narrow, as its")
    out("* junction to VSS loads the taps.")
    out("* Complements of the code bits, minimum inverters:")
    for b in range(4):
        out(f"XIN{b} TB{b} T{b} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
        out(f"XIP{b} TB{b} T{b} VDD VDD sg13_lv_pmos w=0.5u l=0.13u")

    def mux(name, a, b, y, bit):
        # y = a when T<bit> = 0, b when T<bit> = 1; the PMOS pair's well on y
        out(f"XN{name}A {y} TB{bit} {a} VSS sg13_lv_nmos w={TG_WN:g}u l=0.13u")
        out(f"XP{name}A {y} T{bit} {a} {y} sg13_lv_pmos w={TG_WP:g}u l=0.13u")
        out(f"XN{name}B {y} T{bit} {b} VSS sg13_lv_nmos w={TG_WN:g}u l=0.13u")
        out(f"XP{name}B {y} TB{bit} {b} {y} sg13_lv_pmos w={TG_WP:g}u l=0.13u")
        out(f"CW{name} {y} VSS {well_cap(TG_WP):.1f}f")

    level = [f"TAP{c}" for c in range(16)]
    for bit in range(4):
        out(f"* level {bit}: T{bit} picks the odd member of each pair")
        nxt = []
        for k in range(len(level) // 2):
            y = "FB" if len(level) == 2 else f"M{bit}_{k}"
            mux(f"{bit}_{k}", level[2 * k], level[2 * k + 1], y, bit)
            nxt.append(y)
        level = nxt
    out("* Estimated loads until the block is drawn: CW* each mux's n-well to the")
    out(f"* substrate ({well_cap(TG_WP):.1f} fF, see the generator), CWFB FB's route to the comparator")
    out("CWFB FB VSS 10f")
    out(".ends divider")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="Write the divider's netlist.")
    ap.add_argument("out", nargs="?", type=Path,
                    default=Path(__file__).resolve().parents[1] / "circuits" / "divider.sp",
                    help="netlist to write (default circuits/divider.sp)")
    args = ap.parse_args(argv[1:])
    if args.out.suffix != ".sp":
        ap.error(f"{args.out}: the netlist's name must end in .sp")
    args.out.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
