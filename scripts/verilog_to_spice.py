#!/usr/bin/env python3
"""Convert a Yosys gate-level netlist of kit cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys
import tempfile

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = ("VDD", "VSS")
CONSTANT_RAILS = {"0": "VSS", "1": "VDD"}


class ConversionError(Exception):
    pass


# Verilog tokens

TOKEN = re.compile(
    r"""(?:
        (?P<escaped>\\\S+)
      | (?P<constant>\d*\s*'\s*[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ_]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{}:;,.=\#])
    )""",
    re.VERBOSE,
)
SPACE = re.compile(r"\s*")


def strip_comments(text):
    # Keep the newlines of block comments so that line numbers stay right
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n") + " ",
                  text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    text = strip_comments(text)
    tokens = []
    line = 1
    position = SPACE.match(text).end()
    while position < len(text):
        line += text.count("\n", tokens[-1][3] if tokens else 0, position)
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].splitlines()[0][:40]
            raise ConversionError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        elif kind == "constant":
            value = re.sub(r"\s+", "", value)
        tokens.append((kind, value, line, position))
        position = SPACE.match(text, match.end()).end()
    return [token[:3] for token in tokens]


def constant_bits(text, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", text)
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if re.search(r"[xz]", digits):
        raise ConversionError(f"line {line}: undefined constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(match.group(1)) if match.group(1) else 32
    return [("const", str((value >> bit) & 1)) for bit in reversed(range(width))]


# Netlist parser

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            found = token[1] or "end of file"
            raise ConversionError(f"line {token[2]}: expected {wanted}, found '{found}'")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] in ("symbol", "name"):
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            found.append(self.module())
        if not found:
            raise ConversionError("no module in netlist")
        return found

    def module(self):
        self.take("name", "module")
        module = Module(self.take("name")[1])
        self.take("symbol", "(")
        if not self.accept(")"):
            module.ports.append(self.take("name")[1])
            while self.accept(","):
                module.ports.append(self.take("name")[1])
            self.take("symbol", ")")
        self.take("symbol", ";")

        while not self.accept("endmodule"):
            kind, word, line = self.peek()
            if kind == "end":
                raise ConversionError(f"module {module.name} has no endmodule")
            if kind != "name":
                raise ConversionError(f"line {line}: unexpected '{word}'")
            if word in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module)
            elif word == "assign":
                self.take()
                left = self.expression(module)
                self.take("symbol", "=")
                right = self.expression(module)
                self.take("symbol", ";")
                if len(left) != len(right):
                    raise ConversionError(f"line {line}: assign of unequal widths")
                module.assigns.extend(zip(left, right))
            else:
                self.instance(module)

        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        keyword = self.take()[1]
        width = self.range()
        while True:
            name = self.take("name")[1]
            module.widths[name] = width
            if keyword in ("input", "output", "inout"):
                module.directions[name] = keyword
            if not self.accept(","):
                break
        self.take("symbol", ";")

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take("number")[1])
        self.take("symbol", ":")
        low = int(self.take("number")[1])
        self.take("symbol", "]")
        return (high, low)

    def expression(self, module):
        kind, value, line = self.peek()
        if kind == "constant":
            self.take()
            return constant_bits(value, line)
        if self.accept("{"):
            bits = self.expression(module)
            while self.accept(","):
                bits += self.expression(module)
            self.take("symbol", "}")
            return bits
        name = self.take("name")[1]
        if name not in module.widths:
            raise ConversionError(f"line {line}: undeclared net {name}")
        width = module.widths[name]
        if self.accept("["):
            bit = int(self.take("number")[1])
            self.take("symbol", "]")
            if width is None or not min(width) <= bit <= max(width):
                raise ConversionError(f"line {line}: {name}[{bit}] is out of range")
            return [("net", f"{name}[{bit}]")]
        if width is None:
            return [("net", name)]
        high, low = width
        step = -1 if high >= low else 1
        return [("net", f"{name}[{bit}]") for bit in range(high, low + step, step)]

    def instance(self, module):
        cell, line = self.take("name")[1:]
        if self.peek()[1] == "#":
            raise ConversionError(f"line {line}: parameters on cell {cell} are not supported")
        name = self.take("name")[1]
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take("symbol", ".")
                pin = self.take("name")[1]
                self.take("symbol", "(")
                if self.accept(")"):
                    bits = []
                else:
                    bits = self.expression(module)
                    self.take("symbol", ")")
                if len(bits) > 1:
                    raise ConversionError(f"line {line}: pin {name}.{pin} is wider than one bit")
                if pin in pins:
                    raise ConversionError(f"line {line}: pin {name}.{pin} is connected twice")
                if bits:
                    pins[pin] = bits[0]
                if not self.accept(","):
                    break
            self.take("symbol", ")")
        self.take("symbol", ";")
        module.instances.append((name, cell, pins, line))


# Kit views

def read_subcircuits(path):
    """Pin order of every .subckt in the kit SPICE file."""
    subcircuits = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins = [word for word in words[2:] if "=" not in word]
        subcircuits[words[1]] = pins
    return subcircuits


def read_directions(path, cells):
    """Signal pin directions of the given cells from a Liberty file."""
    directions = {}
    cell = pin = None
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = cell_pattern.match(line)
            if match:
                cell = match.group(1) if match.group(1) in cells else None
                pin = None
                if cell:
                    directions[cell] = {}
                continue
            if cell is None:
                continue
            match = pin_pattern.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_pattern.match(line)
            if match and pin:
                directions[cell][pin] = match.group(1)
                pin = None
    return directions


# Net naming

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Names:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def claim(self, text):
        base = spice_name(text)
        name, count = base, 1
        while name.lower() in self.used:
            name = f"{base}_{count}"
            count += 1
        self.used.add(name.lower())
        return name


# Conversion

def convert(netlist_text, subcircuits, liberty_path, top=None, port_order=None, source="netlist"):
    modules = Parser(netlist_text).modules()
    if top is None:
        if len(modules) != 1:
            raise ConversionError("netlist has several modules, name the top one")
        module = modules[0]
    else:
        matches = [module for module in modules if module.name == top]
        if not matches:
            raise ConversionError(f"module {top} not found")
        module = matches[0]

    for name, cell, pins, line in module.instances:
        if cell not in subcircuits:
            raise ConversionError(f"line {line}: unknown cell {cell} ({name})")
    used_cells = {cell for _, cell, _, _ in module.instances}
    directions = read_directions(liberty_path, used_cells)
    for cell in used_cells:
        if cell not in directions:
            raise ConversionError(f"cell {cell} is not in {liberty_path}")

    # Subcircuit ports
    ports = list(module.ports) if port_order is None else list(port_order)
    if sorted(ports) != sorted(module.ports):
        raise ConversionError(
            f"port order {' '.join(ports)} does not match the ports of {module.name}: "
            f"{' '.join(module.ports)}")
    port_bits = []
    for port in ports:
        if module.widths[port] is not None:
            raise ConversionError(f"bus port {port} is not supported")
        if module.directions[port] == "inout":
            raise ConversionError(f"inout port {port} is not supported")
        if port.upper() in RAILS or spice_name(port) != port:
            raise ConversionError(f"port name {port} cannot be used in SPICE")
        port_bits.append(("net", port))
    lower = [port.lower() for port in ports]
    if len(set(lower)) != len(lower):
        raise ConversionError("port names differ only in case")

    # Aliases from assign statements
    nets = Nets()
    for left, right in module.assigns:
        if left[0] == "const":
            raise ConversionError("assign to a constant")
        nets.union(left, right)

    classes = {}
    for bit in list(nets.parent):
        classes.setdefault(nets.find(bit), []).append(bit)

    names = Names(reserved=list(RAILS) + ports)
    net_names = {}
    for members in classes.values():
        members.sort()
        in_ports = [bit for bit in members if bit in port_bits]
        constants = sorted({CONSTANT_RAILS[bit[1]] for bit in members if bit[0] == "const"})
        if len(in_ports) > 1:
            raise ConversionError(
                "ports " + " and ".join(bit[1] for bit in in_ports) + " are shorted by assign")
        if in_ports and constants:
            raise ConversionError(f"port {in_ports[0][1]} is tied to a constant")
        if len(constants) > 1:
            raise ConversionError("constants 0 and 1 are shorted by assign")
        if in_ports:
            name = in_ports[0][1]
        elif constants:
            name = constants[0]
        else:
            name = None
        for bit in members:
            net_names[bit] = name

    def net_of(bit):
        if bit[0] == "const":
            return CONSTANT_RAILS[bit[1]]
        if bit in port_bits:
            return bit[1]
        root = nets.find(bit)
        if net_names.get(root) is None:
            name = names.claim(root[1])
            for member in classes.get(root, [root]):
                net_names[member] = name
        return net_names[root]

    # Cell instances
    instance_names = Names()
    drivers = {}
    loads = {}
    for port in ports:
        if module.directions[port] == "input":
            drivers.setdefault(port, []).append(f"input {port}")
        else:
            loads.setdefault(port, []).append(f"output {port}")

    lines = []
    for name, cell, pins, line in module.instances:
        pin_order = subcircuits[cell]
        for pin in pins:
            if pin not in pin_order:
                raise ConversionError(f"line {line}: cell {cell} has no pin {pin}")
            if pin in POWER_PINS:
                raise ConversionError(f"line {line}: power pin {name}.{pin} in the netlist")
        instance = "X" + instance_names.claim(name)
        nodes = []
        for pin in pin_order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            direction = directions[cell].get(pin)
            if direction is None:
                raise ConversionError(f"cell {cell} pin {pin} has no direction in the Liberty file")
            if pin not in pins:
                if direction != "output":
                    raise ConversionError(f"line {line}: input {name}.{pin} is not connected")
                nodes.append(names.claim(f"{name}_{pin}_nc"))
                continue
            net = net_of(pins[pin])
            nodes.append(net)
            if direction in ("output", "inout"):
                drivers.setdefault(net, []).append(f"{name}.{pin}")
            if direction in ("input", "inout"):
                loads.setdefault(net, []).append(f"{name}.{pin}")
        lines.append(" ".join([instance] + nodes + [cell]))

    # Connectivity checks
    for net, users in loads.items():
        if net in RAILS:
            continue
        if net not in drivers:
            raise ConversionError(f"net {net} has no driver (read by {', '.join(users)})")
    for net, sources in drivers.items():
        if net in RAILS:
            raise ConversionError(f"{', '.join(sources)} drives the {net} rail")
        if len(sources) > 1:
            raise ConversionError(f"net {net} has several drivers: {', '.join(sources)}")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {source}, do not edit",
        f".subckt {module.name} {' '.join(ports)} VDD VSS",
    ]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("--cells", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--liberty", required=True, help="kit Liberty file, for pin directions")
    parser.add_argument("--top", help="module to convert, if the netlist has several")
    parser.add_argument("--ports", help="subcircuit port order, space separated (rails come last)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(
            text,
            read_subcircuits(args.cells),
            args.liberty,
            top=args.top,
            port_order=args.ports.split() if args.ports else None,
            source=args.netlist,
        )
    except (ConversionError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so that a failed run leaves no output behind
    directory = os.path.dirname(os.path.abspath(args.output))
    handle = tempfile.NamedTemporaryFile("w", dir=directory, delete=False, suffix=".tmp")
    with handle:
        handle.write(spice)
    os.replace(handle.name, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
