#!/usr/bin/env python3
# ----------------------------------------------------------------------
# verilog_to_spice.py    Gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
RESERVED_NODES = {"0", "gnd"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=#])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    """The netlist cannot be turned into SPICE."""


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    aliases: list = field(default_factory=list)
    instances: list = field(default_factory=list)


# ----------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------

def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library."""
    ports, current = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and current is not None:
            ports[current] += line[1:].split()
            continue
        current = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path} holds no .subckt")
    return ports


def read_pin_directions(path):
    """Direction of every signal pin of every cell in a Liberty file."""
    text = Path(path).read_text()
    directions, cell, pin = {}, None, None
    pattern = r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)|(?<![\w])pin\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?'
    for match in re.finditer(pattern, text):
        if match[1]:
            cell, pin = match[1], None
            directions[cell] = {}
        elif match[2]:
            pin = match[2]
        elif cell is not None and pin is not None:
            directions[cell][pin] = match[3]
    if not directions:
        raise NetlistError(f"{path} holds no cell")
    return directions


# ----------------------------------------------------------------------
# Verilog reading
# ----------------------------------------------------------------------

def tokenize(text):
    tokens, position = [], 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "escaped":
                value, kind = value[1:], "name"
            tokens.append((kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens, self.index = tokens, 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, wanted=None, kind=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"the netlist ends early, where {wanted or kind or 'more'} was expected")
        token_kind, value, line = self.tokens[self.index]
        if (wanted is not None and value != wanted) or (kind is not None and token_kind != kind):
            raise NetlistError(f"line {line}: {value!r} where {wanted or kind} was expected")
        self.index += 1
        return value

    def line(self):
        return self.tokens[min(self.index, len(self.tokens) - 1)][2]

    # modules

    def modules(self):
        found = {}
        while self.peek() is not None:
            module = self.module()
            if module.name in found:
                raise NetlistError(f"module {module.name} is defined twice")
            found[module.name] = module
        return found

    def module(self):
        self.take("module")
        module = Module(self.take(kind="name"), [])
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                if self.peek() in ("input", "output", "inout"):
                    raise NetlistError(f"line {self.line()}: ANSI port lists are not read")
                module.ports.append(self.take(kind="name"))
                if self.peek() != ")":
                    self.take(",")
            self.take(")")
        self.take(";")
        while self.peek() != "endmodule":
            if self.peek() is None:
                raise NetlistError(f"module {module.name} has no endmodule")
            word = self.peek()
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif word == "assign":
                self.assign(module)
            else:
                self.instance(module)
        self.take("endmodule")
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        kind = self.take()
        width = None
        if self.peek() == "[":
            self.take("[")
            high = int(self.take(kind="number"))
            self.take(":")
            low = int(self.take(kind="number"))
            self.take("]")
            width = (high, low)
        while True:
            name = self.take(kind="name")
            if name in module.widths and module.widths[name] != width:
                raise NetlistError(f"line {self.line()}: {name} is declared with two widths")
            module.widths[name] = width
            if kind != "wire":
                module.directions[name] = kind
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def assign(self, module):
        self.take("assign")
        left = self.expression(module)
        self.take("=")
        right = self.expression(module)
        self.take(";")
        if len(left) != len(right):
            raise NetlistError(f"line {self.line()}: assign of {len(right)} bits to {len(left)}")
        module.aliases += list(zip(left, right))

    def instance(self, module):
        cell = self.take(kind="name")
        if self.peek() == "#":
            raise NetlistError(f"line {self.line()}: parameters on instance of {cell}")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            bits = [] if self.peek() == ")" else self.expression(module)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"instance {name}: {len(bits)} bits on pin {pin}")
            if pin in pins:
                raise NetlistError(f"instance {name}: pin {pin} connected twice")
            pins[pin] = bits[0] if bits else None
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins))

    # expressions, as lists of bits from the most significant

    def expression(self, module):
        if self.peek() == "{":
            self.take("{")
            bits = self.expression(module)
            while self.peek() == ",":
                self.take(",")
                bits += self.expression(module)
            self.take("}")
            return bits
        kind, value, line = self.tokens[self.index]
        if kind == "constant":
            self.take()
            return constant_bits(value, line)
        name = self.take(kind="name")
        if name not in module.widths:
            raise NetlistError(f"line {line}: {name} is not declared")
        width = module.widths[name]
        if self.peek() != "[":
            if width is None:
                return [name]
            return [bit_name(name, index) for index in bit_range(*width)]
        if width is None:
            raise NetlistError(f"line {line}: {name} is a single bit and takes no index")
        self.take("[")
        high = int(self.take(kind="number"))
        low = high
        if self.peek() == ":":
            self.take(":")
            low = int(self.take(kind="number"))
        self.take("]")
        declared = set(bit_range(*width))
        selected = bit_range(high, low)
        if not declared.issuperset(selected):
            raise NetlistError(f"line {line}: {name}[{high}:{low}] is outside its declaration")
        return [bit_name(name, index) for index in selected]


def bit_range(high, low):
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def bit_name(name, index):
    return f"{name}[{index}]"


def constant_bits(text, line):
    size, value = text.split("'")
    base, digits = value.lstrip("sS")[0].lower(), value.lstrip("sS")[1:].replace("_", "")
    if any(digit in "xXzZ" for digit in digits):
        raise NetlistError(f"line {line}: constant {text} holds an unknown bit")
    number = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(size) if size else 32
    if number >= 1 << width:
        raise NetlistError(f"line {line}: constant {text} is wider than its size")
    return ["1'b1" if number >> index & 1 else "1'b0" for index in reversed(range(width))]


# ----------------------------------------------------------------------
# Nets and nodes
# ----------------------------------------------------------------------

class Nets:
    """Union of nets joined by assign, each led by its port or constant."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one == other:
            return
        fixed = [net for net in (one, other) if net in self.ports or net.startswith("1'b")]
        if len(fixed) == 2:
            raise NetlistError(f"assign joins {one} and {other}, which are both ports or constants")
        if other in fixed:
            one, other = other, one
        self.parent[other] = one


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def port_bits(module, port):
    width = module.widths[port]
    return [port] if width is None else [bit_name(port, index) for index in bit_range(*width)]


def expand_ports(text):
    """Port list of the subcircuit as the bench wants it, from names and
    ranges such as 'clk up[8:0] done'."""
    bits = []
    for word in text.split():
        match = re.fullmatch(r"([\w$]+)(?:\[(\d+):(\d+)\])?", word)
        if not match:
            raise NetlistError(f"port {word!r} is not a name or a name with a range")
        name, high, low = match.groups()
        bits += [name] if high is None else [bit_name(name, index) for index in bit_range(int(high), int(low))]
    return bits


# ----------------------------------------------------------------------
# SPICE writing
# ----------------------------------------------------------------------

def convert(module, cell_ports, pin_directions, port_order=None, power="VPWR", ground="VGND", prefix="sky130_fd_sc_hd__"):
    # A netlist written with its supply pins has them as ports.
    rails = {power: "1'b1", ground: "1'b0"}
    bits = [bit for port in module.ports if port not in rails for bit in port_bits(module, port)]
    order = bits if port_order is None else port_order
    if sorted(order) != sorted(bits):
        missing = sorted(set(bits) - set(order))
        extra = sorted(set(order) - set(bits))
        raise NetlistError(f"the module's ports differ from the wanted ones: missing {missing}, not in the module {extra}")

    nets = Nets(bits)
    for rail, constant in rails.items():
        if rail in module.widths:
            if module.widths[rail] is not None:
                raise NetlistError(f"the rail {rail} is declared as a bus")
            nets.parent[rail] = constant
            nets.parent[constant] = constant
    for left, right in module.aliases:
        if left.startswith("1'b"):
            raise NetlistError(f"assign to a constant {left}")
        nets.join(left, right)

    def node(net):
        leader = nets.find(net)
        if leader == "1'b1":
            return power
        if leader == "1'b0":
            return ground
        return node_name(leader)

    # one node a net
    leaders = {nets.find(net) for net in bits + [bit for pair in module.aliases for bit in pair]
               + [net for _, _, pins in module.instances for net in pins.values() if net is not None]}
    taken = {power.lower(): "1'b1", ground.lower(): "1'b0"} | {name: name for name in RESERVED_NODES}
    for leader in sorted(leaders - {"1'b1", "1'b0"}):
        other = taken.setdefault(node(leader).lower(), leader)
        if other != leader:
            raise NetlistError(f"net {leader} becomes node {node(leader)}, which {other} already has")

    # cell instances
    lines, instance_names, used = [], set(), {}
    drivers, loads = {}, {}
    for cell, name, pins in module.instances:
        if not cell.startswith(prefix):
            raise NetlistError(f"instance {name} is of {cell}, not a cell of the kit's {prefix} library")
        if cell not in cell_ports:
            raise NetlistError(f"instance {name}: the kit has no SPICE for {cell}")
        # Tap and fill cells have no Liberty view, and need none: every
        # pin is a supply.
        signals = [pin for pin in cell_ports[cell] if pin not in POWER_PINS]
        if cell not in pin_directions and signals:
            raise NetlistError(f"instance {name}: the Liberty file has no cell {cell}")
        directions = pin_directions.get(cell, {})
        spice_name = "x" + node_name(name)
        if spice_name.lower() in instance_names:
            raise NetlistError(f"instances collide on the name {spice_name}")
        instance_names.add(spice_name.lower())
        unknown = sorted(set(pins) - set(cell_ports[cell]))
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in cell_ports[cell]:
            net = pins.get(pin)
            if pin in POWER_PINS:
                rail = power if POWER_PINS[pin] == "power" else ground
                if net is not None and node(net) != rail:
                    raise NetlistError(f"instance {name}: {pin} is on {net}, not on {rail}")
                nodes.append(rail)
            elif net is not None:
                nodes.append(node(net))
                if directions.get(pin) == "output":
                    drivers.setdefault(node(net), []).append(name)
                else:
                    loads.setdefault(node(net), []).append(name)
            elif directions.get(pin) == "output":
                open_node = f"{spice_name}_{pin}_open"
                if taken.setdefault(open_node.lower(), open_node) != open_node:
                    raise NetlistError(f"the open output {pin} of {name} takes the name of a net")
                nodes.append(open_node)
            else:
                raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
        lines.append(" ".join([spice_name] + nodes + [cell]))
        used[cell] = used.get(cell, 0) + 1

    # drivers
    inputs = {node(bit) for bit in bits if module.directions[bit.split("[")[0]] == "input"}
    for spot, names in drivers.items():
        if len(names) > 1 or spot in inputs or spot in (power, ground):
            raise NetlistError(f"node {spot} has more than one driver: {', '.join(names)}")
    for spot, names in loads.items():
        if spot not in drivers and spot not in inputs and spot not in (power, ground):
            raise NetlistError(f"node {spot} at {names[0]} is driven by no cell and no input")
    for bit in bits:
        if module.directions[bit.split("[")[0]] == "output" and node(bit) not in drivers:
            raise NetlistError(f"output {bit} is driven by no cell")

    header = [f".subckt {module.name} " + " ".join(node(bit) for bit in order) + f" {power} {ground}"]
    return header + lines + [f".ends {module.name}"], used


def bench_cells(config, bench):
    """Cell list of one bench of a sign-off configuration."""
    with open(config, "rb") as handle:
        benches = [item for item in tomllib.load(handle).get("bench", []) if item.get("name") == bench]
    if len(benches) != 1:
        raise NetlistError(f"{config} has {len(benches)} benches named {bench}")
    cells = benches[0].get("cell", [])
    return [cells] if isinstance(cells, str) else cells


def wrap(lines, width=78):
    out = []
    for line in lines:
        words, current = line.split(), ""
        for word in words:
            if current and len(current) + len(word) + 1 > width:
                out.append(current)
                current = "+ " + word
            else:
                current = f"{current} {word}" if current else word
        out.append(current)
    return out


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn a gate-level netlist of kit cells into a SPICE subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's SPICE library of the cells")
    parser.add_argument("--liberty", type=Path, required=True, help="a Liberty file of the same cells, for pin directions")
    parser.add_argument("--ports", help="port order of the subcircuit, such as 'clk up[8:0] done'")
    parser.add_argument("--power", default="VPWR")
    parser.add_argument("--ground", default="VGND")
    parser.add_argument("--bench-cells", nargs=2, metavar=("CONFIG", "BENCH"),
                        help="fail unless the bench's cell list in the sign-off configuration holds every cell used")
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)

    try:
        for path in (args.verilog, args.cells, args.liberty):
            if not path.is_file():
                raise NetlistError(f"no file {path}")
        modules = Parser(tokenize(args.verilog.read_text())).modules()
        if args.top not in modules:
            raise NetlistError(f"{args.verilog} has no module {args.top}")
        order = expand_ports(args.ports) if args.ports else None
        lines, used = convert(modules[args.top], read_cell_ports(args.cells), read_pin_directions(args.liberty),
                              order, args.power, args.ground)
        if args.bench_cells:
            missing = sorted(set(used) - set(bench_cells(*args.bench_cells)))
            if missing:
                raise NetlistError(f"the cell list of bench {args.bench_cells[1]} in {args.bench_cells[0]} "
                                   f"lacks {' '.join(missing)}")
    except (NetlistError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    banner = "* " + "-" * 70
    text = "\n".join([
        banner,
        f"* {args.top}.spice    {args.top} in kit cells, from its netlist",
        banner,
        f"* Written by scripts/verilog_to_spice.py from {args.verilog}.",
        "* cells: " + " ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')}:{count}" for cell, count in sorted(used.items())),
        "",
        *wrap(lines),
        "",
    ])
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
