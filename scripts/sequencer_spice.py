"""Turn the synthesized sequencer netlist into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

# Yosys's read_slang numbers the ports in no fixed order, so the subcircuit
# takes its port order from this list rather than from the module header.
PORTS = ("clk", "en", "bias_en", "chop_en", "reset", "boost", "ready")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
TOKEN = re.compile(r"\s+|(?P<token>\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=])")


class NetlistError(Exception):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def cell_ports(library):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{library} holds no .subckt")
    return cells


def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match[0]), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", lambda match: re.sub(r"[^\n]", " ", match[0]), text, flags=re.S)
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        if match["token"]:
            yield match["token"], line
        line += match[0].count("\n")
        position = match.end()


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][1] if self.items else 0

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError(f"unexpected end of netlist, expected {expected or 'more'}")
        token, line = self.items[self.index]
        if expected is not None and token != expected:
            raise NetlistError(f"line {line}: expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take("a name") if self.peek() is None else self.peek()
        if not re.match(r"\\\S+|[A-Za-z_]", token):
            raise NetlistError(f"line {self.line()}: expected a name, found {token!r}")
        self.index += 1
        return token[1:] if token.startswith("\\") else token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"line {self.line()}: expected a number, found {token!r}")
        return int(token)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def net(self):
        """One bit: a name, a name with a bit index, or a one-bit constant."""
        token = self.peek()
        if token is not None and "'" in token:
            self.take()
            width, value = token.split("'")
            if width != "1" or value[1:] not in CONSTANTS:
                raise NetlistError(f"line {self.line()}: only one-bit 0 or 1 constants are supported, found {token!r}")
            return ("constant", value[1:])
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
            return ("net", f"{base}[{bit}]")
        return ("net", base)


def parse(text):
    """Module name, port names, bus widths, assigns and cell instances of a flat netlist."""
    parser = Parser(text)
    parser.take("module")
    module = parser.name()
    ports = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            ports.append(parser.name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    directions, buses, assigns, instances = {}, {}, [], []
    while parser.peek() != "endmodule":
        if parser.peek() is None:
            raise NetlistError("the netlist ends without endmodule")
        keyword = parser.peek()
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range()
            while True:
                name = parser.name()
                if bits:
                    buses[name] = bits
                if keyword != "wire":
                    directions[name] = keyword
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif keyword == "assign":
            line = parser.line()
            parser.take()
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            assigns.append((left, right, line))
        else:
            line = parser.line()
            cell = parser.name()
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                if pin in pins:
                    raise NetlistError(f"line {parser.line()}: pin {pin} of instance {instance} is connected twice")
                parser.take("(")
                pins[pin] = None if parser.peek() == ")" else parser.net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
                elif parser.peek() != ")":
                    raise NetlistError(f"line {parser.line()}: expected ',' or ')' in instance {instance}")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins, line))
    parser.take("endmodule")
    if parser.peek() is not None:
        raise NetlistError(f"line {parser.line()}: text after endmodule")
    for port in ports:
        if port in buses:
            raise NetlistError(f"port {port} is a bus; split the ports in synthesis")
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, assigns, instances


def node_names(ports, assigns):
    """Resolve assigns into one SPICE node per connected set of nets."""
    parent = {}

    def root(item):
        while parent.get(item, item) != item:
            item = parent[item]
        return item

    for left, right, line in assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        named = [item for item in (a, b) if item[0] == "constant" or item[1] in ports]
        if len(named) == 2:
            raise NetlistError(f"line {line}: assign shorts {a[1]} to {b[1]}, which a subcircuit cannot express")
        keep, drop = (named[0], b if named[0] == a else a) if named else (a, b)
        parent[drop] = keep

    # ngspice ignores case, and bus bits become name_bit, so a net whose
    # plain name is taken by another net or a rail gets a numbered suffix
    taken = {name.lower() for name in ("vdd", "vss", *ports)}
    names = {}

    def node(item):
        kind, name = root(item)
        if kind == "constant":
            return CONSTANTS[name]
        if (kind, name) not in names:
            plain = re.sub(r"\[(\d+)\]", r"_\1", name)
            unique = plain
            if name not in ports:
                suffix = 1
                while unique.lower() in taken:
                    unique = f"{plain}_n{suffix}"
                    suffix += 1
                taken.add(unique.lower())
            names[(kind, name)] = unique
        return names[(kind, name)]

    return node


def convert(text, cells, ports=PORTS, source="the netlist"):
    module, declared, assigns, instances = parse(text)
    if sorted(declared) != sorted(ports):
        raise NetlistError(f"module {module} has ports {' '.join(declared)}, expected {' '.join(ports)}")
    node = node_names(declared, assigns)

    lines = [f"* generated by scripts/sequencer_spice.py from {source}, do not edit",
             f".subckt {module} vdd vss {' '.join(ports)}"]
    seen = set()
    for cell, instance, pins, line in instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of instance {instance} is not in the kit library")
        for pin in pins:
            if pin not in cells[cell]:
                raise NetlistError(f"line {line}: cell {cell} has no port {pin} (instance {instance})")
            if pin in SUPPLIES:
                raise NetlistError(f"line {line}: instance {instance} connects supply pin {pin}, which is tied here")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                raise NetlistError(f"line {line}: port {pin} of instance {instance} ({cell}) is unconnected")
            else:
                nodes.append(node(pins[pin]))
        name = "x" + re.sub(r"\W", "_", instance).strip("_")
        if name in seen:
            raise NetlistError(f"line {line}: instance name {name} is used twice")
        seen.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat gate-level netlist written by Yosys")
    parser.add_argument("spice", help="subcircuit file to write")
    parser.add_argument("--library", help="SPICE cell library (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--ports", nargs="+", default=list(PORTS), help="subcircuit port order after vdd vss")
    args = parser.parse_args(argv)
    try:
        cells = cell_ports(args.library or kit_library())
        text = Path(args.verilog).read_text()
        result = convert(text, cells, args.ports, source=args.verilog)
    except (NetlistError, OSError) as error:
        sys.exit(f"sequencer_spice: {args.verilog}: {error}")
    Path(args.spice).write_text(result)


if __name__ == "__main__":
    main()
