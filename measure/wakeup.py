# Wake-up bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder
from measure.reference import compare, read_answers, read_contents, read_pattern


# Find the edges that sample enable high while asleep
def wake_edges(steps):
    edges = []
    asleep = draining = False
    for step in steps:
        if not step.reset_n:
            asleep, draining = True, False
        elif asleep:
            if step.enable:
                edges.append(step.edge)
                asleep = False

        # The macro sleeps at the edge after the one that samples enable low, whatever
        # enable is then, so a wake-up starts two or more edges after that sample.
        elif draining:
            asleep, draining = True, False
        elif not step.enable:
            draining = True
    return edges


# Find searches presented where enable falls
def sleep_entries(steps):
    edges = []
    for before, step in zip(steps, steps[1:]):
        if before.reset_n and step.reset_n and before.enable and not step.enable:
            edges.append(step.edge)
    return edges


def measure(steps, answers, contents):
    outcome = compare(steps, answers, contents, rejected_is_error=False)
    if outcome.problems:
        raise MeasureError("; ".join(outcome.problems))
    accepted = [result for result in outcome.results if result.accepted]
    by_edge = {result.edge: result for result in outcome.results}

    # Check the request at each sleep entry
    for edge in sleep_entries(steps):
        last, this = by_edge.get(edge - 1), by_edge.get(edge)
        if last is not None and last.accepted and this is not None and not this.accepted:
            raise MeasureError(f"edge {edge}: the search where enable falls was rejected")

    # Time each wake-up to its first accepted search
    wakes = wake_edges(steps)
    if not wakes:
        raise MeasureError("the pattern holds no wake-up")
    cycles = []
    for number, wake in enumerate(wakes):
        stop = wakes[number + 1] if number + 1 < len(wakes) else len(steps)
        first = next((result for result in accepted if wake <= result.edge < stop), None)
        if first is None:
            raise MeasureError(f"the wake-up at edge {wake} never gets a search accepted")
        count = first.edge + 1 - wake
        note(f"wake-up at edge {wake}: first search accepted at edge {first.edge}, "
             f"answered at edge {first.edge + 1} ({count} cycles)")
        cycles.append(count)
    return max(cycles)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup")
    parser.add_argument("pattern", help="pattern file that the driver played")
    parser.add_argument("--contents", required=True, help="16 hex words set by .ic")
    options = parser.parse_args(arguments)

    steps = read_pattern(options.pattern)
    contents = read_contents(options.contents)
    answers = read_answers(run_folder() / "answers.txt")
    figure("cycles", measure(steps, answers, contents))


if __name__ == "__main__":
    run("measure.wakeup", main)
