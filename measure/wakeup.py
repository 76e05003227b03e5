# Wake-up bench

import argparse
import re
import resource
from pathlib import Path

from measure import MeasureError
from measure import patterns
from measure.decks import ngspice, signoff_file, subcircuits, write_deck, write_spiceinit
from measure.post import figure, note, run, run_folder, supply
from measure.reference import (clash_problem, compare, read_answers, read_contents,
                               read_pattern)
from measure.waves import read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "wakeup.sp"
IMAGE = ROOT / "build" / "sim" / "ninta_drive.vvp"
PATTERNS = ROOT / "build" / "patterns"

CLOCK = "v(clk)"
ENABLE = "v(enable)"
PG = "v(pg)"

# A logged edge must lie this close to its clock edge in the waveform
EDGE_TOLERANCE = 0.2e-9

# The output clamps must hold every answer pin low once enable has been low this long
CLAMP_SETTLE = 2e-9

# The first wake aims pg this far after its edge, and fails unless pg lands after the
# edge by at most the limit
LAND_NS = 0.25
LATE_LIMIT = 0.6e-9

# The probe raises enable here and stops 8.5 ns later, since pg must rise within 8 ns,
# and before the clock's first edge
PROBE_AT_NS = 1.0
PROBE_STOP_NS = 9.5

# The probe skips the direct Newton try of its operating point, which always fails here
# and cost 17 of the 28 CPU-seconds of the operating point at ff_hot before gmin stepping
# found the solution. The main run starts Newton from that solution and needs 2.5.
PROBE_OPTIONS = ".options noopiter"

# While a rail ramps, a cosine on the isolated node tick holds the step near 0.1 ns,
# because its truncation error then sets the step. With 2 ns allowed, the run at sf_cold
# accepted a point 1.3 ns after enable rose, as the sense nodes of all 16 rows rose
# together, from which no step converged. The window is seven periods long, so the cosine ends at 0.
TICK_PERIOD_NS = 1.2
TICK_PERIODS = 7

REQUIRED_CELLS = {"ninta_row", "ninta_cell", "ninta_mlsa", "ninta_sldrv", "ninta_write",
                  "ninta_header", "ninta_power", "ninta_decap"}
TRAN = re.compile(r"^\.tran\s+(\S+)\s+\S+(.*)$", re.IGNORECASE | re.MULTILINE)


# Find every crossing of a level
def crossings(table, name, level, rising):
    times = []
    after = table.time[0]
    while True:
        when = table.crossing(name, level, rising, after=after)
        if when is None:
            return times
        times.append(when)
        after = when + 1e-15


# Pair the logged edges with the clock edges in the waveform
def check_edges(answers, edges):
    for edge, answer in sorted(answers.items()):
        if edge >= len(edges):
            raise MeasureError(f"edge {edge} is logged at {answer.time * 1e9:.3f} ns, but the "
                               f"clock has only {len(edges)} rising edges")
        if abs(answer.time - edges[edge]) > EDGE_TOLERANCE:
            raise MeasureError(f"edge {edge} is logged at {answer.time * 1e9:.3f} ns, but the "
                               f"clock rises at {edges[edge] * 1e9:.3f} ns")


def enable_high(table, level, start, stop):
    return table.minimum(ENABLE, start, stop) > level


def enable_low(table, level, start, stop):
    return table.maximum(ENABLE, max(start, table.time[0]), stop) < level


# Check every wake, and time each to the edge that registers its first accepted search.
# Wake number slow must have pg land just after a clock edge.
def measure(steps, answers, contents, table, vdd, period, slow=0):
    half = vdd / 2
    edges = crossings(table, CLOCK, half, rising=True)
    if not edges:
        raise MeasureError(f"{CLOCK} never rises through {half:g} V")
    check_edges(answers, edges)
    rises = crossings(table, ENABLE, half, rising=True)
    falls = crossings(table, ENABLE, half, rising=False)
    if not rises:
        raise MeasureError(f"{ENABLE} never rises through {half:g} V")
    if not 0 <= slow < len(rises):
        raise MeasureError(f"wake {slow + 1} is to be the slow one, but enable rises "
                           f"{len(rises)} times")

    outcome = compare(steps, answers, contents, rejected_is_error=False)
    problems = list(outcome.refusals)
    clash = clash_problem(answers)
    if clash:
        problems.append(clash)

    # Check every answer the host took while enable stayed high
    checked = []
    for result in outcome.results:
        if not result.accepted:
            continue
        if result.taken >= len(edges):
            note(f"edge {result.edge}: key {result.key:04x} accepted, but the run ends "
                 f"before edge {result.taken}")
            continue
        if not enable_high(table, half, edges[result.edge], edges[result.taken]):
            note(f"edge {result.edge}: key {result.key:04x} accepted, answer lost because "
                 f"enable fell before edge {result.taken}, not checked")
            continue
        checked.append(result)
        if result.problem:
            problems.append(result.describe())

    # Check the answer pins held low in sleep
    for edge, answer in sorted(answers.items()):
        if enable_low(table, half, edges[edge] - CLAMP_SETTLE, edges[edge]):
            pins = (answer.ready, answer.hit, answer.index, answer.clash)
            if pins != (0, 0, 0, 0):
                problems.append(f"edge {edge}: ready {answer.ready} hit {answer.hit} "
                                f"index {answer.index} clash {answer.clash} with enable low, "
                                f"all low expected")

    # Place pg against the clock, then time the wake
    wakes = []
    for number, rise in enumerate(rises):
        fall = next((when for when in falls if when > rise), table.time[-1])
        label = f"wake at {rise * 1e9:.3f} ns"
        pg = table.crossing(PG, half, rising=True, after=rise)
        if pg is None or pg > fall:
            problems.append(f"{label}: pg never rises while enable is high")
            continue
        landing = f"pg {(pg - rise) * 1e9:.3f} ns after enable"
        before = [edge for edge in range(len(edges)) if edges[edge] <= pg]
        late = pg - edges[before[-1]] if before else float("nan")
        if before:
            landing += f", {late * 1e9:.3f} ns after edge {before[-1]}"
        if len(before) < len(edges):
            landing += f", {(edges[len(before)] - pg) * 1e9:.3f} ns before edge {len(before)}"
        if number == slow and not 0 < late <= LATE_LIMIT:
            problems.append(f"{label}: {landing}, not within {LATE_LIMIT * 1e9:g} ns after "
                            f"an edge, so the slowest wake was not simulated")

        accepted = [result for result in outcome.results
                    if result.accepted and rise < edges[result.edge] < fall]
        if not accepted:
            problems.append(f"{label}: no search accepted while enable was high")
            continue
        first = accepted[0]
        if not any(result is first for result in checked):
            problems.append(f"{label}: the answer to its first accepted search "
                            f"(edge {first.edge}) was not taken while enable was high")
            continue
        registered = edges[first.edge + 1]
        count = (registered - rise) / period
        ahead = min((edge - rise for edge in edges if edge > rise), default=float("nan"))
        note(f"{label}, {ahead * 1e9:.3f} ns before an edge, {landing}: first search "
             f"accepted at edge {first.edge}, answer registered at edge {first.edge + 1} "
             f"({registered * 1e9:.3f} ns) and taken at edge {first.taken}, "
             f"{count:.4f} cycles")
        wakes.append({"cycles": count, "late": late})

    if problems:
        raise MeasureError("; ".join(problems))
    note(f"{len(checked)} answers checked in {len(rises)} wakes")
    return wakes


# Read a finished run and measure it
def check(folder, pattern, contents, vdd, period, slow=0):
    steps = read_pattern(pattern)
    words = read_contents(contents)
    answers = read_answers(Path(folder) / "answers.txt")
    table = read_table(Path(folder) / "wakeup.dat", [CLOCK, ENABLE, PG])
    return measure(steps, answers, words, table, vdd, period, slow)


# Enable to pg from discharged rails, timed from the enable source's edge
def pg_delay(path, vdd, at):
    table = read_table(path, [ENABLE, PG])
    rise = table.crossing(ENABLE, vdd / 2, rising=True)
    if rise is None:
        raise MeasureError(f"{path}: {ENABLE} never rises through {vdd / 2:g} V")
    pg = table.crossing(PG, vdd / 2, rising=True, after=rise)
    if pg is None:
        raise MeasureError(f"{path}: pg never rises through {vdd / 2:g} V within "
                           f"{(table.time[-1] - rise) * 1e9:.3g} ns of enable")
    return pg - at


# Read the node voltages of the operating point that ngspice printed before a transient
def operating_point(log):
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines)
              if line.strip() == "Initial Transient Solution"]
    if len(starts) != 1:
        raise MeasureError(f"the log holds {len(starts)} initial transient solutions, not one")
    nodes = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or all(set(field) <= {"-"} for field in fields) \
                or fields == ["Node", "Voltage"]:
            if nodes:
                break
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"operating point line {line.strip()!r} is not a number") from None
        if "#" not in fields[0]:
            nodes.append((fields[0], value))
    if not nodes:
        raise MeasureError("the log lists no node of the operating point")
    return nodes


# Hold the step short for a window after each rise of enable
def tick_text(schedule):
    span = TICK_PERIOD_NS * TICK_PERIODS
    terms = [f"((time > {start:g}n && time < {start + span:g}n) ? "
             f"1 - cos(6.2831853*(time - {start:g}n)/{TICK_PERIOD_NS:g}n) : 0)"
             for start, level in sorted(schedule.enable) if level]
    if not terms:
        raise MeasureError("enable never rises in the schedule")
    return "\n".join(["Btick tick 0 v = " + terms[0]] + [f"+ + {term}" for term in terms[1:]]
                     + ["Ctick tick 0 1p"]) + "\n"


def nodeset_text(nodes):
    words = [f"v({name})={value:.9g}" for name, value in nodes]
    return "\n".join(".nodeset " + " ".join(words[start:start + 4])
                     for start in range(0, len(words), 4))


# Write one run of the deck into its own folder, with its host sources and stop time
def prepare(folder, schedule, stop_ns, header, netlist, provided, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for source, name in ((IMAGE, "ninta_drive.vvp"), (PATTERNS / "wakeup.txt", "wakeup.txt")):
        if not source.is_file():
            raise MeasureError(f"missing {source}, run make build")
        target = folder / name
        target.unlink(missing_ok=True)
        target.symlink_to(source)
    deck = write_deck(DECK, folder, header, netlist, provided,
                      patterns.host_text("wake-up bench", schedule) + tick_text(schedule)
                      + extra)
    text, count = TRAN.subn(lambda found: f".tran {found[1]} {stop_ns:g}n{found[2]}",
                            deck.read_text())
    if count != 1:
        raise MeasureError(f"{DECK} holds {count} .tran lines, not one")

    # Name the latch nodes of the contents as the netlist's row names them
    naming = patterns.netlist_naming(Path(netlist).read_text())
    deck.write_text(patterns.rename_latches(text, naming))
    return deck


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    folder = run_folder()
    vdd = supply(options.vdd)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    provided = subcircuits(netlist.read_text())
    missing = sorted(REQUIRED_CELLS - provided)
    if missing:
        raise MeasureError(f"the signoff netlist lacks {', '.join(missing)}")
    period = patterns.PERIOD * 1e-9

    # Time pg from discharged rails at this corner
    probe = patterns.probe_schedule(PROBE_AT_NS)
    deck = prepare(folder / "probe", probe, PROBE_STOP_NS, header, netlist, provided,
                   PROBE_OPTIONS)
    start = operating_point(ngspice(deck, "wakeup"))
    delay = pg_delay(folder / "probe" / "wakeup.dat", vdd, PROBE_AT_NS * 1e-9)
    note(f"wakeup: pg {delay * 1e9:.3f} ns after the enable source's edge")

    # Run the three wakes, the first led so that pg lands just after its edge, and stop
    # once the host has taken the last answer
    schedule = patterns.wakeup_schedule(delay * 1e9 - LAND_NS)
    stop = schedule.edges[-1] + 0.4
    deck = prepare(folder, schedule, stop, header, netlist, provided, nodeset_text(start))
    ngspice(deck, "wakeup")
    wakes = check(folder, PATTERNS / "wakeup.txt", PATTERNS / "contents.txt", vdd, period)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"wakeup: {used.ru_utime + used.ru_stime:.1f} CPU seconds in ngspice")
    figure("cycles", max(wake["cycles"] for wake in wakes))
    for number, wake in enumerate(wakes, 1):
        figure(f"wake{number}_cycles", wake["cycles"])
    figure("pg_delay_ns", delay * 1e9)
    figure("pg_late_ns", wakes[0]["late"] * 1e9)


if __name__ == "__main__":
    run("measure.wakeup", main)
