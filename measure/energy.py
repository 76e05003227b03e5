# Search energy

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import compare, read_answers, read_contents, read_pattern
from measure.waves import read_table

MACRO = "i(vmacro)"
SEQUENCER = "i(vseq)"


# Find the window of consecutive searches
def window(steps, answers, period):
    searches = [step.edge for step in steps if step.search]
    if not searches:
        raise MeasureError("the pattern holds no search")
    first = searches[0]
    if searches != list(range(first, first + len(searches))):
        raise MeasureError("the searches must sit at consecutive edges")
    if first not in answers:
        raise MeasureError(f"no log line at edge {first}, the first search")

    # Start at the falling edge after the first search edge, so each window holds one
    # evaluation and the restore that ends it.
    start = answers[first].time + period / 2
    return start, start + len(searches) * period, len(searches)


def measure(table, vdd, start, stop, searches):
    # ngspice gives Vmacro's current as negative while it delivers power. Vseq meters
    # the stand-in cells' current from the sequencer rail, which the macro supplies
    # through its headers, as positive while the cells draw it.
    total = -table.integral(MACRO, start, stop)
    standin = table.integral(SEQUENCER, start, stop)
    if total <= 0:
        raise MeasureError(f"the supply takes in {-total:.4g} C from {start:g} s to {stop:g} s "
                           f"instead of delivering it (check the sign of {MACRO})")
    if standin < 0:
        raise MeasureError(f"the stand-in cells return {-standin:.4g} C to the rail "
                           f"(check the sign of {SEQUENCER})")
    if standin >= total:
        raise MeasureError(f"the stand-in cells take {standin:.4g} C of the {total:.4g} C "
                           f"that the macro's supply delivers")
    note(f"{total * 1e12:.4g} pC delivered from {start * 1e9:g} ns to {stop * 1e9:g} ns, "
         f"{standin * 1e12:.4g} pC of it to the stand-in cells")
    scale = vdd / searches * 1e12
    return (total - standin) * scale, standin * scale


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.energy")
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

    # Check that every search ran and was answered
    outcome = compare(steps, answers, contents, rejected_is_error=True)
    if outcome.problems:
        raise MeasureError("; ".join(outcome.problems))

    start, stop, searches = window(steps, answers, options.period)
    table = read_table(folder / "energy.dat", [MACRO, SEQUENCER])
    macro, standin = measure(table, vdd, start, stop, searches)
    figure("search_pj", macro)
    figure("standin_pj", standin)


if __name__ == "__main__":
    run("measure.energy", main)
