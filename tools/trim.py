#!/usr/bin/env python3
"""The gaterail trim procedure (the architecture, section "Regulation and trim").

Code c selects the divider tap that gives Vout = Vmid x (1 + (c - 8) x 1.25 %),
where Vmid is the output at the mid code 8. One untrimmed mean output Vm,
measured at code 8 at 1.2 V and 27 C, therefore asks for

    c = 8 + round((3.0 / Vm - 1) / 0.0125)

(rounded half up). A low output needs a higher code. The reach is
2.76 V .. 3.33 V, which maps onto codes 15 .. 0; a measurement outside it, a
missing one or one that is not a finite number is refused, so the code lies in
0..15 by construction.

Command line:
    trim.py VALUE        prints "code = N"
    trim.py -f FILE      reads the line "vout_mean = <number>" of a bench log
                         ('-' for standard input), prints "code = N"
A refusal exits with status 1 and its message on standard error.
"""

from __future__ import annotations

import math
import re
import sys

V_TARGET = 3.0  # V, the rail
STEP = 0.0125  # relative output step per code (1.25 %)
MID_CODE = 8  # the untrimmed code
CODE_MAX = 15  # 4-bit code
V_MIN = 2.76  # V, lowest untrimmed output the trim can reach (code 15)
V_MAX = 3.33  # V, highest untrimmed output the trim can reach (code 0)


class TrimError(ValueError):
    """A measurement the trim procedure refuses; the message says why."""


def trim_code(v_measured) -> int:
    """Return the trim code for an untrimmed mean output (V) measured at code 8."""
    if v_measured is None or (isinstance(v_measured, str) and not v_measured.strip()):
        raise TrimError("no measurement given")
    if isinstance(v_measured, bool):
        raise TrimError(f"measurement {v_measured!r} is not a number")
    try:
        v = float(v_measured)
    except (TypeError, ValueError):
        raise TrimError(f"measurement {v_measured!r} is not a number") from None
    if not math.isfinite(v):
        raise TrimError(f"measurement {v_measured!r} is not a finite number")
    if not V_MIN <= v <= V_MAX:
        raise TrimError(
            f"measurement {v:g} V is outside the trim reach {V_MIN:g} V .. {V_MAX:g} V")
    steps = (V_TARGET / v - 1.0) / STEP
    code = MID_CODE + math.floor(steps + 0.5)  # round half up
    # The reach is chosen so this holds; a failure here is a wrong constant.
    assert 0 <= code <= CODE_MAX, code
    return code


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text: str, name: str) -> float:
    """Return the number on the one line "<name> = <number>" of a bench's output."""
    if text is None:
        raise TrimError("no bench output given")
    key = re.compile(rf"^\s*{re.escape(name)}\b(.*)$")
    line_re = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({_NUMBER})\s*$")
    found = []
    for num, line in enumerate(text.splitlines(), 1):
        if not key.match(line):
            continue
        match = line_re.match(line)
        if match is None:
            raise TrimError(f"line {num}: garbled {name} line: {line.strip()!r}")
        found.append((num, float(match.group(1))))
    if not found:
        raise TrimError(f"no line '{name} = <number>' in the bench output")
    if len(found) > 1:
        lines = ", ".join(str(n) for n, _ in found)
        raise TrimError(f"{name} is printed {len(found)} times (lines {lines})")
    return found[0][1]


def read_vout_mean(text: str) -> float:
    """Return the number on the one line "vout_mean = <number>" of a bench's output."""
    return read_figure(text, "vout_mean")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "-f":
            if argv[1] == "-":
                text = sys.stdin.read()
            else:
                try:
                    with open(argv[1]) as fh:
                        text = fh.read()
                except OSError as err:
                    raise TrimError(f"cannot read {argv[1]}: {err.strerror}") from None
            value = read_vout_mean(text)
        elif len(argv) == 1 and argv[0] not in ("-h", "--help"):
            value = argv[0]
        else:
            print(__doc__.split("Command line:")[1].rstrip(), file=sys.stderr)
            return 2
        print(f"code = {trim_code(value)}")
        return 0
    except TrimError as err:
        print(f"trim: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
