# Real-number model bench

import argparse
import math
import os
import re
import resource
import subprocess
from pathlib import Path

from measure import MeasureError
from measure.delay import measure as measure_delay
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

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
SPICE_FAILURE = re.compile(r"(^error|\berror:|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|can't find|not found|\bfailed!)",
                           re.IGNORECASE | re.MULTILINE)


# Names of the subcircuits in a netlist
def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


# Inline a deck's own includes, dropping files whose blocks the netlist provides
def inline(path, provided, depth=0):
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = Path(os.path.expandvars(found.group(1)))
        if "$" in str(target):
            raise MeasureError(f"{path}: unset variable in {line.strip()}")
        if not target.is_absolute():
            target = (path.parent / target).resolve()
        if not target.is_file():
            raise MeasureError(f"{path}: included file {target} does not exist")

        # Keep kit files as includes, and drop blocks that the signoff netlist provides
        if not str(target).startswith(str(ROOT)):
            lines.append(f".include {target}")
            continue
        inner = target.read_text()
        defined = subcircuits(inner)
        if defined and defined <= provided:
            lines.append(f"* {target.name} comes from the signoff netlist")
            continue
        lines.append(f"* from {target.relative_to(ROOT)}")
        lines.extend(inline(target, provided, depth + 1).splitlines())
    return "\n".join(lines)


# Write a runnable deck: title, corner header, netlist, then the deck's body
def write_deck(source, folder, header, netlist, provided, extra=""):
    body = inline(source, provided).splitlines()
    if not body or not body[0].strip() or body[0].lstrip().startswith((".", "*")):
        raise MeasureError(f"{source}: the first line must be a title")
    text = [body[0], f".include {header}", f".include {netlist}"]
    if extra:
        text.append(extra)
    text.extend(body[1:])
    deck = folder / Path(source).name
    deck.write_text("\n".join(text) + "\n")
    return deck


# Give the run folder the kit's device libraries
def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]
    for library in libraries:
        if not (osdi / library).is_file():
            raise MeasureError(f"missing device library {osdi / library}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / library}" for library in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# Run one deck and return its log
def ngspice(deck):
    folder = deck.parent
    environment = dict(os.environ, PDK="ihp-sg13g2")
    note(f"model: running {deck.name}")
    done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck.name}, "
                           f"see {deck.stem}.log")
    failure = SPICE_FAILURE.search(log)
    if failure:
        line = log[:failure.end()].splitlines()[-1].strip()
        raise MeasureError(f"{deck.name}: ngspice reported '{line}', see {deck.stem}.log")
    return log


# Read the figures that a deck printed as name = number
def printed(log, names, source="log"):
    values = {}
    for line in log.splitlines():
        found = PRINTED.match(line)
        if found and found.group(1).lower() in names:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is not a finite number")
    return values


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


def block_figures(path, vdd, trip):
    names = ["v(q_eval)", "v(eval)", "v(xdrv.n1)", "v(sl1)", "sl_supply", "v(charge)",
             "charge_current", "v(sense_eval)", "v(miss_ml)", "v(miss_match)", "v(hit_ml)",
             "v(hit_match)", "miss_cells", "miss_sense", "hit_cells", "hit_sense"]
    table = read_table(path, names)
    half = vdd / 2
    start, stop = table.span()

    def cross(name, level, rising, after, what):
        found = table.crossing(name, level, rising, after)
        if found is None:
            edge = "rises" if rising else "falls"
            raise MeasureError(f"{path}: {name} never {edge} through {level:.4g} V ({what})")
        return found

    # Time the driver: eval gate, then buffer and line
    evaluate = cross("v(eval)", half, True, start, "evaluate edge")
    gate = cross("v(xdrv.n1)", half, False, evaluate, "eval gate")
    line = cross("v(sl1)", half, False, gate, "search line")
    restored = cross("v(sl1)", half, True, line, "search-line restore")
    figures = {"t_eval": gate - evaluate, "t_sl": line - gate}

    # Charge for one search of the driver
    idle = (start + 0.1 * (evaluate - start), evaluate - 0.2e-9)
    figures["q_sl"] = charge(table, "sl_supply", idle[1], stop, idle)
    if restored > stop - 1e-9:
        raise MeasureError(f"{path}: the search line is restored too late to meter its charge")

    # Match-line capacitance to the trip and to the supply
    ramp = cross("v(charge)", 0.01 * vdd, True, start, "match-line ramp")
    at_trip = cross("v(charge)", trip, True, ramp, "match-line ramp")
    figures["c_ml"] = charge(table, "charge_current", ramp - 0.1e-9, at_trip) / trip

    # Sense delay on the line's own slope, and the charges of a missed and a matched row
    sense_edge = cross("v(sense_eval)", half, True, start, "sense block eval")
    rise = cross("v(miss_ml)", trip, True, sense_edge, "missed row's line")
    figures["t_sense"] = cross("v(miss_match)", half, False, rise, "missed row's output") - rise
    figures["v_kick"] = max(0.0, -table.minimum("v(hit_ml)", sense_edge, stop))
    if table.maximum("v(hit_ml)", sense_edge, stop) >= trip:
        raise MeasureError(f"{path}: the matched row's line reaches the trip")
    if table.minimum("v(hit_match)", sense_edge, stop) <= half:
        raise MeasureError(f"{path}: the matched row's output falls")
    window = (sense_edge - 0.2e-9, stop)
    idle = (start + 0.1 * (sense_edge - start), sense_edge - 0.2e-9)
    hit_cells = charge(table, "hit_cells", *window, idle)
    hit_sense = charge(table, "hit_sense", *window, idle)
    figures["q_ml"] = charge(table, "miss_cells", *window, idle) - hit_cells
    figures["q_sense"] = charge(table, "miss_sense", *window, idle) - hit_sense
    figures["q_row"] = hit_sense
    return figures


def sleep_figures(path, vdd):
    names = ["cells", "power", "vddv_headers", "vddl_headers", "write", "sldrv", "mlsa",
             "v(sleep)", "v(clamp)", "v(xcell_one.d)", "v(xcell_zero.db)"]
    table = read_table(path, names)
    start, stop = table.span()
    window = (stop - 0.25 * (stop - start), stop)
    for name in ("v(sleep)", "v(clamp)", "v(xcell_one.d)", "v(xcell_zero.db)"):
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
        "i_vddl_header": current["vddl_headers"] / 10,
        "i_power": current["power"],
    }


# Wire capacitance of the extracted row's nets, from the signoff netlist
def row_wiring(netlist):
    inside, values = False, {}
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
            pair = (fields[1].lower(), fields[2].lower())
            values[pair] = values.get(pair, 0.0) + capacitance(fields[3])
    if not values:
        raise MeasureError("the netlist has no capacitor in ninta_row, so the row is not extracted")

    def total(net):
        return sum(value for pair, value in values.items() if net in pair)

    lines = [f"sl{side}_{bit}" for side in (0, 1) for bit in range(BITS)]
    bare = [line for line in lines if total(line) <= 0]
    if bare:
        raise MeasureError(f"the extracted row has no wire on {', '.join(bare[:4])}"
                           + (" and more" if len(bare) > 4 else ""))
    coupling = sum(value for (a, b), value in values.items()
                   if (a == "ml" and b in lines) or (b == "ml" and a in lines))
    wires = {"c_ml_wire": total("ml"), "c_ml_sl": coupling, "c_eval_wire": total("eval"),
             "c_match_wire": total("match"),
             "c_sl_wire": sum(total(line) for line in lines) / len(lines)}
    for name, value in wires.items():
        if value <= 0:
            raise MeasureError(f"the extracted row has no wire capacitance for {name}")
    return wires


# Model parameters from the block figures
def parameters(line, blocks, sleep, vdd):
    net = line["i_branch"] - line["i_keeper"]
    if net <= 0:
        raise MeasureError(f"the keeper ({line['i_keeper'] * 1e6:.4g} uA) outruns one branch "
                           f"({line['i_branch'] * 1e6:.4g} uA), so one mismatched bit never trips")
    return {
        "T_EVAL_NS": blocks["t_eval"] * 1e9,
        "T_SL_NS": blocks["t_sl"] * 1e9,
        "C_ML_FF": blocks["c_ml"] * 1e15,
        "V_TRIP": line["v_trip"],
        "V_KICK": blocks["v_kick"],
        "I_BRANCH_UA": line["i_branch"] * 1e6,
        "I_KEEPER_UA": line["i_keeper"] * 1e6,
        "T_SENSE_NS": blocks["t_sense"] * 1e9,
        "VDD": vdd,
        "Q_SL_FC": blocks["q_sl"] * 1e15,
        "Q_ROW_FC": blocks["q_row"] * 1e15,
        "Q_ML_FC": blocks["q_ml"] * 1e15,
        "Q_SENSE_FC": blocks["q_sense"] * 1e15,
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
    return sweep_results(log)


REQUIRED_CELLS = {"ninta_row", "ninta_cell", "ninta_mlsa", "ninta_sldrv", "ninta_write",
                  "ninta_header", "ninta_power", "ninta_decap"}


def signoff_file(variable):
    text = os.environ.get(variable)
    if not text:
        raise MeasureError(f"{variable} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{variable} {text} is not a file")
    return path


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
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
    wires = row_wiring(netlist)
    loads = " ".join(f"{name}={value:.6g}" for name, value in wires.items())
    write_spiceinit(folder)
    decks = {name: write_deck(DECKS / f"{name}.sp", folder, header, netlist_path, provided,
                              extra=f".param {loads}" if name == "blocks" else "")
             for name in ("blocks", "sleep")}
    decks["delay"] = write_deck(DELAY_DECK, folder, header, netlist_path, provided)
    rail = printed(ngspice(decks["blocks"]), ["rail_at_trip"], "blocks.sp")["rail_at_trip"]
    note(f"model: gated rail at {rail:.4g} V with 15 branches at the sense trip")
    ngspice(decks["sleep"])
    line = line_figures(folder / "model_dc.dat", vdd)
    blocks = block_figures(folder / "model_blocks.dat", vdd, line["v_trip"])
    sleep = sleep_figures(folder / "model_sleep.dat", vdd)
    values = parameters(line, blocks, sleep, vdd)
    for name, value in values.items():
        note(f"model: {name} = {value:.6g}")

    # Run the model over the sweep
    sweep = run_sweep(folder, values)

    # Simulate the transistor delay, which no parameter is taken from
    ngspice(decks["delay"])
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
    figure("keeper_share", values["I_KEEPER_UA"] / values["I_BRANCH_UA"])


if __name__ == "__main__":
    run("measure.model", main)
