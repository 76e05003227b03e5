# Sleep and idle leakage

import argparse
import json
import os
import re
from pathlib import Path

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import lookup, read_contents
from measure.waves import read_table

SUPPLY = "i(vmacro)"
SEQUENCER = "i(vseq)"
ENABLE = "v(enable)"
CLOCK = "v(clk)"
RAILS = ["v(xmacro.vddv)", "v(vddl)"]
HIT = "v(hit)"
INDEX = [f"v(index{bit})" for bit in range(4)]
TOP = "ninta_seq"
SETTLED = 0.01
SETUP = 0.2e-9
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7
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


def span(window):
    return f"from {window[0] * 1e9:g} ns to {window[1] * 1e9:g} ns"


# Find the one fall of enable, from an awake start
def enable_fall(table, vdd):
    half = vdd / 2
    if table.column(ENABLE)[0] <= half:
        raise MeasureError(f"{ENABLE} does not start high, so sleep is not entered from awake")
    fall = table.crossing(ENABLE, half, rising=False)
    if fall is None:
        raise MeasureError(f"{ENABLE} never falls")
    if table.crossing(ENABLE, half, rising=True, after=fall) is not None:
        raise MeasureError(f"{ENABLE} rises again after it falls at {fall * 1e9:g} ns")
    return fall


# Check the answer that the host takes at the last edge before enable falls
def check_answer(table, vdd, fall, expected):
    edge = None
    after = table.span()[0]
    while True:
        found = table.crossing(CLOCK, vdd / 2, rising=True, after=after)
        if found is None or found >= fall:
            break
        edge = found
        after = found + 1e-12
    if edge is None:
        raise MeasureError(f"{CLOCK} has no rising edge before enable falls")
    when = max(edge - SETUP, table.span()[0])
    bits = []
    for name in [HIT] + INDEX:
        value = table.value_at(name, when)
        if LOW_LEVEL * vdd < value < HIGH_LEVEL * vdd:
            raise MeasureError(f"{name} is {value:.3g} V at {when * 1e9:g} ns, between the logic levels")
        bits.append(int(value >= HIGH_LEVEL * vdd))
    hit = bits[0]
    index = sum(bit << position for position, bit in enumerate(bits[1:]))
    want_hit, want_index = expected
    if (hit, index) != (want_hit, want_index or 0):
        raise MeasureError(f"the host takes hit {hit} index {index} at {edge * 1e9:g} ns, "
                           f"expected hit {want_hit} index {want_index or 0}")
    note(f"host takes hit {hit} index {index} at {edge * 1e9:g} ns, enable falls at {fall * 1e9:g} ns")
    return edge


# Time both rails to the settled level
def rail_settle(table, level, start, stop):
    last = start
    for name in RAILS:
        times, values = table.window(name, start, stop)
        for i in range(len(times) - 1, 0, -1):
            if values[i - 1] > level:
                share = (values[i - 1] - level) / (values[i - 1] - values[i])
                last = max(last, times[i - 1] + share * (times[i] - times[i - 1]))
                break
    return last


# Check that both rails stay settled through a window
def check_settled(table, vdd, window, what):
    level = SETTLED * vdd
    peaks = [table.maximum(name, *window) for name in RAILS]
    for name, peak in zip(RAILS, peaks):
        if peak > level:
            raise MeasureError(f"{name} reaches {peak * 1e3:.3g} mV {span(window)}, above the settled "
                               f"level of {level * 1e3:.3g} mV, so the {what} window is not settled")
    return max(peaks)


def measure(table, vdd, expected, idle, entry, sleep, clocked):
    half = vdd / 2
    fall = enable_fall(table, vdd)
    check_answer(table, vdd, fall, expected)

    # Check the state in each window
    if idle[1] > fall or table.minimum(ENABLE, *idle) <= half:
        raise MeasureError(f"{ENABLE} is not high {span(idle)}")
    if table.maximum(CLOCK, *idle) >= half:
        raise MeasureError(f"{CLOCK} is not stopped low {span(idle)}")
    entry = (fall + entry[0], fall + entry[1])
    for window in (entry, sleep, clocked):
        if window[0] < fall or table.maximum(ENABLE, *window) >= half:
            raise MeasureError(f"{ENABLE} is not low {span(window)}")
    if table.maximum(CLOCK, *sleep) >= half:
        raise MeasureError(f"{CLOCK} is not stopped low {span(sleep)}")
    edge = table.crossing(CLOCK, half, rising=True, after=clocked[0])
    if edge is None or edge > clocked[1]:
        raise MeasureError(f"{CLOCK} does not run {span(clocked)}")
    highest = check_settled(table, vdd, sleep, "sleep")
    check_settled(table, vdd, clocked, "clocked sleep")
    settled = rail_settle(table, SETTLED * vdd, fall, sleep[0])

    note(f"idle {span(idle)}, entry window {span(entry)}, asleep {span(sleep)}, "
         f"asleep and clocked {span(clocked)}, both rails below {SETTLED * vdd * 1e3:.3g} mV "
         f"{(settled - fall) * 1e9:.3g} ns after enable falls")
    middle = (sleep[0] + sleep[1]) / 2
    drift = drawn(table, SUPPLY, sleep[0], middle, True) - drawn(table, SUPPLY, middle, sleep[1], True)
    sleep_current = drawn(table, SUPPLY, *sleep, delivering=True)
    return {"sleep_na": sleep_current * 1e9,
            "sleep_drift_na": drift * 1e9,
            "sleep_drift_pct": drift / sleep_current * 100,
            "entry_pc": -table.integral(SUPPLY, fall, sleep[0]) * 1e12,
            "entry_na": drawn(table, SUPPLY, *entry, delivering=True) * 1e9,
            "settle_ns": (settled - fall) * 1e9,
            "rails_mv": highest * 1e3,
            "seq_sleep_na": table.mean(SEQUENCER, *sleep) * 1e9,
            "sleep_clocked_na": drawn(table, SUPPLY, *clocked, delivering=True) * 1e9,
            "idle_na": drawn(table, SUPPLY, *idle, delivering=True) * 1e9,
            "seq_idle_na": drawn(table, SEQUENCER, *idle, delivering=False) * 1e9}


def window(bounds, name):
    start, stop = bounds
    if not 0 <= start < stop:
        raise MeasureError(f"--{name} {start:g} {stop:g} is not a window")
    return start, stop


def hex_word(text):
    try:
        word = int(text, 16)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a hexadecimal word") from None
    if not 0 <= word <= 0xFFFF:
        raise argparse.ArgumentTypeError(f"{text!r} is not a 16-bit word")
    return word


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.leakage")
    parser.add_argument("--cells", required=True, help="yosys stat -json report")
    parser.add_argument("--liberty", required=True, help="Liberty file of the stdcells")
    parser.add_argument("--contents", required=True, help="contents set by .ic, one word an entry")
    parser.add_argument("--key", type=hex_word, required=True, help="key of the search before sleep")
    parser.add_argument("--idle", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="awake and idle window in s")
    parser.add_argument("--entry", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window in s after enable falls")
    parser.add_argument("--sleep", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="asleep window in s, with both rails settled")
    parser.add_argument("--clocked", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="asleep window with the clock running, whole periods, in s")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    vdd = supply(options.vdd)
    idle = window(options.idle, "idle")
    entry = window(options.entry, "entry")
    sleep = window(options.sleep, "sleep")
    clocked = window(options.clocked, "clocked")
    expected = lookup(read_contents(os.path.expandvars(options.contents)), options.key)
    table = read_table(run_folder() / "leakage.dat", [SUPPLY, SEQUENCER, ENABLE, CLOCK, HIT] + RAILS + INDEX)
    currents = measure(table, vdd, expected, idle, entry, sleep, clocked)
    modules = read_cells(os.path.expandvars(options.cells))
    leakage = read_liberty(os.path.expandvars(options.liberty))
    currents["seq_liberty_na"] = sequencer_current(modules, leakage) * 1e9
    currents["sleep_liberty_na"] = currents["sleep_na"] + currents["seq_liberty_na"]

    for name in ("sleep_na", "sleep_drift_na", "sleep_drift_pct", "entry_pc", "entry_na", "settle_ns", "rails_mv", "seq_sleep_na",
                 "sleep_clocked_na", "idle_na", "seq_idle_na", "seq_liberty_na", "sleep_liberty_na"):
        figure(name, currents[name])


if __name__ == "__main__":
    run("measure.leakage", main)
