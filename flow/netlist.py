# Routed sequencer SPICE netlist with wire loads

import argparse
import json
import re
import sys
from pathlib import Path

UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(Exception):
    """A flow output cannot be turned into the transistor netlist."""


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None


# Read the lines of a SPICE or CDL file with continuations joined
def logical_lines(path):
    return read(path).replace("\n+", " ").splitlines()


def subcircuit_pins(path):
    pins = {}
    for line in logical_lines(path):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt line")
    return pins


# Name each port bit in the synthesised module's order, bit 0 first
def port_order(path, top):
    text = read(path)
    header = re.search(rf"\bmodule\s+{top}\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise NetlistError(f"{path}: no module {top}")
    order = []
    for name in header.group(1).replace(",", " ").split():
        declared = re.search(rf"\b(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*{re.escape(name)}\s*;", text)
        if not declared:
            raise NetlistError(f"{path}: port {name} has no direction")
        if declared.group(1) is None:
            order.append(name)
        else:
            low, high = sorted(int(bound) for bound in declared.groups())
            order += [f"{name}[{bit}]" for bit in range(low, high + 1)]
    return order


# Take each net's total capacitance from the SPEF, its coupling counted to ground
def wire_loads(path):
    text = read(path)
    unit = re.search(r"^\*C_UNIT\s+1\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit or unit.group(1).upper() not in UNITS:
        raise NetlistError(f"{path}: no *C_UNIT of 1 PF or 1 FF")
    scale = UNITS[unit.group(1).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0], re.MULTILINE))
    loads = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.MULTILINE):
        fields = line.split()
        try:
            net, farads = fields[1], float(fields[2]) * scale
        except (IndexError, ValueError):
            raise NetlistError(f"{path}: unparsed line {line!r}") from None
        if net.startswith("*"):
            net = names.get(net[1:], net)
        if len(fields) != 3 or net.startswith("*") or net in loads or not farads >= 0:
            raise NetlistError(f"{path}: bad net or capacitance in {line!r}")
        loads[net] = farads
    if not loads:
        raise NetlistError(f"{path}: no *D_NET")
    return loads


def write_spice(cdl, order, loads, counts, cells, top):
    lines = logical_lines(cdl)
    heads = [number for number, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", top]]
    if len(heads) != 1:
        raise NetlistError(f"{cdl}: {len(heads)} subcircuits {top}")
    start = heads[0]
    end = next((number for number in range(start, len(lines)) if lines[number].startswith(".ENDS")), None)
    if end is None:
        raise NetlistError(f"{cdl}: {top} has no .ENDS")
    ports = lines[start].split()[2:]
    if sorted(ports) != sorted(order + ["VDD", "VSS"]):
        raise NetlistError(f"{cdl}: ports of {top} differ from the synthesised module's and VDD VSS")

    # Check every instance against its cell, and against the placed count
    instances = [" ".join(line.split()) for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    placed = {}
    nodes = set(ports)
    for line in instances:
        fields = line.split()
        name, pins, cell = fields[0], fields[1:-1], fields[-1]
        if not name.startswith("X") or cell not in cells or len(pins) != len(cells[cell]):
            raise NetlistError(f"{cdl}: {line!r} is no instance of a kit cell")
        placed[cell] = placed.get(cell, 0) + 1
        nodes.update(pins)
    if placed != counts:
        differ = sorted(cell for cell in set(placed) | set(counts) if placed.get(cell) != counts.get(cell))
        raise NetlistError(f"{cdl}: placed instances differ from the flow's count in {differ}")
    missing = sorted(set(loads) - nodes)
    if missing:
        raise NetlistError(f"{cdl}: extracted nets {missing[:5]} are not in the netlist")

    # Put the ports in the benches' order and each net's wire to VSS
    wires = [f"Cwire{number} {net} VSS {farads:.6g}" for number, (net, farads) in enumerate(sorted(loads.items()))]
    return [f".SUBCKT {top} {' '.join(order)} VDD VSS"] + instances + wires + [f".ENDS {top}"]


def placed_counts(path, top):
    try:
        modules = json.loads(read(path))["modules"]
        counts = {name.lstrip("\\"): body for name, body in modules.items()}[top]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"{path}: no cell counts of {top} ({error!r})") from None
    return counts


# Keep the cells whose pins write_cdl orders as the kit's SPICE does
def kit_cells(library, masters):
    kit = subcircuit_pins(library)
    platform = subcircuit_pins(masters)
    differ = sorted(cell for cell in platform if cell in kit and platform[cell] != kit[cell])
    if differ:
        raise NetlistError(f"{masters}: pins of {differ[:5]} are not in the order of {library}")
    return {cell: pins for cell, pins in kit.items() if cell in platform}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 flow/netlist.py")
    parser.add_argument("cdl", help="routed netlist from write_cdl")
    parser.add_argument("--spef", required=True, help="extracted parasitics")
    parser.add_argument("--order", required=True, help="synthesised Verilog, whose port list gives the port order")
    parser.add_argument("--cells", required=True, help="placed instance counts (cells.json)")
    parser.add_argument("--library", required=True, help="the kit's cell SPICE")
    parser.add_argument("--masters", required=True, help="the platform's cell CDL that write_cdl read")
    parser.add_argument("--top", default="ninta_seq")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    print(f"netlist: reading {options.cdl} and {options.spef}", file=sys.stderr)
    cells = kit_cells(options.library, options.masters)
    loads = wire_loads(options.spef)
    lines = write_spice(options.cdl, port_order(options.order, options.top), loads,
                        placed_counts(options.cells, options.top), cells, options.top)
    header = f"* {options.top} routed, from {options.cdl} with the wire loads of {options.spef}"
    Path(options.output).write_text("\n".join([header] + lines) + "\n")
    print(f"netlist: wrote {options.output}, {len(lines) - len(loads) - 2} instances and "
          f"{sum(loads.values()) * 1e12:.4f} pF on {len(loads)} nets", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
