#!/usr/bin/env python3
"""Convert the sequencer's gate netlists into one flat SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

TOP = "wake_seq"
PORTS = ["clk", "en", "bias_en", "pre", "ready"]
RAILS = {"wake_seq_always_on": "vdd", "wake_seq_core": "vdd_sw"}
GROUND = "vss"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = {"VPWR", "VPB", "VGND", "VNB"}
# Every output pin name of sky130_fd_sc_hd. An output may be left open, an input never.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "HI", "LO", "SUM", "COUT", "COUT_N"}
KEYWORDS = {"module", "endmodule", "reg", "logic", "tri", "supply0", "supply1", "parameter",
            "localparam", "defparam", "always", "initial", "generate", "function", "task", "specify"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[bodh][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE | re.DOTALL)


class ConversionError(Exception):
    pass


# Kit pin order

def read_kit(path):
    """Pin order of every kit cell, and whether its subcircuit holds any device."""
    if not path.is_file():
        raise ConversionError(f"kit SPICE {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins, devices, cell = {}, {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].startswith(KIT_PREFIX):
            cell = fields[1]
            pins[cell], devices[cell] = fields[2:], False
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith("."):
            devices[cell] = True
    if not pins:
        raise ConversionError(f"no {KIT_PREFIX}* subcircuits in {path}")
    return pins, devices


# Verilog reader

def tokenize(text):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        kind, value = match.lastgroup, match.group()
        if kind in ("name", "number", "symbol"):
            tokens.append((value[1:] if value.startswith("\\") else value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens, self.index = tokens, 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise ConversionError(f"unexpected end of file, wanted {expected or 'more'}")
        value, line = self.tokens[self.index]
        if expected is not None and value != expected:
            raise ConversionError(f"line {line}: found {value!r}, wanted {expected!r}")
        self.index += 1
        return value

    def line(self):
        return self.tokens[min(self.index, len(self.tokens) - 1)][1]

    def name(self):
        line, value = self.line(), self.take()
        if not re.match(r"[^\d()\[\]{}.,;:=]", value):
            raise ConversionError(f"line {line}: found {value!r}, wanted a name")
        return value

    def integer(self):
        line, value = self.line(), self.take()
        if not value.isdigit():
            raise ConversionError(f"line {line}: found {value!r}, wanted an index")
        return int(value)

    def names_until_semicolon(self):
        names = [self.name()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        return names


def parse_verilog(text):
    reader = Reader(tokenize(text))
    modules = {}
    while reader.peek() is not None:
        reader.take("module")
        module = {"name": reader.name(), "ports": [], "nets": {}, "assigns": [], "instances": []}
        reader.take("(")
        if reader.peek() != ")":
            module["ports"].append(reader.name())
            while reader.peek() == ",":
                reader.take(",")
                module["ports"].append(reader.name())
        reader.take(")")
        reader.take(";")
        while reader.peek() != "endmodule":
            parse_item(reader, module)
        reader.take("endmodule")
        if module["name"] in modules:
            raise ConversionError(f"module {module['name']} defined twice")
        modules[module["name"]] = module
    return modules


def parse_item(reader, module):
    line, word = reader.line(), reader.take()
    if word in ("input", "output", "inout", "wire"):
        width = None
        if reader.peek() == "[":
            reader.take("[")
            msb = reader.integer()
            reader.take(":")
            lsb = reader.integer()
            reader.take("]")
            width = (msb, lsb)
        for net in reader.names_until_semicolon():
            module["nets"][net] = width
    elif word == "assign":
        left = parse_expression(reader)
        reader.take("=")
        module["assigns"].append((left, parse_expression(reader), line))
        reader.take(";")
    elif re.match(r"[A-Za-z_]", word) and word not in KEYWORDS:
        instance = {"type": word, "name": reader.name(), "pins": {}, "line": line}
        reader.take("(")
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.name()
            if pin in instance["pins"]:
                raise ConversionError(f"line {line}: pin {pin} connected twice")
            reader.take("(")
            if reader.peek() != ")":
                instance["pins"][pin] = parse_expression(reader)
            reader.take(")")
            if reader.peek() != ")":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        module["instances"].append(instance)
    else:
        raise ConversionError(f"line {line}: cannot parse statement starting {word!r}")


def parse_expression(reader):
    # Returns a list of (net, index) or ("1'b", value) bits, MSB first.
    if reader.peek() == "{":
        reader.take("{")
        bits = parse_expression(reader)
        while reader.peek() == ",":
            reader.take(",")
            bits += parse_expression(reader)
        reader.take("}")
        return bits
    line, value = reader.line(), reader.peek()
    constant = re.fullmatch(r"(\d+)'([bodh])([0-9a-fA-F_]+)", value or "")
    if constant:
        reader.take()
        width, base, digits = int(constant[1]), constant[2], constant[3].replace("_", "")
        number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
        return [("1'b", (number >> bit) & 1) for bit in reversed(range(width))]
    if value and "'" in value:
        raise ConversionError(f"line {line}: constant {value!r} is not 0 or 1 on every bit")
    net = reader.name()
    if reader.peek() != "[":
        return [(net, None)]
    reader.take("[")
    msb = lsb = reader.integer()
    if reader.peek() == ":":
        reader.take(":")
        lsb = reader.integer()
    reader.take("]")
    step = -1 if msb >= lsb else 1
    return [(net, index) for index in range(msb, lsb + step, step)]


# Flattening

class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def net_bits(module, net, line):
    if net not in module["nets"]:
        raise ConversionError(f"line {line}: net {net!r} is not declared in module {module['name']}")
    width = module["nets"][net]
    if width is None:
        return [(net, None)]
    msb, lsb = width
    step = -1 if msb >= lsb else 1
    return [(net, index) for index in range(msb, lsb + step, step)]


def flatten(modules, kit, nodes):
    pins_of, has_devices = kit
    cells, empty, used_modules = [], [], {TOP}

    def node_of(module, path, rail, bit, line):
        net, index = bit
        if net == "1'b":
            if rail is None:
                raise ConversionError(f"line {line}: constant in module {module['name']}, which has no rail")
            return rail if index else GROUND
        if net not in module["nets"]:
            raise ConversionError(f"line {line}: net {net!r} is not declared in module {module['name']}")
        width = module["nets"][net]
        if (width is None) != (index is None):
            raise ConversionError(f"line {line}: net {net!r} used with the wrong width")
        return (path, net, index)

    def expand(bits, module, line):
        expanded = []
        for net, index in bits:
            if net != "1'b" and index is None and module["nets"].get(net) is not None:
                expanded += net_bits(module, net, line)
            else:
                expanded.append((net, index))
        return expanded

    def walk(name, path, rail, parents):
        module = modules[name]
        for left, right, line in module["assigns"]:
            left, right = expand(left, module, line), expand(right, module, line)
            if len(left) != len(right):
                raise ConversionError(f"line {line}: assign of {len(right)} bits to {len(left)} bits")
            for first, second in zip(left, right):
                nodes.join(node_of(module, path, rail, first, line), node_of(module, path, rail, second, line))

        for instance in module["instances"]:
            line, kind = instance["line"], instance["type"]
            where = f"line {line}: {kind} {instance['name']}"
            if kind in modules:
                if kind in parents:
                    raise ConversionError(f"{where}: module {kind} instantiates itself")
                child = modules[kind]
                used_modules.add(kind)
                for pin in instance["pins"]:
                    if pin not in child["ports"]:
                        raise ConversionError(f"{where}: unknown port {pin}")
                child_path = path + (instance["name"],)
                for port in child["ports"]:
                    if port not in instance["pins"]:
                        raise ConversionError(f"{where}: port {port} is unconnected")
                    outside = expand(instance["pins"][port], module, line)
                    inside = net_bits(child, port, line)
                    if len(outside) != len(inside):
                        raise ConversionError(f"{where}: port {port} has {len(inside)} bits, "
                                              f"connected to {len(outside)}")
                    for first, second in zip(outside, inside):
                        nodes.join(node_of(module, path, rail, first, line),
                                   node_of(child, child_path, rail, second, line))
                walk(kind, child_path, RAILS.get(kind, rail), parents | {kind})
                continue

            if kind not in pins_of:
                raise ConversionError(f"{where}: unknown cell (not a subcircuit of the kit SPICE)")
            if "lpflow" in kind:
                raise ConversionError(f"{where}: lpflow cells are not allowed")
            if rail is None:
                raise ConversionError(f"{where}: cell in module {name}, which has no rail")
            for pin in instance["pins"]:
                if pin not in pins_of[kind] or pin in POWER_PINS:
                    raise ConversionError(f"{where}: unknown pin {pin}")
            # Tap and fill cells hold no device
            if not has_devices[kind]:
                empty.append(kind)
                continue

            connections = []
            for pin in pins_of[kind]:
                if pin in ("VPWR", "VPB"):
                    connections.append(rail)
                elif pin in ("VGND", "VNB"):
                    connections.append(GROUND)
                elif pin in instance["pins"]:
                    bits = expand(instance["pins"][pin], module, line)
                    if len(bits) != 1:
                        raise ConversionError(f"{where}: pin {pin} connected to {len(bits)} bits")
                    connections.append(node_of(module, path, rail, bits[0], line))
                elif pin in OUTPUT_PINS:
                    connections.append(("unused", path + (instance["name"],), pin))
                else:
                    raise ConversionError(f"{where}: pin {pin} is unconnected")
            cells.append({"kind": kind, "pins": pins_of[kind], "path": path + (instance["name"],),
                          "rail": rail, "connections": connections})

    walk(TOP, (), None, {TOP})
    unused = sorted(set(modules) - used_modules)
    if unused:
        raise ConversionError(f"module {unused[0]} is not used under {TOP}")
    return cells, empty


# Naming and checks

def spice_name(*parts):
    text = "_".join(str(part) for part in parts if part is not None)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def name_nodes(cells, nodes):
    for cell in cells:
        for node in cell["connections"]:
            nodes.find(node)
    groups = {}
    for node in list(nodes.parent):
        groups.setdefault(nodes.find(node), []).append(node)

    names, taken = {}, {GROUND, *RAILS.values(), *PORTS}
    for root, group in groups.items():
        fixed = sorted(node[1] for node in group if node[0] == () and node[1] in PORTS)
        fixed += sorted(node for node in group if isinstance(node, str))
        if len(fixed) > 1:
            raise ConversionError(f"{' and '.join(fixed)} are shorted together")
        if fixed:
            names[root] = fixed[0]
            continue
        nets = [node for node in group if node[0] != "unused"]
        if nets:
            # Prefer the highest level and a name from the RTL over a Yosys one
            path, net, index = min(nets, key=lambda node: (len(node[0]), node[1].startswith("_"),
                                                           node[0], node[1], node[2] or 0))
            base = spice_name(*path, net, index)
        else:
            base = spice_name("unused", *root[1], root[2])
        name, suffix = base, 1
        while name in taken:
            suffix += 1
            name = f"{base}_{suffix}"
        names[root] = name
        taken.add(name)
    return names


def check_nets(cells, nodes, names):
    reach = {}
    for cell in cells:
        for pin, node in zip(cell["pins"], cell["connections"]):
            if pin not in POWER_PINS:
                reach.setdefault(nodes.find(node), []).append(
                    (f"{cell['kind']} {'.'.join(cell['path'])} pin {pin}", pin))
    reached = {names[root] for root in reach}
    fixed = {GROUND, *RAILS.values(), *PORTS}
    for port in PORTS:
        if port not in reached:
            raise ConversionError(f"port {port} reaches no cell")
    # A net on one output alone is an open output, which synthesis leaves on an unused adder bit
    for root, pins in reach.items():
        if len(pins) == 1 and names[root] not in fixed and root[0] != "unused" and pins[0][1] not in OUTPUT_PINS:
            raise ConversionError(f"net {names[root]} reaches only {pins[0][0]}")


def convert(verilog_paths, kit_path):
    kit = read_kit(kit_path)
    modules = {}
    for path in verilog_paths:
        if not path.is_file():
            raise ConversionError(f"gate netlist {path} not found")
        try:
            parsed = parse_verilog(path.read_text())
        except ConversionError as error:
            raise ConversionError(f"{path}: {error}") from None
        for name, module in parsed.items():
            if name in modules:
                raise ConversionError(f"module {name} defined twice, again in {path}")
            modules[name] = module
    if TOP not in modules:
        raise ConversionError(f"no module {TOP} in {' '.join(map(str, verilog_paths))}")
    if modules[TOP]["ports"] != PORTS:
        raise ConversionError(f"{TOP} has ports {' '.join(modules[TOP]['ports'])}, wanted {' '.join(PORTS)}")

    nodes = Nodes()
    cells, empty = flatten(modules, kit, nodes)
    names = name_nodes(cells, nodes)
    check_nets(cells, nodes, names)

    lines = [f"* Generated by scripts/gates_to_spice.py from {', '.join(map(str, verilog_paths))}, do not edit",
             "* The kit cells' own subcircuits come from sky130_fd_sc_hd.spice, included by the deck"]
    if empty:
        lines.append(f"* {len(empty)} tap and fill cells without devices are left out")
    lines += ["", f".subckt {TOP} {' '.join(PORTS)} {' '.join(RAILS.values())} {GROUND}"]
    instance_names = set()
    rail = None
    for cell in cells:
        if cell["rail"] != rail:
            rail = cell["rail"]
            owner = [module for module, module_rail in RAILS.items() if module_rail == rail]
            lines.append(f"* {' '.join(owner)} on {rail}")
        instance = "x" + spice_name(*cell["path"])
        if instance in instance_names:
            raise ConversionError(f"instance name {instance} used twice")
        instance_names.add(instance)
        pins = " ".join(names[nodes.find(node)] for node in cell["connections"])
        lines.append(f"{instance} {pins} {cell['kind']}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n", sorted({cell["kind"] for cell in cells})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, nargs="+",
                        help="gate netlists that together hold the top and every module under it")
    parser.add_argument("spice", type=Path, help="SPICE file to write")
    parser.add_argument("--cells", type=Path, help="file for the list of kit cells used, one a line")
    parser.add_argument("--kit", type=Path, help="kit SPICE with the cells' .subckt lines "
                                                 "(default: from $PDK_ROOT)")
    arguments = parser.parse_args()

    try:
        kit = arguments.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise ConversionError("PDK_ROOT is not set, so the kit SPICE cannot be found")
            kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
        text, kinds = convert(arguments.verilog, kit)
    except (ConversionError, OSError, UnicodeDecodeError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(text)
    if arguments.cells:
        arguments.cells.parent.mkdir(parents=True, exist_ok=True)
        arguments.cells.write_text("".join(kind + "\n" for kind in kinds))
    else:
        print("\n".join(kinds), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
