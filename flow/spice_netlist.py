# Routed gate netlist to SPICE

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VDD": "vdd", "VSS": "vss"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<number>\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<symbol>[()\[\]:;,.=])
""", re.VERBOSE | re.DOTALL)
DECLARATIONS = ("input", "output", "inout", "wire")
LIBERTY_CELL = re.compile(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{")
LIBERTY_PIN = re.compile(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?\bdirection\s*:\s*\"?(\w+)")


class NetlistError(Exception):
    """The netlist or the cell library cannot be turned into a SPICE subcircuit."""


# Read the pin order of every kit cell
def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    cells = {}
    for line in text.splitlines():
        found = SUBCKT.match(line.strip())
        if found:
            cells[found.group(1)] = found.group(2).split()
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


# Read the direction of every cell pin from the Liberty
def read_directions(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    starts = list(LIBERTY_CELL.finditer(text))
    if not starts:
        raise NetlistError(f"{path}: no cell group")
    directions = {}
    for here, after in zip(starts, starts[1:] + [None]):
        body = text[here.end():after.start() if after else len(text)]
        directions[here.group(1)] = {pin: kind for pin, kind in LIBERTY_PIN.findall(body)}
    return directions


def tokens(path, text):
    position = 0
    line = 1
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = found.lastgroup
        value = found.group(kind)
        if kind == "escaped":
            value = value[1:]
        if kind != "space":
            yield kind, value, line
        line += found.group(0).count("\n")
        position = found.end()


class Reader:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"{self.path}: cannot be read ({error})") from None
        self.items = list(tokens(self.path, text))
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            raise NetlistError(f"{self.path}: ends inside a module")
        return self.items[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"{self.path}:{line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def identifier(self):
        kind, value, line = self.take()
        if kind not in ("name", "escaped"):
            raise NetlistError(f"{self.path}:{line}: expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value, line = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"{self.path}:{line}: expected an index, found {value!r}")
        return int(value)

    # Find a module and read its port list
    def module_header(self, top):
        while self.index < len(self.items):
            kind, value, _ = self.take()
            if kind == "name" and value == "module" and self.peek()[1] == top:
                self.take()
                order = []
                self.take("(")
                while self.peek()[1] != ")":
                    order.append(self.identifier())
                    if self.peek()[1] == ",":
                        self.take()
                self.take(")")
                self.take(";")
                return order
        raise NetlistError(f"{self.path}: no module {top}")

    # Read a net reference, a bit select or a constant
    def net(self):
        kind, value, line = self.peek()
        if kind == "number":
            raise NetlistError(f"{self.path}:{line}: constant {value} where a net must be")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take()
            bit = self.integer()
            self.take("]")
            return f"{name}[{bit}]"
        return name

    def module_body(self):
        widths = {}
        kinds = {}
        instances = []
        aliases = []
        while True:
            kind, value, line = self.take()
            if value == "endmodule":
                return widths, kinds, instances, aliases
            if value in DECLARATIONS:
                bounds = None
                if self.peek()[1] == "[":
                    self.take()
                    high = self.integer()
                    self.take(":")
                    low = self.integer()
                    self.take("]")
                    bounds = (high, low)
                names = [self.identifier()]
                while self.peek()[1] == ",":
                    self.take()
                    names.append(self.identifier())
                self.take(";")
                for name in names:
                    if value != "wire":
                        kinds[name] = value
                    if bounds is not None:
                        widths[name] = bounds
            elif value == "assign":
                target = self.net()
                self.take("=")
                source = self.net()
                self.take(";")
                aliases.append((target, source, line))
            elif kind in ("name", "escaped"):
                cell = value
                name = self.identifier()
                pins = {}
                self.take("(")
                while self.peek()[1] != ")":
                    self.take(".")
                    pin = self.identifier()
                    self.take("(")
                    pins[pin] = None if self.peek()[1] == ")" else self.net()
                    self.take(")")
                    if self.peek()[1] == ",":
                        self.take()
                self.take(")")
                self.take(";")
                instances.append((name, cell, pins, line))
            else:
                raise NetlistError(f"{self.path}:{line}: unexpected {value!r}")


def read_module(path, top):
    reader = Reader(path)
    order = reader.module_header(top)
    widths, kinds, instances, aliases = reader.module_body()
    missing = [name for name in order if name not in kinds]
    if missing:
        raise NetlistError(f"{path}: ports {missing} have no direction")
    return order, widths, instances, aliases


# Name each port bit, bit 0 first
def port_nodes(order, widths):
    nodes = {}
    listed = []
    for name in order:
        if name in widths:
            high, low = widths[name]
            bits = range(min(high, low), max(high, low) + 1)
            for bit in bits:
                node = f"{name}{bit}"
                nodes[f"{name}[{bit}]"] = node
                listed.append(node)
        else:
            nodes[name] = name
            listed.append(name)
    return nodes, listed


def spice_name(name):
    return re.sub(r"\W", "_", name)


def write_subckt(netlist, order_path, library, directions, top):
    order, widths, instances, aliases = read_module(netlist, top)

    # Take the port order from the synthesised netlist, as the benches wire it
    if order_path is not None:
        wanted = read_module(order_path, top)[0]
        if sorted(wanted) != sorted(order):
            raise NetlistError(f"{order_path} and {netlist} have different ports")
        order = wanted
    nodes, listed = port_nodes(order, widths)

    # Merge nets joined by assign statements into the port's node
    joined = {}
    for target, source, line in aliases:
        ports = [net for net in (target, source) if net in nodes]
        if len(ports) != 1:
            raise NetlistError(f"{netlist}:{line}: assign {target} = {source} does not join one port to a net")
        other = source if ports[0] == target else target
        joined[other] = nodes[ports[0]]

    # Name internal nets, and refuse any that would land on another node
    used = {node.lower(): net for net, node in nodes.items()}
    used.update({node: f"supply {pin}" for pin, node in SUPPLY.items()})
    internal = {}

    def node_of(net):
        if net in nodes:
            return nodes[net]
        if net in joined:
            return joined[net]
        if net not in internal:
            node = spice_name(net)
            if node.lower() in used:
                raise NetlistError(f"net {net} and {used[node.lower()]} both become node {node}")
            used[node.lower()] = net
            internal[net] = node
        return internal[net]

    lines = [f".subckt {top} {' '.join(listed)} vdd vss"]
    names = set()
    counts = {}
    for name, cell, pins, line in instances:
        if cell not in library:
            raise NetlistError(f"{netlist}:{line}: instance {name} is a {cell}, which the SPICE library lacks")
        extra = set(pins) - set(library[cell])
        if extra:
            raise NetlistError(f"{netlist}:{line}: instance {name} ({cell}) has pins {sorted(extra)} "
                               "that the SPICE library lacks")
        connected = []
        for pin in library[cell]:
            if pin in SUPPLY:
                connected.append(SUPPLY[pin])
            elif pins.get(pin) is None:
                # Give an open output its own node, as the clock tree's dummy loads have
                direction = directions.get(cell, {}).get(pin)
                if direction != "output":
                    raise NetlistError(f"{netlist}:{line}: instance {name} ({cell}) pin {pin} is not "
                                       f"connected, and is not an output in the Liberty ({direction})")
                connected.append(node_of(f"open_{name}_{pin}"))
            else:
                connected.append(node_of(pins[pin]))
        instance = "X" + spice_name(name)
        if instance.lower() in names:
            raise NetlistError(f"{netlist}:{line}: two instances become {instance}")
        names.add(instance.lower())
        counts[cell] = counts.get(cell, 0) + 1
        lines.append(f"{instance} {' '.join(connected)} {cell}")
    lines.append(f".ends {top}")
    return lines, counts


# Compare with the placed instances that the flow counted
def check_counts(path, counts, top):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        modules = {name.lstrip("\\"): body for name, body in report["modules"].items()}
        placed = modules[top]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"{path}: no cell counts of {top} ({error!r})") from None
    if placed != counts:
        differ = sorted(cell for cell in set(placed) | set(counts) if placed.get(cell) != counts.get(cell))
        raise NetlistError(f"{path}: placed instances differ from the netlist in {differ}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 flow/spice_netlist.py")
    parser.add_argument("netlist", help="routed gate netlist (Verilog)")
    parser.add_argument("--order", help="netlist whose port list gives the subcircuit's port order")
    parser.add_argument("--cells", help="placed instance counts (cells.json) to check against")
    parser.add_argument("--library", required=True, help="SPICE file of the standard cells")
    parser.add_argument("--liberty", required=True, help="Liberty file of the standard cells, for pin directions")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    options = parser.parse_args(arguments)

    print(f"reading {options.netlist}", file=sys.stderr)
    library = read_library(options.library)
    directions = read_directions(options.liberty)
    lines, counts = write_subckt(options.netlist, options.order, library, directions, options.top)
    if options.cells:
        check_counts(options.cells, counts, options.top)

    header = [f"* {options.top} routed netlist, generated by flow/spice_netlist.py from {options.netlist}, do not edit"]
    Path(options.output).write_text("\n".join(header + lines) + "\n")
    print(f"wrote {options.output}: {sum(counts.values())} instances of {len(counts)} cells", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        sys.exit(1)
