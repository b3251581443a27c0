#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gates_to_spice.py  Gate-level Verilog to a SPICE subcircuit
# -----------------------------------------------------------------------------

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
RESERVED_NODES = {"0", "gnd"}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign",
            "reg", "logic", "always", "initial", "parameter", "localparam",
            "supply0", "supply1", "tri", "generate", "function", "task"}


class NetlistError(Exception):
    pass


# =============================================================================
# Kit cell library
# =============================================================================

def read_text(path, what):
    """Whole text of a file, or a NetlistError naming what it should hold."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


def read_cell_ports(path):
    """Port order of every .subckt in the kit's SPICE cell library."""
    text = read_text(path, "cell library")

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return ports


def read_pin_directions(path, cells):
    """Signal pin directions of the given cells from a Liberty file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error.strerror}")

    token = re.compile(r'\{|\}|\bpin\s*\(\s*"?([^")\s]+)"?\s*\)'
                       r'|\bdirection\s*:\s*"?(\w+)"?')
    directions = {}
    for cell in cells:
        start = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text)
        if start is None:
            continue
        pins = {}
        depth = 0
        pending = None
        current = None
        for match in token.finditer(text, start.end()):
            if match.group(0) == "{":
                depth += 1
                if depth == 2:
                    current, pending = pending, None
            elif match.group(0) == "}":
                depth -= 1
                if depth == 1:
                    current = None
                if depth == 0:
                    break
            elif match.group(1) is not None:
                if depth == 1:
                    pending = match.group(1)
            elif depth == 2 and current is not None:
                pins[current] = match.group(2).lower()
        directions[cell] = pins
    return directions


# =============================================================================
# Verilog reader
# =============================================================================

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.VERBOSE)


def strip_comments(text):
    """Blank out comments and attributes, keeping line numbers."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", blank, text, flags=re.S)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"line {line}: unexpected character "
                               f"{text[position]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


def constant_bits(literal, line):
    """Bits of a sized Verilog constant, most significant first."""
    literal = re.sub(r"[\s_]", "", literal)
    width_text, rest = literal.split("'")
    if not width_text:
        raise NetlistError(f"line {line}: unsized constant {literal}")
    width = int(width_text)
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].lower()
    radix = {"b": 2, "o": 8, "d": 10, "h": 16}[base]
    size = {"b": 1, "o": 3, "h": 4}.get(base)

    if any(digit in "xz?" for digit in digits) and base == "d":
        raise NetlistError(f"line {line}: undefined constant {literal}")
    try:
        if base == "d":
            bits = format(int(digits, 10), "b")
        else:
            bits = "".join("x" * size if digit in "xz?" else
                           format(int(digit, radix), f"0{size}b") for digit in digits)
    except ValueError:
        raise NetlistError(f"line {line}: malformed constant {literal}")
    bits = bits.rjust(width, "0")[-width:]
    return [("x",) if bit == "x" else ("const", int(bit)) for bit in bits]


class Module:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.port_names = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or \
                (kind is not None and token[0] != kind) or token[0] == "end":
            wanted = value or kind or "a token"
            found = token[1] or "end of file"
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {found}")
        self.index += 1
        return token

    def modules(self):
        result = {}
        while self.peek()[0] != "end":
            module = self.module()
            if module.name in result:
                raise NetlistError(f"line {module.line}: module {module.name} "
                                   f"defined twice")
            result[module.name] = module
        if not result:
            raise NetlistError("no module found")
        return result

    def module(self):
        self.take("module")
        _, name, line = self.take(kind="name")
        module = Module(name, line)
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                token = self.take(kind="name")
                if token[1] in ("input", "output", "inout"):
                    raise NetlistError(f"line {token[2]}: ANSI port declarations "
                                       f"are not supported")
                module.port_names.append(token[1])
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        while self.peek()[1] != "endmodule":
            kind, word, line = self.peek()
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif word == "assign":
                self.assign(module)
            elif kind == "name" and word not in KEYWORDS and \
                    self.peek(1)[0] == "name" and self.peek(1)[1] not in KEYWORDS:
                self.instance(module)
            else:
                raise NetlistError(f"line {line}: unsupported statement "
                                   f"starting with {word or 'end of file'}")
        self.take("endmodule")
        return module

    def range(self):
        self.take("[")
        msb = int(self.take(kind="number")[1])
        self.take(":")
        lsb = int(self.take(kind="number")[1])
        self.take("]")
        return msb, lsb

    def declaration(self, module):
        _, word, line = self.take()
        if word != "wire" and self.peek()[1] == "wire":
            self.take("wire")
        bounds = self.range() if self.peek()[1] == "[" else None
        while True:
            _, name, line = self.take(kind="name")
            if name in KEYWORDS:
                raise NetlistError(f"line {line}: unsupported declaration {word} {name}")
            if name in module.ranges and module.ranges[name] != bounds:
                raise NetlistError(f"line {line}: {name} declared with two widths")
            module.ranges[name] = bounds
            if word != "wire":
                module.directions[name] = word
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def expression(self, module):
        kind, word, line = self.peek()
        if word == "{":
            self.take("{")
            bits = self.expression(module)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression(module)
            self.take("}")
            return bits
        if kind == "constant":
            self.take()
            return constant_bits(word, line)
        if kind != "name":
            raise NetlistError(f"line {line}: expected a net, found {word or 'end of file'}")
        self.take()
        if word not in module.ranges:
            raise NetlistError(f"line {line}: undeclared net {word}")
        bounds = module.ranges[word]
        if self.peek()[1] != "[":
            if bounds is None:
                return [("net", word, None)]
            msb, lsb = bounds
        else:
            self.take("[")
            msb = int(self.take(kind="number")[1])
            lsb = msb
            if self.peek()[1] == ":":
                self.take(":")
                lsb = int(self.take(kind="number")[1])
            self.take("]")
            if bounds is None:
                raise NetlistError(f"line {line}: bit select on scalar net {word}")
            low, high = sorted(bounds)
            if not (low <= msb <= high and low <= lsb <= high):
                raise NetlistError(f"line {line}: {word}[{msb}] out of range")
        step = -1 if msb >= lsb else 1
        return [("net", word, bit) for bit in range(msb, lsb + step, step)]

    def assign(self, module):
        _, _, line = self.take("assign")
        while True:
            left = self.expression(module)
            self.take("=")
            right = self.expression(module)
            if len(left) != len(right):
                raise NetlistError(f"line {line}: assign of {len(right)} bits "
                                   f"to {len(left)} bits")
            if any(bit[0] != "net" for bit in left):
                raise NetlistError(f"line {line}: assign to a constant")
            module.assigns.append((left, right, line))
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        _, cell, line = self.take(kind="name")
        _, name, _ = self.take(kind="name")
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                raise NetlistError(f"line {line}: instance {name} connects pins "
                                   f"by position")
            self.take(".")
            _, pin, _ = self.take(kind="name")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
            self.take("(")
            pins[pin] = self.expression(module) if self.peek()[1] != ")" else []
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins, line))


def read_netlist(path):
    text = read_text(path, "netlist")
    return Parser(tokenize(strip_comments(text))).modules()


# =============================================================================
# Net merging
# =============================================================================

class Nets:
    """Union of net bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        result = {}
        for key in list(self.parent):
            result.setdefault(self.find(key), []).append(key)
        return result


def bit_name(name, index):
    return name if index is None else f"{name}{index}"


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bits(module):
    bits = []
    for name in module.port_names:
        if name not in module.directions:
            raise NetlistError(f"port {name} of {module.name} has no direction")
        bounds = module.ranges[name]
        if bounds is None:
            bits.append((name, None))
        else:
            low, high = sorted(bounds)
            bits.extend((name, index) for index in range(low, high + 1))
    return bits


# =============================================================================
# SPICE writer
# =============================================================================

def convert(module, cell_ports, pin_directions, power, ground, source):
    ports = port_bits(module)
    port_nodes = {("net",) + bit: bit_name(*bit) for bit in ports}
    port_direction = {("net",) + bit: module.directions[bit[0]] for bit in ports}
    used = {node.lower() for node in port_nodes.values()}
    if len(used) != len(port_nodes):
        raise NetlistError("two port bits map to the same SPICE node name")
    rails = RESERVED_NODES | {power.lower(), ground.lower()}
    if used & rails:
        raise NetlistError(f"port {sorted(used & rails)[0]} clashes with a supply "
                           f"or ground name")
    used |= rails

    # aliases
    nets = Nets()
    for left, right, line in module.assigns:
        for target, value in zip(left, right):
            if value[0] == "x":
                raise NetlistError(f"line {line}: undefined constant bit")
            nets.join(target, value)

    # instances and their pins
    rows = []
    drivers = set()
    loads = {}
    for cell, name, pins, line in module.instances:
        if cell not in cell_ports:
            raise NetlistError(f"line {line}: unknown cell {cell} ({name})")
        order = cell_ports[cell]
        directions = pin_directions.get(cell)
        if directions is None:
            raise NetlistError(f"line {line}: cell {cell} has no Liberty entry")
        spice_pin = {pin.upper(): pin for pin in order}
        for pin in pins:
            if pin.upper() not in spice_pin or pin.upper() in POWER_PINS:
                raise NetlistError(f"line {line}: cannot place pin {pin} of "
                                   f"{name} on cell {cell}")

        connections = {pin.upper(): bits for pin, bits in pins.items()}
        row = []
        for pin in order:
            key = pin.upper()
            if key in POWER_PINS:
                row.append(power if POWER_PINS[key] == "power" else ground)
                continue
            direction = directions.get(pin)
            if direction is None:
                raise NetlistError(f"line {line}: pin {pin} of cell {cell} "
                                   f"has no Liberty direction")
            bits = connections.get(key, [])
            if len(bits) > 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} is "
                                   f"given {len(bits)} bits")
            if not bits:
                if direction == "input":
                    raise NetlistError(f"line {line}: input pin {pin} of {name} "
                                       f"is not connected")
                row.append(("open", name, pin))
                continue
            bit = bits[0]
            if bit[0] == "x":
                raise NetlistError(f"line {line}: pin {pin} of {name} is undefined")
            nets.find(bit)
            row.append(bit)
            if direction in ("output", "inout"):
                drivers.add(bit)
            if direction in ("input", "inout"):
                loads.setdefault(bit, (name, pin, line))
        rows.append((cell, name, row))

    for key in port_nodes:
        nets.find(key)

    # node names of the merged groups
    node_of = {}
    internal = []
    for root, members in nets.groups().items():
        port_members = [key for key in members if key in port_nodes]
        constants = {key[1] for key in members if key[0] == "const"}
        if len(port_members) > 1:
            names = ", ".join(sorted(port_nodes[key] for key in port_members))
            raise NetlistError(f"ports {names} are joined by an alias")
        if len(constants) > 1:
            raise NetlistError("an alias joins constant 0 and constant 1")
        if port_members and constants:
            raise NetlistError(f"port {port_nodes[port_members[0]]} is tied "
                               f"to a constant")
        driven = any(key in drivers for key in members) or bool(constants) or \
            any(port_direction.get(key) in ("input", "inout") for key in members)
        if port_members:
            node_of[root] = port_nodes[port_members[0]]
            if port_direction[port_members[0]] == "output" and not driven:
                raise NetlistError(f"output port {node_of[root]} is not driven")
        elif constants:
            node_of[root] = power if constants.pop() else ground
        else:
            internal.append((root, members))
        if not driven:
            for key in members:
                if key in loads:
                    name, pin, line = loads[key]
                    raise NetlistError(f"line {line}: net of pin {pin} of {name} "
                                       f"has no driver")

    def preference(key):
        return (key[1].startswith("_"), key[1], -1 if key[2] is None else key[2])

    named = [(min(members, key=preference), root) for root, members in internal]
    for best, root in sorted(named, key=lambda item: preference(item[0])):
        node_of[root] = unique(sanitize(bit_name(best[1], best[2])), used)

    # netlist text
    lines = [
        f"* Generated by scripts/gates_to_spice.py from {os.path.basename(source)}. Do not edit.",
        "* The kit's cell netlists are supplied by the simulation setup.",
        "",
        f".subckt {module.name} " + " ".join(list(port_nodes.values()) + [power, ground]),
    ]
    instance_names = set()
    for cell, name, row in rows:
        nodes = []
        for item in row:
            if isinstance(item, str):
                nodes.append(item)
            elif item[0] == "open":
                nodes.append(unique(sanitize(f"open_{item[1]}_{item[2]}"), used))
            else:
                nodes.append(node_of[nets.find(item)])
        label = unique("X" + sanitize(name), instance_names)
        lines.append(" ".join([label] + nodes + [cell]))
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n", [port_nodes[key] for key in port_nodes]


def unique(name, used):
    candidate = name
    count = 1
    while candidate.lower() in used:
        candidate = f"{name}_{count}"
        count += 1
    used.add(candidate.lower())
    return candidate


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a flat gate-level Verilog netlist as one SPICE subcircuit.")
    parser.add_argument("netlist", help="gate netlist written by Yosys")
    parser.add_argument("--cells", required=True, help="kit cell library, SPICE")
    parser.add_argument("--liberty", required=True, help="kit Liberty file for pin directions")
    parser.add_argument("--top", help="module to write (default: the only module)")
    parser.add_argument("--ports", help="required port order, space separated")
    parser.add_argument("--power", default="vdd_logic", help="supply node")
    parser.add_argument("--ground", default="vss", help="ground node")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        modules = read_netlist(args.netlist)
        if args.top is None:
            if len(modules) != 1:
                raise NetlistError(f"{len(modules)} modules found, name one with --top")
            module = next(iter(modules.values()))
        elif args.top in modules:
            module = modules[args.top]
        else:
            raise NetlistError(f"module {args.top} not found")

        cell_ports = read_cell_ports(args.cells)
        used_cells = {cell for cell, _, _, _ in module.instances}
        pin_directions = read_pin_directions(args.liberty, used_cells & set(cell_ports))
        text, ports = convert(module, cell_ports, pin_directions,
                              args.power, args.ground, args.netlist)

        if args.ports is not None:
            required = args.ports.split()
            if ports != required:
                missing = [port for port in required if port not in ports]
                extra = [port for port in ports if port not in required]
                detail = []
                if missing:
                    detail.append("missing " + " ".join(missing))
                if extra:
                    detail.append("unexpected " + " ".join(extra))
                if not detail:
                    detail.append("order is " + " ".join(ports))
                raise NetlistError("port list differs from --ports: " + ", ".join(detail))
    except NetlistError as error:
        print(f"gates_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
