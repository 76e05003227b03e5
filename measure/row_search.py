# Row search bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import WORD, lookup
from measure.waves import read_table

BITS = 16
SEARCHES = BITS + 1

# The sequencer registers match at the clock edge that lowers eval, and eval reaches
# half the supply a buffer delay later, so match is sampled this long before that.
SAMPLE_BEFORE = 0.2e-9


# List the keys in the deck's order, the word and then its flips of bit 0 to bit 15
def keys(word):
    return [word] + [word ^ (1 << bit) for bit in range(BITS)]


def parse_word(text):
    try:
        value = int(text, 16)
    except ValueError:
        raise MeasureError(f"word {text!r} is not a hexadecimal number") from None
    if not 0 <= value <= WORD:
        raise MeasureError(f"word {text!r} does not fit in {BITS} bits")
    return value


# Find a latch node, under its schematic or its extracted name
def latch_column(table, bit):
    name = f"v(xrow.xcell{bit}.d)"
    table.find(name)
    return name


# Pair each rising eval with its fall
def evaluations(table, vdd):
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
    if len(found) != SEARCHES:
        raise MeasureError(f"{len(found)} evaluations, expected {SEARCHES}")
    return found


def level(table, name, when, half):
    try:
        value = table.value_at(name, when)
    except MeasureError as error:
        raise MeasureError(f"cannot sample {name} at {when * 1e9:.3f} ns ({error})") from None
    return value, int(value > half)


def check_searches(table, word, windows, half):
    errors = 0
    for number, (key, (rise, fall)) in enumerate(zip(keys(word), windows)):
        when = fall - SAMPLE_BEFORE
        if when <= rise:
            raise MeasureError(f"search {number}: eval is high for only {(fall - rise) * 1e9:.3f} ns")
        expected = lookup([word], key)[0]
        value, seen = level(table, "v(match)", when, half)
        wrong = seen != expected
        errors += wrong
        note(f"search {number}: key {key:04x} expected {'match' if expected else 'miss'}, "
             f"seen {'match' if seen else 'miss'} ({value:.3f} V at {when * 1e9:.3f} ns)"
             f"{', wrong' if wrong else ''}")
    return errors


# Check the saved latches after the write and after the last search
def check_latches(table, word, bits, windows, half):
    errors = 0
    moments = [("before the first search", windows[0][0]), ("at the end", table.span()[1])]
    for bit in bits:
        name = latch_column(table, bit)
        written = word >> bit & 1
        for label, when in moments:
            value, seen = level(table, name, when, half)
            if seen != written:
                errors += 1
                note(f"cell {bit} holds {seen} {label} ({value:.3f} V), written {written}")
    return errors


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.row_search")
    parser.add_argument("--word", required=True, help="word written to the row, in hexadecimal")
    parser.add_argument("--cells", type=int, nargs="*", default=[],
                        help="bits whose latch node d the deck saves")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    word = parse_word(options.word)
    for bit in options.cells:
        if not 0 <= bit < BITS:
            raise MeasureError(f"cell {bit} is outside the row")
    vdd = supply(options.vdd)
    half = vdd / 2

    # Read the waveforms
    table = read_table(run_folder() / "row_search.dat", ["v(eval)", "v(match)"])
    for bit in options.cells:
        latch_column(table, bit)

    # Compare every search and the saved latches
    windows = evaluations(table, vdd)
    errors = check_searches(table, word, windows, half)
    errors += check_latches(table, word, options.cells, windows, half)
    note(f"{SEARCHES} searches of {word:04x}, {errors} errors")
    figure("errors", errors)


if __name__ == "__main__":
    run("measure.row_search", main)
