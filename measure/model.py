# Real-number model bench

import argparse
import math
import re
import resource
import subprocess
from pathlib import Path

from measure import MeasureError
from measure.decks import ngspice, signoff_file, subcircuits, write_deck, write_spiceinit
from measure.delay import measure as measure_delay
from measure.patterns import netlist_naming, rename_latches
from measure.post import figure, note, run, run_folder, supply, tool
from measure.waves import read_table
from measure.wiring import value as capacitance

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"
DELAY_DECK = ROOT / "bench" / "delay.sp"
MODEL = ROOT / "model" / "ninta_model.sv"
SWEEP_BENCH = ROOT / "model" / "ninta_model_tb.sv"

ENTRIES = 16
BITS = 16
DELAY_MATCHED = 3

# Missed rows of the slice: row, the driver node that eval pulls down, the falling line
SLICE_ROWS = (("a", "v(xdrv10.n1)", "v(sl1_10)"), ("b", "v(xdrv5.n0)", "v(sl0_5)"))
SLICE_DRIVERS = ("drv10_supply", "drv5_supply")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Read an ngspice DC table, swept value first
def read_sweep(path, required):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {field!r} is not finite")
            columns[name].append(value)
    sweep = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise MeasureError(f"{path}: the swept value must rise on every line")
    for name in required:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name} (columns: {' '.join(names)})")
    return sweep, columns


# Level crossing on a sampled curve
def crossing(xs, ys, level, rising):
    for i in range(1, len(xs)):
        before, now = ys[i - 1], ys[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return xs[i - 1] + (xs[i] - xs[i - 1]) * (level - before) / (now - before)
    return None


# Effective current over a swing: the constant current that charges a fixed capacitance
# from 0 to the trip in the same time
def effective_current(levels, currents, top):
    if top <= levels[0] or top > levels[-1]:
        raise MeasureError(f"the sweep from {levels[0]:g} V to {levels[-1]:g} V does not "
                           f"cover 0 V to {top:g} V")
    inverse = 0.0
    for i in range(1, len(levels)):
        low, high = levels[i - 1], min(levels[i], top)
        if low >= top:
            break
        share = (high - low) / (levels[i] - low)
        end = currents[i - 1] + share * (currents[i] - currents[i - 1])
        if currents[i - 1] <= 0 or end <= 0:
            raise MeasureError(f"the current falls to {min(currents[i - 1], end):.4g} A "
                               f"at {low:.4g} V, below the trip at {top:.4g} V")
        inverse += 0.5 * (1 / currents[i - 1] + 1 / end) * (high - low)
    return top / inverse


def line_figures(path, vdd):
    sweep, columns = read_sweep(path, ["branch", "keeper", "sense"])
    trip = crossing(sweep, columns["sense"], vdd / 2, rising=False)
    if trip is None:
        raise MeasureError(f"{path}: the sense output never falls through {vdd / 2:g} V")
    net = [b - k for b, k in zip(columns["branch"], columns["keeper"])]
    branch = effective_current(sweep, columns["branch"], trip)
    keeper = branch - effective_current(sweep, net, trip)
    keeper_trip = columns["keeper"][0]
    for i in range(1, len(sweep)):
        if sweep[i] >= trip:
            share = (trip - sweep[i - 1]) / (sweep[i] - sweep[i - 1])
            keeper_trip = columns["keeper"][i - 1] + share * (columns["keeper"][i] - columns["keeper"][i - 1])
            break
    return {"v_trip": trip, "i_branch": branch, "i_keeper": keeper, "i_keeper_trip": keeper_trip}


# Charge drawn from a supply over a window, less its idle current before the window
def charge(table, name, start, stop, idle=None):
    drawn = table.integral(name, start, stop)
    if idle is not None:
        drawn -= table.mean(name, *idle) * (stop - start)
    return drawn


def crossing_or_fail(table, name, level, rising, after, what):
    found = table.crossing(name, level, rising, after)
    if found is None:
        edge = "rises" if rising else "falls"
        raise MeasureError(f"{table.path}: {name} never {edge} through {level:.4g} V ({what})")
    return found


# Load of one drawn row on a search line and on eval, from the charge that each ramp draws
def pin_figures(path, vdd):
    table = read_table(path, ["v(sl1_0)", "sl_current", "v(eval)", "eval_current"])
    start, stop = table.span()
    half = vdd / 2
    loads = {}
    for name, node, current, rising in (("c_sl_row", "v(sl1_0)", "sl_current", False),
                                        ("c_eval_row", "v(eval)", "eval_current", True)):
        edge = crossing_or_fail(table, node, half, rising, start, "pin ramp")
        idle = (max(start, edge - 0.8e-9), edge - 0.2e-9)
        window = (edge - 0.2e-9, min(stop, edge + 1.5e-9))
        if window[1] - edge < 1e-9:
            raise MeasureError(f"{path}: the run ends {(stop - edge) * 1e9:.3g} ns after the "
                               f"{node} ramp, too soon to meter its charge")
        loads[name] = charge(table, current, *window, idle) / vdd
        if loads[name] <= 0:
            raise MeasureError(f"{path}: the {node} ramp drew no charge")
    return loads


SLICE_NAMES = ["v(eval)", "v(rail)", "v(xdrv10.n1)", "v(xdrv5.n0)", "v(sl1_10)", "v(sl0_5)",
               "v(xrowa.ml)", "v(xrowb.ml)", "v(xrowc.ml)", "v(match_a)", "v(match_b)",
               "v(match_c)", "slice_supply", "drv10_supply", "drv5_supply", "hit_supply"]


# Gated rail of the slice while its missed rows rise: mean from the first falling line at
# half the supply to the last match line at half the supply
def slice_rail(path, vdd):
    table = read_table(path, SLICE_NAMES)
    half = vdd / 2
    evaluate = crossing_or_fail(table, "v(eval)", half, True, table.time[0], "evaluate edge")
    starts, stops = [], []
    for row, _, line in SLICE_ROWS:
        fall = crossing_or_fail(table, line, half, False, evaluate, "search line")
        starts.append(fall)
        stops.append(crossing_or_fail(table, f"v(xrow{row}.ml)", half, True, fall,
                                      f"row {row}'s match line"))
    return table.mean("v(rail)", min(starts), max(stops))


# Timing, dip and charges of the slice, taken from its slower missed row
def slice_figures(path, vdd, trip):
    table = read_table(path, SLICE_NAMES)
    half = vdd / 2
    start, stop = table.span()
    evaluate = crossing_or_fail(table, "v(eval)", half, True, start, "evaluate edge")
    close = crossing_or_fail(table, "v(eval)", half, False, evaluate, "evaluate edge closing")

    # Time each missed row: driver gate, line, match line to the trip, sense output
    rows = []
    for row, gate_node, line in SLICE_ROWS:
        line_name, match = f"v(xrow{row}.ml)", f"v(match_{row})"
        gate = crossing_or_fail(table, gate_node, half, False, evaluate, "driver gate")
        fall = crossing_or_fail(table, line, half, False, gate, "search line")
        at_trip = crossing_or_fail(table, line_name, trip, True, fall, f"row {row}'s match line")
        sensed = crossing_or_fail(table, match, half, False, at_trip, f"row {row}'s output")
        if sensed > close:
            raise MeasureError(f"{path}: row {row}'s output falls after eval closes")
        restored = crossing_or_fail(table, match, half, True, close, f"row {row}'s restore")
        rows.append({"row": row, "t_eval": gate - evaluate, "t_sl": fall - gate,
                     "t_rise": at_trip - fall, "t_sense": sensed - at_trip,
                     "v_kick": max(0.0, -table.value_at(line_name, fall)),
                     "t_restore": restored - close, "total": sensed - evaluate})
    slowest = max(rows, key=lambda figures: figures["total"])
    figures = {name: value for name, value in slowest.items() if name not in ("row", "total")}
    figures["t_restore"] = max(row["t_restore"] for row in rows)
    note("model: slice rows " + ", ".join(f"{row['row']} {row['total'] * 1e9:.4f} ns"
                                         for row in rows) + f", parameters from row {slowest['row']}")

    # Check the matched row
    if table.maximum("v(xrowc.ml)", evaluate, stop) >= trip:
        raise MeasureError(f"{path}: the matched row's line reaches the trip")
    if table.minimum("v(match_c)", evaluate, stop) <= half:
        raise MeasureError(f"{path}: the matched row's output falls")

    # Meter one search, from idle to idle
    if stop - close < figures["t_restore"] + 2e-9:
        raise MeasureError(f"{path}: the run ends {(stop - close) * 1e9:.3g} ns after eval "
                           f"closes, too soon to meter the restore")
    idle = (start + 0.1 * (evaluate - start), evaluate - 0.2e-9)
    window = (evaluate - 0.2e-9, stop)
    drivers = [charge(table, name, *window, idle) for name in SLICE_DRIVERS]
    missed = (charge(table, "slice_supply", *window, idle) - sum(drivers)) / len(SLICE_ROWS)
    figures["q_sl"] = sum(drivers) / len(drivers)
    figures["q_row"] = charge(table, "hit_supply", *window, idle)
    figures["q_ml"] = missed - figures["q_row"]
    for name in ("q_sl", "q_row", "q_ml"):
        if figures[name] <= 0:
            raise MeasureError(f"{path}: {name} is {figures[name]:.4g} C, not a positive charge")
    return figures


# Nodes held high in sleep: both gates from ninta_power and the high node of each latch
SLEEP_HIGH = ("v(sleep)", "v(clamp)", "v(xcell_one.x)", "v(xcell_one.yb)", "v(xcell_zero.xb)",
              "v(xcell_zero.y)")


def sleep_figures(path, vdd):
    names = ["cells", "power", "vddv_headers", "vddl_headers", "write", "sldrv", "mlsa",
             *SLEEP_HIGH]
    table = read_table(path, names)
    start, stop = table.span()
    window = (stop - 0.25 * (stop - start), stop)
    for name in SLEEP_HIGH:
        if table.minimum(name, *window) < 0.9 * vdd:
            raise MeasureError(f"{path}: {name} is below 90% of the supply in sleep")
    current = {name: table.mean(name, *window) for name in names[:7]}
    for name, value in current.items():
        if value < 0:
            raise MeasureError(f"{path}: {name} returns {-value:.4g} A to its supply")
    return {
        "i_cell": current["cells"] / 2,
        "i_vddv_header": current["vddv_headers"] / 24,
        "i_clamps": current["write"] + ENTRIES * current["mlsa"] + BITS * current["sldrv"],
        "i_vddl_header": current["vddl_headers"] / 15,
        "i_power": current["power"],
    }


# Check that the signoff netlist holds the drawn row, extracted
def check_extracted(netlist):
    inside, capacitors = False, 0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "ninta_row"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "cC":
            if len(fields) < 4:
                raise MeasureError(f"capacitor line {line!r} has no value")
            capacitance(fields[3])
            capacitors += 1
    if not capacitors:
        raise MeasureError("the netlist has no capacitor in ninta_row, so the row is not extracted")
    return capacitors


# Model parameters from the block figures
#
# The match line's capacitance is the one that the DC currents must charge to rise from
# its dip to the trip in the time that the slice's row took. It is larger than a forced
# ramp on the line gives, because the cells whose data device turns on as the line passes
# its threshold add their inner nodes to it, and no DC run sees that charge.
def parameters(line, slice_, sleep, vdd):
    net = line["i_branch"] - line["i_keeper"]
    if net <= 0:
        raise MeasureError(f"the keeper ({line['i_keeper'] * 1e6:.4g} uA) outruns one branch "
                           f"({line['i_branch'] * 1e6:.4g} uA), so one mismatched bit never trips")
    swing = line["v_trip"] + slice_["v_kick"]
    return {
        "T_EVAL_NS": slice_["t_eval"] * 1e9,
        "T_SL_NS": slice_["t_sl"] * 1e9,
        "C_ML_FF": net * slice_["t_rise"] / swing * 1e15,
        "V_TRIP": line["v_trip"],
        "V_KICK": slice_["v_kick"],
        "I_BRANCH_UA": line["i_branch"] * 1e6,
        "I_KEEPER_UA": line["i_keeper"] * 1e6,
        "T_SENSE_NS": slice_["t_sense"] * 1e9,
        "T_RESTORE_NS": slice_["t_restore"] * 1e9,
        "VDD": vdd,
        "Q_SL_FC": slice_["q_sl"] * 1e15,
        "Q_ROW_FC": slice_["q_row"] * 1e15,
        "Q_ML_FC": slice_["q_ml"] * 1e15,
        "I_CELL_NA": sleep["i_cell"] * 1e9,
        "I_VDDV_HEADER_NA": sleep["i_vddv_header"] * 1e9,
        "I_CLAMPS_NA": sleep["i_clamps"] * 1e9,
        "I_VDDL_HEADER_NA": sleep["i_vddl_header"] * 1e9,
        "I_POWER_NA": sleep["i_power"] * 1e9,
    }


# The model's delay for a row with n mismatched bits, as the model computes it
def model_delay_ns(values, mismatches):
    net = mismatches * values["I_BRANCH_UA"] - values["I_KEEPER_UA"]
    if net <= 0:
        return None
    rise = values["C_ML_FF"] * (values["V_TRIP"] + values["V_KICK"]) / net
    return values["T_EVAL_NS"] + values["T_SL_NS"] + rise + values["T_SENSE_NS"]


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise MeasureError(f"transistor delay {transistor_ns:g} ns is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


SWEEP_TOTAL = re.compile(r"^ninta_model_tb: (\d+) searches, (\d+) checks, (\d+) errors, "
                         rf"slowest ({NUMBER}) ns$", re.MULTILINE)
SWEEP_ENERGY = re.compile(rf"^ninta_model_tb: mean energy ({NUMBER}) pJ over (\d+) searches$",
                          re.MULTILINE)
SWEEP_SLEEP = re.compile(rf"^ninta_model_tb: sleep current ({NUMBER}) nA$", re.MULTILINE)
SWEEP_GIVEN = re.compile(r"^ninta_model_tb: (\d+) parameters given$", re.MULTILINE)
SWEEP_SEARCHES = ENTRIES * (BITS + 1)


# Read the sweep's counts from its log
def sweep_results(log):
    found = {}
    for name, pattern in (("total", SWEEP_TOTAL), ("energy", SWEEP_ENERGY),
                          ("sleep", SWEEP_SLEEP)):
        matches = [match.groups() for match in pattern.finditer(log)]
        if len(matches) != 1:
            raise MeasureError(f"the sweep printed {len(matches)} lines of its {name}, not one")
        found[name] = matches[0]
    if "no parameter given" in log:
        raise MeasureError("the sweep ran on the model's defaults, not on this corner's parameters")
    searches, checks, errors = (int(text) for text in found["total"][:3])
    if searches != SWEEP_SEARCHES or int(found["energy"][1]) != SWEEP_SEARCHES:
        raise MeasureError(f"the sweep ran {searches} searches, not {SWEEP_SEARCHES}")
    if checks < 2 * SWEEP_SEARCHES:
        raise MeasureError(f"the sweep made {checks} checks in {searches} searches")
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    if len(failures) != errors:
        raise MeasureError(f"the sweep counted {errors} errors but printed {len(failures)}")
    return {"searches": searches, "errors": errors, "search_ns": float(found["total"][3]),
            "energy_pj": float(found["energy"][0]), "sleep_na": float(found["sleep"][0])}


def plusargs(values):
    return [f"+{name}={value:.9g}" for name, value in values.items()]


# Compile the model with its sweep and run it on one corner's parameters
def run_sweep(folder, values):
    for source in (MODEL, SWEEP_BENCH):
        if not source.is_file():
            raise MeasureError(f"missing source {source}")
    image = folder / "ninta_model_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "ninta_model_tb",
                            str(MODEL), str(SWEEP_BENCH)], cwd=folder,
                           capture_output=True, text=True)
    (folder / "ninta_model_tb.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise MeasureError("iverilog failed on the model, see ninta_model_tb.compile.log")

    note("model: running the single-bit-flip sweep")
    arguments = plusargs(values)
    (folder / "model_params.txt").write_text("\n".join(arguments) + "\n")
    done = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ninta_model_tb.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited with {done.returncode}, see ninta_model_tb.log")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            note(f"model: {line}")
    results = sweep_results(log)

    # Check that the model took every parameter, so none is left at its default
    given = [int(count) for count in SWEEP_GIVEN.findall(log)]
    if given != [len(values)]:
        raise MeasureError(f"the model took {given[0] if given else 'no'} parameters "
                           f"of the {len(values)} given")
    return results


REQUIRED_CELLS = {"ninta_row", "ninta_cell", "ninta_mlsa", "ninta_sldrv", "ninta_write",
                  "ninta_header", "ninta_power", "ninta_decap"}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--row", choices=["extracted", "schematic"], default="extracted",
                        help="the row that the netlist must hold (default: extracted)")
    options = parser.parse_args(arguments)

    folder = run_folder()
    vdd = supply(options.vdd)
    header = signoff_file("SIGNOFF_HEADER")
    netlist_path = signoff_file("SIGNOFF_NETLIST")
    netlist = netlist_path.read_text()
    provided = subcircuits(netlist)
    missing = sorted(REQUIRED_CELLS - provided)
    if missing:
        raise MeasureError(f"the signoff netlist lacks {', '.join(missing)}")

    # Run the blocks at this corner
    naming = netlist_naming(netlist)
    if naming != options.row:
        raise MeasureError(f"the netlist holds the {naming} row, not the {options.row} one")
    if options.row == "extracted":
        check_extracted(netlist)
    else:
        note("model: the row is the schematic, so no figure here stands for the drawn row")
    write_spiceinit(folder)

    # Name the latch nodes that the block decks set as the netlist's row names them
    def deck(source, extra=""):
        path = write_deck(source, folder, header, netlist_path, provided, extra)
        path.write_text(rename_latches(path.read_text(), naming))
        return path

    ngspice(deck(DECKS / "pins.sp"), "model")
    loads = pin_figures(folder / "model_pins.dat", vdd)
    note(f"model: one row loads a search line with {loads['c_sl_row'] * 1e15:.4g} fF "
         f"and eval with {loads['c_eval_row'] * 1e15:.4g} fF")
    ngspice(deck(DECKS / "slice.sp", ".param " + " ".join(
        f"{name}={value:.6g}" for name, value in loads.items())), "model")
    rail = slice_rail(folder / "model_slice.dat", vdd)
    note(f"model: gated rail at {rail:.4g} V while the slice's missed rows rise")
    ngspice(deck(DECKS / "dc.sp", f".param rail={rail:.6g}"), "model")
    ngspice(deck(DECKS / "sleep.sp"), "model")
    line = line_figures(folder / "model_dc.dat", vdd)
    slice_ = slice_figures(folder / "model_slice.dat", vdd, line["v_trip"])
    sleep = sleep_figures(folder / "model_sleep.dat", vdd)
    values = parameters(line, slice_, sleep, vdd)
    for name, value in values.items():
        note(f"model: {name} = {value:.6g}")

    # Run the model over the sweep
    sweep = run_sweep(folder, values)

    # Simulate the transistor delay, which no parameter is taken from
    ngspice(deck(DELAY_DECK), "model")
    table = read_table(folder / "delay.dat", ["v(eval)"])
    transistor_ns, _ = measure_delay(table, vdd, DELAY_MATCHED)

    expected = model_delay_ns(values, 1)
    if expected is None or abs(sweep["search_ns"] - expected) > 0.01:
        raise MeasureError(f"the sweep's slowest row took {sweep['search_ns']:.4g} ns, "
                           f"not the model's one-bit delay of {expected} ns")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"model: {used.ru_utime + used.ru_stime:.1f} CPU seconds in ngspice and Icarus")
    figure("delay_error_pct", error_pct(sweep["search_ns"], transistor_ns))
    figure("search_ns", sweep["search_ns"])
    figure("transistor_ns", transistor_ns)
    figure("sweep_errors", sweep["errors"])
    figure("energy_pj", sweep["energy_pj"])
    figure("sleep_na", sweep["sleep_na"])
    figure("t_sl_ns", values["T_EVAL_NS"] + values["T_SL_NS"])
    figure("rise_ns", expected - values["T_EVAL_NS"] - values["T_SL_NS"] - values["T_SENSE_NS"])
    figure("t_sense_ns", values["T_SENSE_NS"])
    figure("restore_ns", values["T_RESTORE_NS"])
    figure("droop_mv", (vdd - rail) * 1e3)
    figure("keeper_share", values["I_KEEPER_UA"] / values["I_BRANCH_UA"])


if __name__ == "__main__":
    run("measure.model", main)
