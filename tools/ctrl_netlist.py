#!/usr/bin/env python3
"""Turn a Yosys-mapped structural Verilog netlist into a SPICE subcircuit.

The controller (rtl/gaterail_ctrl.sv) is mapped by Yosys onto the kit's sg13g2
standard cells and written with `write_verilog -noattr -noexpr`. This converter
writes the same netlist as one SPICE subcircuit that instantiates the kit's
cells by the pin order of their SPICE netlists (read from the .subckt lines of
the kit's sg13g2_stdcell.spice, not from the Liberty), with the supply nodes
on every instance.

Nets joined by an `assign` are merged into one node by renaming, so the output
has no 0 V sources. Two ports joined by an assign cannot be one node of a
subcircuit without an element between them: that is an error (the synthesis
script inserts a buffer with `insbuf` so it does not happen). Constants must
already be tie cells (`hilomap`); a constant left in the netlist is an error.

Node names: a scalar keeps its name, a vector bit is the name and the index
(trim[2] -> trim2); characters SPICE does not take become '_'. Ports come in
the module's header order, vector bits in ascending index, then the supplies.

Usage:
  ctrl_netlist.py --cells sg13g2_stdcell.spice -o out.sp netlist.v
                  [--top NAME] [--ports "clk en ..."] [--supplies "VDD VSS"]
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Output pin names of the kit's standard cells (from their Liberty): such a pin
# may be left open (for instance Q_N of a flip-flop) and gets a node of its
# own. Any other pin left open is an input and is an error.
OUTPUT_PINS = frozenset({"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"})


class NetlistError(Exception):
    """A netlist or cell library that cannot be converted; the message says why."""


# --------------------------------------------------------------------------
# The cell library: pin order of each .subckt.


def read_cell_pins(path: str | Path) -> dict[str, list[str]]:
    """Return {cell: [pins in SPICE order]} from the .subckt lines of a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise NetlistError(f"cannot read cell library {path}: {err.strerror}") from None
    # Join continuation lines ('+' at the start of a line).
    lines: list[tuple[int, str]] = []
    for num, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((num, raw))
    cells: dict[str, list[str]] = {}
    for num, line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}:{num}: .subckt line without a name")
        name = words[1]
        pins = [w for w in words[2:] if "=" not in w]
        if name in cells:
            raise NetlistError(f"{path}:{num}: cell {name} is defined twice")
        cells[name] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found; is this a SPICE cell library?")
    return cells


# --------------------------------------------------------------------------
# A small reader for the structural Verilog that Yosys writes.

_TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<punct>[()\[\]:;,.{}=])
    """,
    re.VERBOSE,
)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def _strip_comments(text: str, source: str) -> str:
    """Blank out comments, keeping line numbers."""

    def blank(match: re.Match) -> str:
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    if "/*" in text:
        line = text[: text.index("/*")].count("\n") + 1
        raise NetlistError(f"{source}:{line}: comment '/*' is not closed")
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)  # attributes
    return re.sub(r"//[^\n]*", blank, text)


def _tokenise(text: str, source: str) -> list[Token]:
    text = _strip_comments(text, source)
    tokens: list[Token] = []
    pos, line = 0, 1
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if match is None:
            bad = text[pos:].split("\n", 1)[0].strip()
            raise NetlistError(f"{source}:{line}: cannot read '{bad[:40]}'")
        kind = match.lastgroup
        if kind != "space":
            tokens.append(Token(kind, match.group(0), line))
        line += match.group(0).count("\n")
        pos = match.end()
    return tokens


# A bit is (wire name, index or None for a scalar).
Bit = tuple[str, "int | None"]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, "Bit | None"]
    line: int


@dataclass
class Module:
    name: str
    ports: list[str] = field(default_factory=list)  # header order
    directions: dict[str, str] = field(default_factory=dict)
    ranges: dict[str, "tuple[int, int] | None"] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    assigns: list[tuple[Bit, Bit, int]] = field(default_factory=list)

    def bits(self, name: str) -> list[Bit]:
        rng = self.ranges[name]
        if rng is None:
            return [(name, None)]
        msb, lsb = rng
        step = 1 if msb >= lsb else -1
        return [(name, i) for i in range(msb, lsb - step, -step)]  # MSB first


class _Parser:
    def __init__(self, tokens: list[Token], source: str):
        self.toks = tokens
        self.pos = 0
        self.source = source

    # -- helpers
    def peek(self) -> Token | None:
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def fail(self, msg: str, tok: Token | None = None) -> NetlistError:
        tok = tok or self.peek() or (self.toks[-1] if self.toks else None)
        where = f"{self.source}:{tok.line}" if tok else self.source
        return NetlistError(f"{where}: {msg}")

    def take(self, text: str | None = None, kind: str | None = None) -> Token:
        want = f"'{text}'" if text is not None else f"a {kind}"
        tok = self.peek()
        if tok is None:
            raise self.fail(f"unexpected end of file, expected {want}")
        if (text is not None and tok.text != text) or (kind is not None and tok.kind != kind):
            raise self.fail(f"expected {want}, found '{tok.text}'", tok)
        self.pos += 1
        return tok

    def name(self) -> str:
        tok = self.peek()
        if tok is None or tok.kind not in ("ident", "escaped"):
            raise self.fail(f"expected a name, found '{tok.text if tok else 'end of file'}'")
        self.pos += 1
        return tok.text[1:] if tok.kind == "escaped" else tok.text

    def integer(self) -> int:
        return int(self.take(kind="number").text)

    # -- grammar
    def modules(self) -> list[Module]:
        mods = []
        while self.peek() is not None:
            mods.append(self.module())
        if not mods:
            raise NetlistError(f"{self.source}: no module found")
        return mods

    def module(self) -> Module:
        self.take("module")
        mod = Module(self.name())
        if self.peek() and self.peek().text == "(":
            self.take("(")
            if self.peek() and self.peek().text != ")":
                mod.ports.append(self.name())
                while self.peek() and self.peek().text == ",":
                    self.take(",")
                    mod.ports.append(self.name())
            self.take(")")
        self.take(";")
        while True:
            tok = self.peek()
            if tok is None:
                raise self.fail(f"module {mod.name} has no endmodule")
            if tok.text == "endmodule":
                self.pos += 1
                break
            if tok.text in ("input", "output", "inout", "wire"):
                self.declaration(mod)
            elif tok.text == "assign":
                self.assign(mod)
            elif tok.kind in ("ident", "escaped"):
                self.instance(mod)
            else:
                raise self.fail(f"cannot read a statement starting with '{tok.text}'", tok)
        for port in mod.ports:
            if port not in mod.directions:
                raise NetlistError(f"{self.source}: port {port} of {mod.name} has no direction")
        return mod

    def declaration(self, mod: Module) -> None:
        kw = self.take().text
        rng = None
        if self.peek() and self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            rng = (msb, lsb)
        names = [self.name()]
        while self.peek() and self.peek().text == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        for name in names:
            if name in mod.ranges and mod.ranges[name] != rng:
                raise self.fail(f"{name} is declared with two different widths")
            mod.ranges[name] = rng
            if kw != "wire":
                if name not in mod.ports:
                    raise self.fail(f"{kw} {name} is not in the port list of {mod.name}")
                mod.directions[name] = kw

    def expression(self, mod: Module) -> list[Bit]:
        """A net expression: name, name[i], name[m:l] or a concatenation; MSB first."""
        tok = self.peek()
        if tok is None:
            raise self.fail("unexpected end of file in an expression")
        if tok.kind == "const":
            raise self.fail(
                f"constant {tok.text} in the netlist: map constants to tie cells (hilomap)", tok)
        if tok.text == "{":
            self.take("{")
            bits = self.expression(mod)
            while self.peek() and self.peek().text == ",":
                self.take(",")
                bits += self.expression(mod)
            self.take("}")
            return bits
        name = self.name()
        if name not in mod.ranges:
            raise self.fail(f"net {name} is not declared", tok)
        rng = mod.ranges[name]
        if self.peek() and self.peek().text == "[":
            self.take("[")
            hi = self.integer()
            lo = hi
            if self.peek() and self.peek().text == ":":
                self.take(":")
                lo = self.integer()
            self.take("]")
            if rng is None:
                raise self.fail(f"{name} is a scalar and has no bit {hi}", tok)
            span = range(min(rng), max(rng) + 1)
            if hi not in span or lo not in span:
                raise self.fail(f"{name}[{hi}] is outside {name}[{rng[0]}:{rng[1]}]", tok)
            step = 1 if hi >= lo else -1
            return [(name, i) for i in range(hi, lo - step, -step)]
        return mod.bits(name)

    def assign(self, mod: Module) -> None:
        tok = self.take("assign")
        lhs = self.expression(mod)
        self.take("=")
        rhs = self.expression(mod)
        self.take(";")
        if len(lhs) != len(rhs):
            raise self.fail(f"assign of {len(rhs)} bits to {len(lhs)} bits", tok)
        mod.assigns += [(a, b, tok.line) for a, b in zip(lhs, rhs)]

    def instance(self, mod: Module) -> None:
        first = self.peek()
        cell = self.name()
        inst = self.name()
        self.take("(")
        pins: dict[str, Bit | None] = {}
        while self.peek() and self.peek().text != ")":
            if pins:
                self.take(",")
            self.take(".")
            pin = self.name()
            self.take("(")
            bits: list[Bit] = []
            if self.peek() and self.peek().text != ")":
                bits = self.expression(mod)
            self.take(")")
            if len(bits) > 1:
                raise self.fail(f"{inst}.{pin} is connected to {len(bits)} bits; cells have 1-bit pins")
            if pin in pins:
                raise self.fail(f"pin {pin} of {inst} is connected twice")
            pins[pin] = bits[0] if bits else None
        self.take(")")
        self.take(";")
        mod.instances.append(Instance(cell, inst, pins, first.line))


def parse_verilog(text: str, source: str = "<netlist>") -> list[Module]:
    """Read the modules of a structural Verilog netlist."""
    return _Parser(_tokenise(text, source), source).modules()


# --------------------------------------------------------------------------
# SPICE writer.


def _spice_name(bit: Bit) -> str:
    name, idx = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if idx is None else f"{base}{idx}"


def to_spice(
    mod: Module,
    cells: dict[str, list[str]],
    supplies: tuple[str, str] = ("VDD", "VSS"),
    ports: list[str] | None = None,
    header: list[str] = (),
    source: str = "<netlist>",
) -> str:
    """Write module `mod` as a SPICE subcircuit of the cells in `cells`."""
    supply_set = set(supplies)

    # Port bits, header order, ascending index within a vector.
    port_bits: list[Bit] = []
    for port in mod.ports:
        port_bits += sorted(mod.bits(port), key=lambda b: -1 if b[1] is None else b[1])
    port_set = set(port_bits)

    # Merge nets joined by assigns (union-find); a class keeps its port's name.
    parent: dict[Bit, Bit] = {}

    def find(bit: Bit) -> Bit:
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for lhs, rhs, line in mod.assigns:
        a, b = find(lhs), find(rhs)
        if a == b:
            continue
        if a in port_set and b in port_set:
            raise NetlistError(
                f"{source}:{line}: ports {_spice_name(a)} and {_spice_name(b)} are one net; "
                "a subcircuit cannot join two ports without an element (insert a buffer)")
        # Keep the port, else the public name, else the smaller name.
        def rank(bit: Bit):
            return (bit not in port_set, bit[0].startswith("_"), _spice_name(bit))
        keep, drop = (a, b) if rank(a) <= rank(b) else (b, a)
        parent[drop] = keep

    def node(bit: Bit) -> str:
        return _spice_name(find(bit))

    # Node names must stay distinct after sanitising.
    seen: dict[str, Bit] = {}
    all_bits = [b for name in mod.ranges for b in mod.bits(name)]
    for bit in all_bits:
        rep = find(bit)
        name = _spice_name(rep)
        if name in supply_set:
            raise NetlistError(f"net {rep[0]} would be named {name}, a supply node")
        if seen.setdefault(name, rep) != rep:
            raise NetlistError(f"nets {seen[name]} and {rep} would both be named {name}")

    port_nodes = [_spice_name(b) for b in port_bits]
    if ports is not None:
        if sorted(ports) != sorted(port_nodes):
            raise NetlistError(
                f"port list {' '.join(ports)} does not match the netlist's ports "
                f"{' '.join(port_nodes)}")
        port_nodes = list(ports)

    lines = list(header)
    counts: dict[str, int] = {}
    body: list[str] = []
    inst_names: set[str] = set()
    for inst in mod.instances:
        if inst.cell not in cells:
            raise NetlistError(f"{source}:{inst.line}: unknown cell {inst.cell} (instance {inst.name}); "
                               "it has no SPICE netlist in the cell library")
        pins = cells[inst.cell]
        unknown = [p for p in inst.pins if p not in pins]
        if unknown:
            raise NetlistError(f"{source}:{inst.line}: cell {inst.cell} has no pin {', '.join(unknown)} "
                               f"(instance {inst.name}; pins {' '.join(pins)})")
        conns = []
        for pin in pins:
            if pin in supply_set:
                if pin in inst.pins:
                    raise NetlistError(f"{source}:{inst.line}: supply pin {pin} of {inst.name} "
                                       "is connected in the netlist")
                conns.append(pin)
            elif inst.pins.get(pin) is not None:
                conns.append(node(inst.pins[pin]))
            elif pin in OUTPUT_PINS:
                conns.append(_spice_name((f"{inst.name}_{pin}_open", None)))
            else:
                raise NetlistError(f"{source}:{inst.line}: input pin {pin} of {inst.name} "
                                   f"({inst.cell}) is left open")
        missing = supply_set - set(pins)
        if missing:
            raise NetlistError(f"cell {inst.cell} has no supply pin {', '.join(sorted(missing))}")
        xname = "X" + _spice_name((inst.name, None))
        if xname in inst_names:
            raise NetlistError(f"{source}:{inst.line}: two instances would be named {xname}")
        inst_names.add(xname)
        body.append(f"{xname} {' '.join(conns)} {inst.cell}")
        counts[inst.cell] = counts.get(inst.cell, 0) + 1

    total = sum(counts.values())
    lines.append(f"* {total} cells: " + ", ".join(f"{c} x{n}" for c, n in sorted(counts.items())))
    lines.append(f".subckt {mod.name} {' '.join(port_nodes + list(supplies))}")
    lines += body
    lines.append(f".ends {mod.name}")
    return "\n".join(lines) + "\n"


def convert(verilog: str | Path, cells: str | Path, top: str | None = None,
            ports: list[str] | None = None, supplies: tuple[str, str] = ("VDD", "VSS")) -> str:
    """Read the netlist file and the cell library; return the SPICE text."""
    verilog = Path(verilog)
    try:
        text = verilog.read_text()
    except OSError as err:
        raise NetlistError(f"cannot read netlist {verilog}: {err.strerror}") from None
    pins = read_cell_pins(cells)
    mods = parse_verilog(text, str(verilog))
    if top is None:
        if len(mods) != 1:
            raise NetlistError(f"{verilog}: {len(mods)} modules; name the top one")
        mod = mods[0]
    else:
        found = [m for m in mods if m.name == top]
        if not found:
            raise NetlistError(f"{verilog}: no module {top}")
        mod = found[0]
    header = [
        f"* {mod.name}: GENERATED by tools/ctrl_netlist.py from {verilog}; do not edit.",
        f"* Standard cells instantiated by the pin order of {Path(cells).name};",
        f"* supplies {' '.join(supplies)} on every instance.",
    ]
    return to_spice(mod, pins, supplies, ports, header, str(verilog))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist", help="structural Verilog from Yosys write_verilog")
    ap.add_argument("--cells", required=True, help="SPICE file with the cells' .subckt lines")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--top", help="module to convert (default: the only one)")
    ap.add_argument("--ports", help="port order of the subcircuit, without supplies")
    ap.add_argument("--supplies", default="VDD VSS", help="supply pin names (default 'VDD VSS')")
    args = ap.parse_args(argv)
    supplies = tuple(args.supplies.split())
    if len(supplies) != 2:
        print("ctrl_netlist: --supplies takes two names", file=sys.stderr)
        return 2
    try:
        text = convert(args.netlist, args.cells, args.top,
                       args.ports.split() if args.ports else None, supplies)
    except NetlistError as err:
        print(f"ctrl_netlist: error: {err}", file=sys.stderr)
        return 1
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
