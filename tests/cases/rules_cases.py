"""Writes the tiny GDS cases of tests/test_rules.py (python3 tests/cases/rules_cases.py DIR).
Each case is a list of (GDS layer, box in um) in one top cell, TOP."""
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)

# a substrate tie: p+ active with one contact, x -1..0, y 0..2
TIE = [(ACTIV, (-1, 0, 0, 2)), (PSD, (-1.1, -0.1, 0.1, 2.1)), (CONT, (-0.58, 0.92, -0.42, 1.08))]


def nplus(x1, x2):
    return (ACTIV, (x1, 0, x2, 2))


def lines(layer, w, length, space, w2=None, shift=0.0):
    """Two parallel horizontal lines: w x length, then w2 x length above at space."""
    w2 = w if w2 is None else w2
    return [(layer, (0, 0, length, w)), (layer, (shift, w + space, shift + length, w + space + w2))]


CASES = {
    # LU.b: worst distance 12 um (the far edge of the N+ box), within 20 um
    "lu_pass": TIE + [nplus(10, 12)],
    # LU.b: worst distance 32 um, beyond 20 um
    "lu_fail": TIE + [nplus(30, 32)],
    # LU.b: two N+ boxes, 9 um and 15 um away, in both orders (right/left of the tie)
    "lu_two_a": TIE + [nplus(8, 9), nplus(-16, -15)],
    "lu_two_b": TIE + [nplus(-10, -9), nplus(14, 15)],
    # LU.b: N+ inside an n-well is an n-well tie, not judged
    "lu_in_well": TIE + [nplus(30, 32), (NWELL, (29, -1, 33, 3))],
    # LU.b: a p+ box inside an n-well ties no substrate
    "lu_tie_in_well": TIE + [nplus(10, 12), (NWELL, (-2, -1, 1, 3))],
    # Metal2 lines 1 um wide, 5 um run
    "m2_pass": lines(M2, 1.0, 5.0, 0.30),
    "m2_fail": lines(M2, 1.0, 5.0, 0.22),
    "m2_narrow": lines(M2, 0.3, 5.0, 0.22),          # not wide: 0.21 um applies
    "m2_short_run": lines(M2, 1.0, 5.0, 0.22, shift=4.2),  # run 0.8 um
    # one wide line between neighbours at 0.23 um (below) and 0.22 um (above), both orders
    "m2_order_a": [(M2, (0, 0, 5, 1)), (M2, (0, -0.23 - 0.3, 5, -0.23)), (M2, (0, 1.22, 5, 1.52))],
    "m2_order_b": [(M2, (0, 0, 5, 1)), (M2, (0, -0.22 - 0.3, 5, -0.22)), (M2, (0, 1.23, 5, 1.53))],
    # Metal3 lines 12 um wide, 20 um run: 0.6 um applies
    "m3_wide_fail": lines(M3, 12.0, 20.0, 0.5),
    "m3_wide_pass": lines(M3, 12.0, 20.0, 0.7),
    # Metal1 lines 0.4 um wide
    "m1_fail": lines(M1, 0.4, 5.0, 0.2),
    "m1_pass": lines(M1, 0.4, 5.0, 0.25),
    # TopMetal2 lines 6 um wide, 60 um run: 5 um applies
    "tm2_fail": lines(TM2, 6.0, 60.0, 4.0),
    "tm2_pass": lines(TM2, 6.0, 60.0, 6.0),
}


def write(name, path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    for ld, b in CASES[name]:
        top.shapes(ly.layer(*ld)).insert(db.DBox(*b))
    ly.write(path)


if __name__ == "__main__":
    for n in CASES:
        write(n, "%s/rules_%s.gds" % (sys.argv[1], n))
