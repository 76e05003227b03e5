# Wake-up bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import (clash_problem, compare, read_answers, read_contents,
                               read_pattern)
from measure.waves import read_table

CLOCK = "v(clk)"
ENABLE = "v(enable)"

# A logged edge must lie this close to its clock edge in the waveform
EDGE_TOLERANCE = 0.2e-9

# The output clamps must hold every answer pin low once enable has been low this long
CLAMP_SETTLE = 2e-9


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


def measure(steps, answers, contents, table, vdd, period):
    half = vdd / 2
    edges = crossings(table, CLOCK, half, rising=True)
    if not edges:
        raise MeasureError(f"{CLOCK} never rises through {half:g} V")
    check_edges(answers, edges)
    rises = crossings(table, ENABLE, half, rising=True)
    falls = crossings(table, ENABLE, half, rising=False)
    if not rises:
        raise MeasureError(f"{ENABLE} never rises through {half:g} V")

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

    # Time each wake to the edge that registers its first accepted search
    cycles = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), table.time[-1])
        accepted = [result for result in outcome.results
                    if result.accepted and rise < edges[result.edge] < fall]
        if not accepted:
            problems.append(f"wake at {rise * 1e9:.3f} ns: no search accepted while enable "
                            f"was high")
            continue
        first = accepted[0]
        if not any(result is first for result in checked):
            problems.append(f"wake at {rise * 1e9:.3f} ns: the answer to its first accepted "
                            f"search (edge {first.edge}) was not taken while enable was high")
            continue
        registered = edges[first.edge + 1]
        count = (registered - rise) / period
        ahead = min((edge - rise for edge in edges if edge > rise), default=float("nan"))
        note(f"wake at {rise * 1e9:.3f} ns, {ahead * 1e9:.3f} ns before an edge: first search "
             f"accepted at edge {first.edge}, answer registered at edge {first.edge + 1} "
             f"({registered * 1e9:.3f} ns) and taken at edge {first.taken}, "
             f"{count:.4f} cycles")
        cycles.append(count)

    if problems:
        raise MeasureError("; ".join(problems))
    note(f"{len(checked)} answers checked in {len(rises)} wakes")
    return max(cycles)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup")
    parser.add_argument("pattern", help="pattern file that the host played")
    parser.add_argument("--contents", required=True, help="16 hex words set by .ic")
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)
    if not options.period > 0:
        raise MeasureError("--period must be positive")

    vdd = supply(options.vdd)
    steps = read_pattern(options.pattern)
    contents = read_contents(options.contents)
    folder = run_folder()
    answers = read_answers(folder / "answers.txt")
    table = read_table(folder / "wakeup.dat", [CLOCK, ENABLE])
    figure("cycles", measure(steps, answers, contents, table, vdd, options.period))


if __name__ == "__main__":
    run("measure.wakeup", main)
