#!/usr/bin/env python3
# ============================================================================
# type_netlist.py  gate netlist to a transistor-level SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)|(\d+)|(.))", re.S)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- kit cells

def read_cells(path):
    """Port order of every .subckt in a SPICE library."""
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


# ---------------------------------------------------------------- Verilog reader

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        position = match.end()
        escaped, name, constant, number, symbol = match.groups()
        if escaped is not None:
            tokens.append(("name", escaped[1:]))
        elif name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("constant", constant))
        elif number is not None:
            tokens.append(("number", number))
        elif symbol is not None and not symbol.isspace():
            tokens.append(("symbol", symbol))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of netlist")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"expected {wanted!r}, found {token[1]!r} (token {self.index})")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek() == ("symbol", value):
            self.index += 1
            return True
        return False

    def net(self):
        kind, value = self.peek()
        if kind == "constant":
            raise NetlistError(f"constant {value} on a net; tie cells must drive constants")
        name = self.take("name")
        if self.accept("["):
            bit = self.take("number")
            self.take("symbol", "]")
            name = f"{name}[{bit}]"
        return name


def parse_verilog(text, top=None):
    """Ports, declared nets, aliases and instances of one flat module."""
    reader = Reader(tokenize(text))
    modules = {}

    while reader.peek()[0] != "end":
        reader.take("name", "module")
        name = reader.take("name")
        module = {"ports": [], "directions": {}, "nets": set(), "aliases": [], "instances": []}

        reader.take("symbol", "(")
        if not reader.accept(")"):
            while True:
                module["ports"].append(reader.take("name"))
                if reader.accept(")"):
                    break
                reader.take("symbol", ",")
        reader.take("symbol", ";")

        while True:
            keyword = reader.take("name")
            if keyword == "endmodule":
                break

            if keyword in ("input", "output", "inout", "wire"):
                width = None
                if reader.accept("["):
                    high = int(reader.take("number"))
                    reader.take("symbol", ":")
                    low = int(reader.take("number"))
                    reader.take("symbol", "]")
                    width = (min(high, low), max(high, low))
                while True:
                    net = reader.take("name")
                    if width is None:
                        module["nets"].add(net)
                    else:
                        module["nets"].update(f"{net}[{bit}]" for bit in range(width[0], width[1] + 1))
                    if keyword != "wire":
                        if width is not None:
                            raise NetlistError(f"vector port {net}; split the ports before typing")
                        module["directions"][net] = keyword
                    if reader.accept(";"):
                        break
                    reader.take("symbol", ",")
                continue

            if keyword == "assign":
                left = reader.net()
                reader.take("symbol", "=")
                right = reader.net()
                reader.take("symbol", ";")
                module["aliases"].append((left, right))
                continue

            # cell instance
            instance = reader.take("name")
            pins = {}
            reader.take("symbol", "(")
            if not reader.accept(")"):
                while True:
                    reader.take("symbol", ".")
                    pin = reader.take("name")
                    reader.take("symbol", "(")
                    if reader.accept(")"):
                        raise NetlistError(f"pin {pin} of {instance} ({keyword}) is unconnected")
                    net = reader.net()
                    reader.take("symbol", ")")
                    if pin in pins:
                        raise NetlistError(f"pin {pin} of {instance} is connected twice")
                    pins[pin] = net
                    if reader.accept(")"):
                        break
                    reader.take("symbol", ",")
            reader.take("symbol", ";")
            module["instances"].append((keyword, instance, pins))

        modules[name] = module

    if not modules:
        raise NetlistError("no module in netlist")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}); name the top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not in netlist")
    return top, modules[top]


# ---------------------------------------------------------------- typing

def spice_name(net):
    name = re.sub(r"\[(\d+)\]$", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def type_netlist(text, cells, source, top=None, ports=None):
    """SPICE subcircuit of kit cells, its signal ports in the module's order or in ports."""
    top, module = parse_verilog(text, top)

    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    order = module["ports"]
    if ports is not None:
        if sorted(ports) != sorted(order) or len(set(ports)) != len(ports):
            raise NetlistError(f"ports {' '.join(ports)} are not the ports of {top} "
                               f"({' '.join(order)})")
        order = list(ports)
    for port in SUPPLIES.values():
        if port in module["nets"]:
            raise NetlistError(f"net {port} clashes with the supply of the same name")

    # merge aliased nets, keeping port names
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["aliases"]:
        for net in (left, right):
            if net not in module["nets"]:
                raise NetlistError(f"assign uses undeclared net {net}")
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in module["ports"] and right in module["ports"]:
            raise NetlistError(f"ports {left} and {right} are shorted")
        if right in module["ports"]:
            parent[left] = right
        else:
            parent[right] = left

    names = {}
    for net in module["nets"]:
        typed = spice_name(find(net))
        other = names.setdefault(typed, find(net))
        if other != find(net):
            raise NetlistError(f"nets {other} and {find(net)} both type as {typed}")

    lines = [
        f"* generated by sim/type_netlist.py from {source}; do not edit",
        f".subckt {top} {' '.join(order + list(SUPPLIES.values()))}",
    ]
    used = set()
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} (instance {instance})")
        order = cells[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"cell {cell} has no signal pin {pin} (instance {instance})")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins:
                net = pins[port]
                if net not in module["nets"]:
                    raise NetlistError(f"pin {port} of {instance} is on undeclared net {net}")
                nodes.append(spice_name(find(net)))
                used.add(find(net))
            else:
                raise NetlistError(f"pin {port} of {instance} ({cell}) is unconnected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")

    for port in module["ports"]:
        if find(port) not in used:
            raise NetlistError(f"port {port} reaches no cell")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Type a Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="structural Verilog from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library giving each cell's port order")
    parser.add_argument("--top", help="module to type (default: the only one)")
    parser.add_argument("--ports", help="signal ports of the subcircuit in order, comma-separated "
                                        "(default: the module's order)")
    arguments = parser.parse_args(argv)
    ports = arguments.ports.split(",") if arguments.ports is not None else None

    cells_path = arguments.cells
    if cells_path is None:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            print("type_netlist: error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells_path = os.path.join(kit, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    try:
        cells = read_cells(cells_path)
        with open(arguments.netlist) as handle:
            text = handle.read()
        typed = type_netlist(text, cells, arguments.netlist, arguments.top, ports)
    except (NetlistError, OSError) as error:
        print(f"type_netlist: error: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(typed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
