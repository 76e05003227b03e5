# Sleep and idle leakage

import argparse
import json
import os
import re
from pathlib import Path

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.waves import read_table

SUPPLY = "i(vmacro)"
SEQUENCER = "i(vseq)"
ENABLE = "v(enable)"
CLOCK = "v(clk)"
TOP = "ninta_seq"
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

STATEMENT = re.compile(r"""
    (?P<group>[A-Za-z_][\w.]*)\s*\((?P<args>[^)]*)\)\s*\{
  | (?P<close>\})
  | (?P<name>[A-Za-z_][\w.]*)\s*:\s*(?P<value>"[^"]*"|[^;{}]*?)\s*;
  | "[^"]*"
""", re.VERBOSE)


def _number(text, where):
    try:
        return float(text.strip().strip('"'))
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None


# Read cell leakage from a Liberty file
def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)

    # Walk the groups
    library = {}
    cells = {}
    stack = []
    for match in STATEMENT.finditer(text):
        if match.group("group"):
            stack.append((match.group("group"), match.group("args").strip().strip('"')))
            if [group for group, _ in stack] == ["library", "cell"]:
                cells[stack[1][1]] = None
        elif match.group("close"):
            if not stack:
                raise MeasureError(f"{path}: unbalanced braces")
            stack.pop()
        elif match.group("name"):
            groups = [group for group, _ in stack]
            if groups == ["library"]:
                library[match.group("name")] = match.group("value")
            elif groups == ["library", "cell"] and match.group("name") == "cell_leakage_power":
                cells[stack[1][1]] = _number(match.group("value"), f"{path}: cell {stack[1][1]}")
    if stack or "nom_voltage" not in library:
        raise MeasureError(f"{path}: not a complete Liberty library")

    # Scale to watts per volt
    unit = library.get("leakage_power_unit")
    found = re.fullmatch(r'\s*"?\s*([\d.]+)\s*([munpf]?)W\s*"?\s*', unit or "")
    if not found:
        raise MeasureError(f"{path}: leakage_power_unit {unit!r} is missing or unknown")
    watts = float(found.group(1)) * PREFIX[found.group(2)]
    voltage = _number(library["nom_voltage"], f"{path}: nom_voltage")
    if voltage <= 0:
        raise MeasureError(f"{path}: nom_voltage {voltage:g} V")
    if not any(power is not None for power in cells.values()):
        raise MeasureError(f"{path}: no cell with cell_leakage_power")
    return {name: None if power is None else power * watts / voltage
            for name, power in cells.items()}


# Count cells in a yosys stat report
def read_cells(path, top=TOP):
    path = Path(path)
    try:
        report = json.loads(Path(path).read_text())
        modules = {name.lstrip("\\"): body for name, body in report["modules"].items()}
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such cell report") from None
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"{path}: not a yosys stat -json report ({error!r})") from None
    if top not in modules:
        raise MeasureError(f"{path}: no module {top} (modules: {', '.join(modules)})")
    return {name: body.get("num_cells_by_type") if isinstance(body, dict) else None
            for name, body in modules.items()}


# Sum the Liberty leakage over every instance
def sequencer_current(modules, leakage, top=TOP, within=()):
    if top in within:
        raise MeasureError(f"module {top} contains itself")
    counts = modules[top]
    if not isinstance(counts, dict) or not counts or not all(
            isinstance(count, int) and count >= 0 for count in counts.values()):
        raise MeasureError(f"module {top} has no cell counts (num_cells_by_type)")
    total = 0.0
    for cell, count in counts.items():
        name = cell.lstrip("\\")
        if leakage.get(name) is not None:
            total += count * leakage[name]
        elif name in leakage:
            raise MeasureError(f"cell {name} of module {top} has no cell_leakage_power")
        elif name in modules:
            total += count * sequencer_current(modules, leakage, name, within + (top,))
        else:
            raise MeasureError(f"cell {name} of module {top} is not in the Liberty")
    return total


# Average a supply current over a window, as the current it delivers
def drawn(table, name, start, stop, delivering):
    mean = table.mean(name, start, stop)
    current = -mean if delivering else mean
    if current <= 0:
        raise MeasureError(f"{name} averages {mean:.4g} A from {start * 1e9:g} ns to "
                           f"{stop * 1e9:g} ns, which is the wrong way (check the sign of {name})")
    return current


def measure(table, vdd, sleep, clocked, idle):
    half = vdd / 2

    # Check the state in each window
    for start, stop in (sleep, clocked):
        if table.maximum(ENABLE, start, stop) >= half:
            raise MeasureError(f"{ENABLE} is not low from {start * 1e9:g} ns to {stop * 1e9:g} ns")
    if table.maximum(CLOCK, *sleep) >= half:
        raise MeasureError(f"{CLOCK} is not stopped low from {sleep[0] * 1e9:g} ns to {sleep[1] * 1e9:g} ns")
    edge = table.crossing(CLOCK, half, rising=True, after=clocked[0])
    if edge is None or edge > clocked[1]:
        raise MeasureError(f"{CLOCK} does not run from {clocked[0] * 1e9:g} ns to {clocked[1] * 1e9:g} ns")
    if table.minimum(ENABLE, *idle) <= half:
        raise MeasureError(f"{ENABLE} is not high from {idle[0] * 1e9:g} ns to {idle[1] * 1e9:g} ns")
    if table.maximum(CLOCK, *idle) >= half:
        raise MeasureError(f"{CLOCK} is not stopped low from {idle[0] * 1e9:g} ns to {idle[1] * 1e9:g} ns")

    note(f"asleep from {sleep[0] * 1e9:g} ns to {sleep[1] * 1e9:g} ns, asleep and clocked "
         f"from {clocked[0] * 1e9:g} ns to {clocked[1] * 1e9:g} ns, "
         f"idle from {idle[0] * 1e9:g} ns to {idle[1] * 1e9:g} ns")
    return {"sleep_na": drawn(table, SUPPLY, *sleep, delivering=True) * 1e9,
            "seq_sleep_na": table.mean(SEQUENCER, *sleep) * 1e9,
            "sleep_clocked_na": drawn(table, SUPPLY, *clocked, delivering=True) * 1e9,
            "idle_na": drawn(table, SUPPLY, *idle, delivering=True) * 1e9,
            "seq_idle_na": drawn(table, SEQUENCER, *idle, delivering=False) * 1e9}


def window(bounds, name):
    start, stop = bounds
    if not 0 <= start < stop:
        raise MeasureError(f"--{name} {start:g} {stop:g} is not a window")
    return start, stop


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.leakage")
    parser.add_argument("--cells", required=True, help="yosys stat -json report")
    parser.add_argument("--liberty", required=True, help="Liberty file of the stdcells")
    parser.add_argument("--sleep", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="asleep window in s")
    parser.add_argument("--clocked", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="asleep window with the clock running, whole periods, in s")
    parser.add_argument("--idle", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="awake and idle window in s")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    vdd = supply(options.vdd)
    sleep = window(options.sleep, "sleep")
    clocked = window(options.clocked, "clocked")
    idle = window(options.idle, "idle")
    table = read_table(run_folder() / "leakage.dat", [SUPPLY, SEQUENCER, ENABLE, CLOCK])
    currents = measure(table, vdd, sleep, clocked, idle)
    modules = read_cells(os.path.expandvars(options.cells))
    leakage = read_liberty(os.path.expandvars(options.liberty))
    currents["seq_liberty_na"] = sequencer_current(modules, leakage) * 1e9

    for name in ("sleep_na", "seq_sleep_na", "sleep_clocked_na", "idle_na", "seq_idle_na", "seq_liberty_na"):
        figure(name, currents[name])


if __name__ == "__main__":
    run("measure.leakage", main)
