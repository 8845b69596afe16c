#!/usr/bin/env python3
"""Own measures of two IHP SG13G2 layout rules on a GDS (specification, section "The
product"), beside the kit's DRC deck:

  LU.b   every part of N+ active outside an n-well lies within 20 um of a substrate tie
         (p+ active outside any n-well, with contacts). Prints the worst distance.
  wide   the space beside a wide line: Metal1 wider than 0.3 um, 0.22 um; Metal2 to
         Metal5 wider than 0.39 um, 0.24 um; both over a parallel run above 1 um, and
         0.6 um where width and run pass 10 um; TopMetal2 wider than 5 um over a run
         above 50 um, 5 um. Prints the violation count and the least space found beside
         a wide line, per layer and rule.

    python3 tools/rules.py build/gds/pump_core.gds [--top CELL]

Exit status: 0 when every rule holds, 1 on a violation, 2 when the input can't be read.
Layer numbers are the kit's (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).
"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD, NWELL, CONT = (1, 0), (14, 0), (7, 0), (31, 0), (6, 0)
LU_B = 20.0  # um

# (layer name, GDS layer, [(width above, run above, least space), ...]) in um
WIDE = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


class InputError(Exception):
    pass


def load(path, top_name=None):
    """The layout and its top cell; InputError when the file can't be read."""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError for missing or garbled files
        raise InputError("can't read %s: %s" % (path, str(e).splitlines()[0]))
    if top_name:
        top = ly.cell(top_name)
        if top is None:
            raise InputError("no cell %s in %s" % (top_name, path))
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise InputError("%s has %d top cells; name one with --top" % (path, len(tops)))
        top = tops[0]
    return ly, top


def region(ly, top, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def disc(r_dbu, n=64):
    """A polygon inscribed in a circle of radius r: a distance measured with it errs
    high by at most 1 - cos(pi/n), 0.12 %."""
    pts = [db.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                    round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return db.Polygon(pts)


def latchup(ly, top):
    """LU.b: (number of N+ regions outside n-wells, worst distance in um or None when
    there is no N+, math.inf when there is N+ but no tie, regions beyond LU_B)."""
    act, psd, nsd = region(ly, top, ACTIV), region(ly, top, PSD), region(ly, top, NSD)
    nwell, cont = region(ly, top, NWELL), region(ly, top, CONT)
    nplus = ((act - psd) + (act & nsd)) - nwell
    nplus.merge()
    ties = ((act & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0, None, 0
    n = nplus.count()
    if ties.is_empty():
        return n, math.inf, n

    def uncovered(d_dbu):
        return nplus - ties.minkowski_sum(disc(d_dbu)) if d_dbu > 0 else nplus - ties

    bb = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.hypot(bb.width(), bb.height())) + 1
    if uncovered(lo).is_empty():
        hi = 0
    while hi - lo > 1:          # smallest d (dbu) whose disc around the ties covers N+
        mid = (lo + hi) // 2
        if uncovered(mid).is_empty():
            hi = mid
        else:
            lo = mid
    far = nplus.interacting(uncovered(round(LU_B / ly.dbu))).count()
    return n, hi * ly.dbu, far


def wide_space(ly, top, ld, width, run, space):
    """(violations, least space in um beside a line wider than width over a parallel
    run above run, or None when no such pair lies within 4 x space)."""
    metal = region(ly, top, ld)
    half = round(width / 2 / ly.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    def pairs(d):
        # not shielded: a wide part's own edges lie on its line's edges and would hide
        # every pair; a pair seen from both sides makes one merged marker
        return metal.separation_check(wide, round(d / ly.dbu), False, db.Metrics.Euclidian,
                                      None, round(run / ly.dbu) + 1, None, False)

    markers = pairs(space).polygons(1)
    markers.merge()
    bad = markers.count()
    near = [ep.distance() for ep in pairs(4 * space).each()]
    return bad, (min(near) * ly.dbu if near else None)


def check(path, top_name=None, out=sys.stdout):
    """Measure both rules and print the figures; returns the number of violations."""
    ly, top = load(path, top_name)
    print("rules: %s, top cell %s" % (path, top.name), file=out)
    fails = 0
    n, worst, far = latchup(ly, top)
    if worst is None:
        print("LU.b: no N+ active outside an n-well (limit %g um)" % LU_B, file=out)
    else:
        print("LU.b: %d N+ regions outside n-wells, worst distance to a substrate tie "
              "%.2f um (limit %g um), %d beyond" % (n, worst, LU_B, far), file=out)
        fails += far
    for name, ld, rules in WIDE:
        for width, run, space in rules:
            bad, least = wide_space(ly, top, ld, width, run, space)
            shown = "none within %g um" % (4 * space) if least is None else "%.3f um" % least
            print("wide %-9s width > %g um, run > %g um: space >= %g um: %d violations, "
                  "least space %s" % (name, width, run, space, bad, shown), file=out)
            fails += bad
    print("rules: %s" % ("PASS" if fails == 0 else "FAIL (%d violations)" % fails), file=out)
    return fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the only top cell)")
    a = ap.parse_args(argv)
    try:
        return 1 if check(a.gds, a.top) else 0
    except InputError as e:
        print("rules: " + str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
