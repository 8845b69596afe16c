"""Figures of the controller's flow run: worst slacks and routing violations.

Reads what flow/run_ctrl.sh leaves in build/flow:
  - one OpenSTA report per Liberty corner (flow/sta_corner.tcl's output):
    a line "corner = NAME", then "worst slack max X" (setup, recovery and
    the clock gate's setup) and "worst slack min X" (hold);
  - the detailed router's log (5_2_route.log): the last
    "[INFO DRT-0199]   Number of violations = N." before
    "[INFO DRT-0198] Complete detail routing.";
  - the router's violation report (5_route_drc.rpt): one
    "violation type:" block per violation, empty when there are none.

A corner's report that lists a max slew, capacitance or fanout violator, or
an unconstrained endpoint other than those the SDC leaves out on purpose
(ALLOWED_UNCONSTRAINED), is an error too.

Prints, each on its own line, setup_slack, hold_slack (worst over the
corners, ns) and route_violations as "name = value", after a plain line per
corner. Any missing file, missing line or unparsed number raises
ReportError; the command then exits with status 1 and prints no figure.

    python3 flow/flow_report.py --sta slow=build/flow/sta_slow.rpt \\
        --sta fast=build/flow/sta_fast.rpt --drt-log LOG --drt-rpt RPT
"""

import argparse
import math
import re
import sys

# OpenSTA prints an unconstrained design's worst slack as 1e30 or INF.
_UNCONSTRAINED = 1e29

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CORNER_RE = re.compile(r"^corner = (\S+)\s*$", re.M)
_SLACK_RE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
_DRT_COUNT_RE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
_DRT_DONE = "[INFO DRT-0198] Complete detail routing."
_DRT_VIOL_RE = re.compile(r"^[ \t]*violation type:", re.M)


# report_check_types -violators prints a section only when a pin breaks the
# Liberty's or the SDC's limit.
_DRV_RE = re.compile(r"^\s*(max slew|max capacitance|max fanout)\b", re.M | re.I)
# check_setup -verbose lists the endpoints that no constraint reaches. The SDC
# leaves these out of timing on purpose (flow/ctrl/constraint.sdc): clkg, the
# gated clock itself; t[3:0], the held trim code; the trim latches' D pins,
# the static TRIM inputs. Any other is a constraint missing.
_UNCONSTRAINED_HEAD = re.compile(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.\s*$", re.M)
ALLOWED_UNCONSTRAINED = frozenset(
    ["clkg"] + [f"t[{i}]" for i in range(4)] + [f"g_trim[{i}].u_t/D" for i in range(4)])


class ReportError(Exception):
    """A report is missing, incomplete or holds a number that can't be read."""


def _number(text, what):
    if not re.fullmatch(_NUMBER, text):
        raise ReportError(f"{what}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: not finite: {text!r}")
    return value


def read_text(path, what):
    """The file's text; a missing or unreadable file raises ReportError."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as err:
        raise ReportError(f"{what}: cannot read {path}: {err.strerror}") from None


def parse_sta(text, corner):
    """(setup, hold) worst slacks in ns from one corner's OpenSTA report.

    The report must name the expected corner and hold each worst slack line
    exactly once; an unconstrained figure (1e30, INF) is an error.
    """
    corners = _CORNER_RE.findall(text)
    if corners != [corner]:
        raise ReportError(f"STA report of corner {corner}: names corners {corners or 'none'}")
    drv = _DRV_RE.findall(text)
    if drv:
        raise ReportError(f"STA report of corner {corner}: {', '.join(sorted(set(drv)))} "
                          "violators (report_check_types)")
    head = _UNCONSTRAINED_HEAD.search(text)
    if head:
        names = text[head.end():].lstrip("\n").splitlines()[:int(head.group(1))]
        extra = sorted({n.strip() for n in names} - ALLOWED_UNCONSTRAINED)
        if extra:
            raise ReportError(f"STA report of corner {corner}: unconstrained endpoints "
                              f"beyond the SDC's own: {', '.join(extra)}")
    found = {"max": [], "min": []}
    for kind, value in _SLACK_RE.findall(text):
        found[kind].append(value)
    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        values = found[kind]
        if len(values) != 1:
            raise ReportError(
                f"STA report of corner {corner}: {len(values)} 'worst slack {kind}' lines, expected 1")
        value = _number(values[0], f"STA report of corner {corner}, {name} slack")
        if abs(value) >= _UNCONSTRAINED:
            raise ReportError(
                f"STA report of corner {corner}: {name} slack {values[0]} (nothing constrained)")
        slacks[name] = value
    return slacks["setup"], slacks["hold"]


def worst(per_corner):
    """The least value and its corner from {corner: value}; empty is an error."""
    if not per_corner:
        raise ReportError("no corner to take the worst of")
    corner = min(per_corner, key=lambda c: per_corner[c])
    return per_corner[corner], corner


def parse_drt(log_text, rpt_text):
    """Detailed-routing violations left at the end of routing.

    The log's last count before the completion line, checked against the
    number of violation blocks in the router's report.
    """
    done = log_text.rfind(_DRT_DONE)
    if done < 0:
        raise ReportError("detailed-routing log: no 'Complete detail routing' line")
    counts = _DRT_COUNT_RE.findall(log_text[:done])
    if not counts:
        raise ReportError("detailed-routing log: no 'Number of violations' line")
    text = counts[-1]
    if not text.isdigit():
        raise ReportError(f"detailed-routing log: count is not a whole number: {text!r}")
    count = int(text)
    blocks = len(_DRT_VIOL_RE.findall(rpt_text))
    if blocks == 0 and rpt_text.strip():
        raise ReportError("detailed-routing report: text but no 'violation type:' block")
    if blocks != count:
        raise ReportError(
            f"detailed-routing report has {blocks} violations, its log {count}")
    return count


def figures(sta_texts, log_text, rpt_text):
    """The printed lines: each corner's slacks, then the three figures."""
    setups, holds, lines = {}, {}, []
    for corner, text in sta_texts.items():
        setups[corner], holds[corner] = parse_sta(text, corner)
        lines.append(f"corner {corner}: setup slack {setups[corner]:.4f} ns, "
                     f"hold slack {holds[corner]:.4f} ns")
    setup, setup_corner = worst(setups)
    hold, hold_corner = worst(holds)
    violations = parse_drt(log_text, rpt_text)
    lines.append(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    lines.append(f"setup_slack = {setup:.4f}")
    lines.append(f"hold_slack = {hold:.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


def _corner_file(arg):
    corner, sep, path = arg.partition("=")
    if not sep or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {arg!r}")
    return corner, path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sta", type=_corner_file, action="append", required=True,
                    metavar="CORNER=FILE", help="one corner's OpenSTA report (repeat)")
    ap.add_argument("--drt-log", required=True, help="the detailed router's log")
    ap.add_argument("--drt-rpt", required=True, help="the detailed router's violation report")
    args = ap.parse_args(argv)
    try:
        corners = [c for c, _ in args.sta]
        if len(set(corners)) != len(corners):
            raise ReportError(f"a corner is given twice: {corners}")
        sta_texts = {c: read_text(p, f"STA report of corner {c}") for c, p in args.sta}
        lines = figures(sta_texts,
                        read_text(args.drt_log, "detailed-routing log"),
                        read_text(args.drt_rpt, "detailed-routing report"))
    except ReportError as err:
        print(f"flow_report: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
