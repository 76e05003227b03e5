# Row search bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import encode
from measure.row_pattern import expectations
from measure.waves import read_table

BITS = 16

# The sequencer registers match at the clock edge that lowers eval, and eval reaches
# half the supply a buffer delay later, so match is sampled this long before that.
SAMPLE_BEFORE = 0.2e-9
LATCHES = ("x", "y")


# Find a latch node, under its schematic or its extracted name
def latch_name(table, bit, latch):
    name = f"v(xrow.xcell{bit}.{latch})"
    table.find(name)
    return name


# Pair each rising eval with its fall
def evaluations(table, vdd, count):
    half = vdd / 2
    found = []
    start = None
    while True:
        rise = table.crossing("v(eval)", half, rising=True, after=start)
        if rise is None:
            break
        fall = table.crossing("v(eval)", half, rising=False, after=rise)
        if fall is None:
            raise MeasureError(f"eval rises at {rise * 1e9:.3f} ns and never falls again")
        found.append((rise, fall))
        start = fall
    if len(found) != count:
        raise MeasureError(f"{len(found)} evaluations, expected {count}")
    return found


def level(table, name, when, half):
    try:
        value = table.value_at(name, when)
    except MeasureError as error:
        raise MeasureError(f"cannot sample {name} at {when * 1e9:.3f} ns ({error})") from None
    return value, int(value > half)


def check_searches(table, searches, windows, half):
    errors = 0
    for number, (search, (rise, fall)) in enumerate(zip(searches, windows)):
        when = fall - SAMPLE_BEFORE
        if when <= rise:
            raise MeasureError(f"search {number}: eval is high for only {(fall - rise) * 1e9:.3f} ns")
        value, seen = level(table, "v(match)", when, half)
        wrong = seen != search.match
        errors += wrong
        stored = f"{search.written.data:04x}/{search.written.mask:04x}"
        note(f"search {number}: key {search.key:04x} on {stored} expected "
             f"{'match' if search.match else 'miss'}, seen {'match' if seen else 'miss'} "
             f"({value:.3f} V at {when * 1e9:.3f} ns){', wrong' if wrong else ''}")
    return errors


# Check the saved latches before the first search after each write, and at the end
def check_latches(table, searches, bits, windows, half):
    moments = [(search.written, rise, f"before search {number}")
               for number, (search, (rise, _)) in enumerate(zip(searches, windows))
               if search.first_after_write]
    moments.append((searches[-1].written, table.span()[1], "at the end"))
    errors = 0
    for written, when, label in moments:
        x, y = encode(written.data, written.mask)
        for bit in bits:
            for latch, word in zip(LATCHES, (x, y)):
                expected = word >> bit & 1
                value, seen = level(table, latch_name(table, bit, latch), when, half)
                if seen != expected:
                    errors += 1
                    note(f"cell {bit} {latch} holds {seen} {label} ({value:.3f} V), "
                         f"{written.data:04x}/{written.mask:04x} writes {expected}")
    return errors


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.row_search")
    parser.add_argument("--cells", type=int, nargs="*", default=[],
                        help="bits whose latch nodes x and y the deck saves")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    for bit in options.cells:
        if not 0 <= bit < BITS:
            raise MeasureError(f"cell {bit} is outside the row")
    vdd = supply(options.vdd)
    half = vdd / 2
    searches = expectations()

    # Read the waveforms
    table = read_table(run_folder() / "row_search.dat", ["v(eval)", "v(match)"])
    for bit in options.cells:
        for latch in LATCHES:
            latch_name(table, bit, latch)

    # Compare every search and the saved latches
    windows = evaluations(table, vdd, len(searches))
    errors = check_searches(table, searches, windows, half)
    errors += check_latches(table, searches, options.cells, windows, half)
    words = len({search.written for search in searches})
    note(f"{len(searches)} searches of {words} words, {errors} errors")
    figure("errors", errors)


if __name__ == "__main__":
    run("measure.row_search", main)
