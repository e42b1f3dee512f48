#!/usr/bin/env python3
"""Turn the Yosys gate netlist of hpf_seq into a SPICE subckt of sg13g2 cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SCRIPT = "scripts/gates_to_spice.py"
TOP = "hpf_seq"

# SPICE port order and the Verilog bit behind each port
PORTS = [
    ("VDDL", None),
    ("VSS", None),
    ("CLK", ("clk", None)),
    ("RST_N", ("rst_n", None)),
    ("CTRL0", ("ctrl", 0)),
    ("CTRL1", ("ctrl", 1)),
    ("CTRL2", ("ctrl", 2)),
    ("BOOST", ("boost", None)),
    ("BOOST_BIAS", ("boost_bias", None)),
    ("BR1", ("br", 1)),
    ("BR2", ("br", 2)),
    ("BR3", ("br", 3)),
    ("BR4", ("br", 4)),
    ("READY", ("ready", None)),
]
SUPPLY = "VDDL"
GROUND = "VSS"

# Cell pins that drive their net; every other pin is an input
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}
CELL_SUPPLY_PINS = {"VDD": SUPPLY, "VSS": GROUND}

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[\[\]{}():,.=\#])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def fail(message):
    print(f"gates_to_spice: error: {message}", file=sys.stderr)
    sys.exit(1)


def default_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# Kit subckt pin order

def read_cell_pins(path):
    pins = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        index += 1
        if not fields or fields[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            fields += lines[index][1:].split()
            index += 1
        ports = [field for field in fields[2:] if "=" not in field]
        pins[fields[1]] = ports
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


# Verilog statements

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def split_statements(text):
    """Return (line, text) for each statement; endmodule stands alone."""
    statements = []
    current = []
    start_line = None
    line = 1
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            if start_line is None:
                start_line = line
            current.append(text[index:end] + " ")
            index = end
            continue
        if char == "\n":
            line += 1
        if char == ";":
            statements.append((start_line, "".join(current).strip()))
            current = []
            start_line = None
        else:
            if start_line is None and not char.isspace():
                start_line = line
            current.append(char)
            body = "".join(current).strip()
            if body == "endmodule" and (index + 1 == len(text) or not text[index + 1].isalnum()):
                statements.append((start_line, body))
                current = []
                start_line = None
        index += 1
    rest = "".join(current).strip()
    if rest:
        raise NetlistError(f"line {start_line}: unterminated statement: {rest[:60]}")
    return statements


def tokenize(text, line):
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse near: {text[position:position + 40]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits(self, name, line):
        if name not in self.ranges:
            raise NetlistError(f"line {line}: undeclared net {name}")
        msb, lsb = self.ranges[name]
        if msb is None:
            return [(name, None)]
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


class Parser:
    def __init__(self, tokens, line, module):
        self.tokens = tokens
        self.position = 0
        self.line = line
        self.module = module

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            want = value or kind or "a token"
            raise NetlistError(f"line {self.line}: expected {want}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def at(self, value):
        return self.peek()[1] == value

    def done(self):
        return self.position >= len(self.tokens)

    def expect_end(self):
        if not self.done():
            raise NetlistError(f"line {self.line}: unexpected {self.peek()[1]!r}")

    def range(self):
        self.take(value="[")
        msb = int(self.take("number"))
        self.take(value=":")
        lsb = int(self.take("number"))
        self.take(value="]")
        return msb, lsb

    def constant_bits(self, text):
        size, digits = text.split("'")
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[digits[0].lower()]
        digits = digits[1:].replace("_", "")
        if any(char in "xXzZ" for char in digits):
            raise NetlistError(f"line {self.line}: undefined constant {text}")
        value = int(digits, base)
        width = int(size) if size else max(value.bit_length(), 1)
        return [("'", (value >> index) & 1) for index in range(width - 1, -1, -1)]

    def expression(self):
        """Bits of one expression, most significant first."""
        if self.at("{"):
            self.take(value="{")
            bits = self.expression()
            while self.at(","):
                self.take(value=",")
                bits += self.expression()
            self.take(value="}")
            return bits
        kind, value = self.peek()
        if kind == "number":
            self.take()
            if "'" not in value:
                raise NetlistError(f"line {self.line}: unsized constant {value}")
            return self.constant_bits(value)
        name = self.take("name")
        if not self.at("["):
            return self.module.bits(name, self.line)
        self.take(value="[")
        first = int(self.take("number"))
        last = first
        if self.at(":"):
            self.take(value=":")
            last = int(self.take("number"))
        self.take(value="]")
        declared = self.module.bits(name, self.line)
        step = -1 if first >= last else 1
        bits = [(name, index) for index in range(first, last + step, step)]
        for bit in bits:
            if bit not in declared:
                raise NetlistError(f"line {self.line}: {name}[{bit[1]}] is out of range")
        return bits


def parse_verilog(path):
    module = Module()
    text = strip_comments(Path(path).read_text())
    finished = False
    for line, statement in split_statements(text):
        if finished:
            raise NetlistError(f"line {line}: text after endmodule: {statement[:60]}")
        try:
            parse_statement(module, line, statement)
        except NetlistError as error:
            detail = re.sub(r"^line \d+: ", "", str(error))
            raise NetlistError(f"line {line}: unparsed statement '{statement[:60]}': {detail}")
        finished = statement == "endmodule"

    if not module.name:
        raise NetlistError("no module found")
    if not finished:
        raise NetlistError("missing endmodule")
    return module


def parse_statement(module, line, statement):
    tokens = tokenize(statement, line)
    parser = Parser(tokens, line, module)
    keyword = tokens[0][1]

    if keyword == "module":
        if module.name:
            raise NetlistError(f"line {line}: more than one module")
        parser.take()
        module.name = parser.take("name")
        parser.take(value="(")
        while not parser.at(")"):
            module.ports.append(parser.take("name"))
            if not parser.at(")"):
                parser.take(value=",")
        parser.take(value=")")
        parser.expect_end()

    elif keyword in ("input", "output", "inout", "wire"):
        parser.take()
        if keyword != "wire" and parser.at("wire"):
            parser.take()
        span = parser.range() if parser.at("[") else (None, None)
        while True:
            name = parser.take("name")
            if module.ranges.get(name, span) != span:
                raise NetlistError(f"line {line}: {name} declared with two widths")
            module.ranges[name] = span
            if keyword != "wire":
                module.directions[name] = keyword
            if not parser.at(","):
                break
            parser.take(value=",")
        parser.expect_end()

    elif keyword == "assign":
        parser.take()
        left = parser.expression()
        parser.take(value="=")
        right = parser.expression()
        parser.expect_end()
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign widths differ ({len(left)} and {len(right)})")
        module.assigns.append((line, list(zip(left, right))))

    elif keyword == "endmodule":
        parser.take()
        parser.expect_end()

    elif tokens[0][0] == "name" and parser.peek(1)[0] == "name":
        cell = parser.take()
        instance = parser.take()
        parser.take(value="(")
        connections = {}
        while not parser.at(")"):
            parser.take(value=".")
            pin = parser.take("name")
            parser.take(value="(")
            bits = [] if parser.at(")") else parser.expression()
            parser.take(value=")")
            if pin in connections:
                raise NetlistError(f"line {line}: {instance} connects pin {pin} twice")
            connections[pin] = bits
            if not parser.at(")"):
                parser.take(value=",")
        parser.take(value=")")
        parser.expect_end()
        module.instances.append((line, cell, instance, connections))

    else:
        raise NetlistError("not a declaration, assign or cell instance")


# Net naming

class Nets:
    """Union of nets joined by assign, with one SPICE name per group."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        result = {}
        for bit in list(self.parent):
            result.setdefault(self.find(bit), []).append(bit)
        return result


def spice_name(bit):
    name, index = bit
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if index is not None:
        name = f"{name}_{index}"
    if not name[0].isalpha():
        name = "n" + name
    return name


def convert(module, cell_pins):
    if module.name != TOP:
        raise NetlistError(f"top module is {module.name}, expected {TOP}")

    # Top-level ports
    port_of_bit = {}
    for spice_port, bit in PORTS:
        if bit is None:
            continue
        if bit[0] not in module.directions:
            raise NetlistError(f"Verilog port {bit[0]} is missing")
        if bit not in module.bits(bit[0], 0):
            raise NetlistError(f"Verilog port bit {bit[0]}[{bit[1]}] is missing")
        port_of_bit[bit] = spice_port
    for name in module.ports:
        for bit in module.bits(name, 0):
            if bit not in port_of_bit:
                raise NetlistError(f"Verilog port bit {spice_name(bit)} has no SPICE port")

    # Aliases from assign
    nets = Nets()
    for line, pairs in module.assigns:
        for left, right in pairs:
            if left[0] == "'":
                raise NetlistError(f"line {line}: assign to a constant")
            nets.join(left, right)

    names = {}
    tie_cells = []
    for members in nets.groups().values():
        ports = sorted({port_of_bit[bit] for bit in members if bit in port_of_bit})
        constants = sorted({bit[1] for bit in members if bit[0] == "'"})
        if len(ports) > 1:
            raise NetlistError(f"ports {', '.join(ports)} are shorted together; buffer them in synthesis")
        if len(constants) > 1:
            raise NetlistError("a net is tied to both 0 and 1")
        if ports and constants:
            # A constant port gets its own tie cell so it stays a separate node
            cell = "sg13g2_tiehi" if constants[0] else "sg13g2_tielo"
            tie_cells.append((cell, ports[0]))
            name = ports[0]
        elif ports:
            name = ports[0]
        elif constants:
            name = SUPPLY if constants[0] else GROUND
        else:
            name = spice_name(sorted(members, key=str)[0])
        for bit in members:
            names[bit] = name

    def net(bit):
        if bit in names:
            return names[bit]
        if bit[0] == "'":
            return SUPPLY if bit[1] else GROUND
        if bit in port_of_bit:
            return port_of_bit[bit]
        return spice_name(bit)

    # Cell instances
    lines = []
    drivers = {}
    loads = {}
    used_names = {}
    for line, cell, instance, connections in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"line {line}: unknown cell {cell} (instance {instance})")
        pins = cell_pins[cell]
        for pin in connections:
            if pin not in pins or pin in CELL_SUPPLY_PINS:
                raise NetlistError(f"line {line}: {cell} has no signal pin {pin} (instance {instance})")
        nodes = []
        for pin in pins:
            if pin in CELL_SUPPLY_PINS:
                nodes.append(CELL_SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"line {line}: pin {pin} of {instance} has {len(bits)} bits")
            node = net(bits[0])
            nodes.append(node)
            if pin in OUTPUT_PINS:
                if node in (SUPPLY, GROUND) or node in drivers:
                    raise NetlistError(f"line {line}: net {node} has more than one driver")
                drivers[node] = instance
            else:
                loads.setdefault(node, instance)
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\"))
        if element in used_names:
            raise NetlistError(f"line {line}: instance name {element} is used twice")
        used_names[element] = instance
        lines.append(f"{element} {' '.join(nodes)} {cell}")

    for index, (cell, port) in enumerate(tie_cells):
        pins = cell_pins[cell]
        nodes = [CELL_SUPPLY_PINS.get(pin, port) for pin in pins]
        lines.append(f"Xtie{index} {' '.join(nodes)} {cell}")
        drivers[port] = f"Xtie{index}"

    # Connectivity checks
    inputs = {port_of_bit[bit] for bit in port_of_bit if module.directions[bit[0]] == "input"}
    outputs = {port_of_bit[bit] for bit in port_of_bit if module.directions[bit[0]] == "output"}
    for node, instance in sorted(loads.items()):
        if node not in drivers and node not in inputs and node not in (SUPPLY, GROUND):
            raise NetlistError(f"net {node} (read by {instance}) has no driver")
    for node in sorted(outputs):
        if node not in drivers:
            raise NetlistError(f"output {node} has no driver")
    for node in sorted(inputs):
        if node in drivers:
            raise NetlistError(f"input {node} is driven by {drivers[node]}")

    return lines


def main():
    repository = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, default=repository / "build/seq/hpf_seq.v")
    parser.add_argument("--output", type=Path, default=repository / "build/seq/hpf_seq.spice")
    parser.add_argument("--cells", type=Path, default=default_cell_library(),
                        help="kit standard-cell SPICE file (default from $PDK_ROOT)")
    arguments = parser.parse_args()

    if arguments.cells is None:
        fail("PDK_ROOT is not set and --cells was not given")
    for path in (arguments.verilog, arguments.cells):
        if not path.is_file():
            fail(f"cannot read {path}")

    try:
        cell_pins = read_cell_pins(arguments.cells)
        module = parse_verilog(arguments.verilog)
        body = convert(module, cell_pins)
    except NetlistError as error:
        fail(f"{arguments.verilog}: {error}")

    try:
        source = arguments.verilog.resolve().relative_to(repository)
    except ValueError:
        source = arguments.verilog
    header = [
        f"* Generated by {SCRIPT} from {source}; do not edit",
        f".subckt {TOP} {' '.join(port for port, _ in PORTS)}",
    ]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(header + body + [f".ends {TOP}", ""]))
    print(f"gates_to_spice: wrote {arguments.output} ({len(body)} cells)")


if __name__ == "__main__":
    main()
