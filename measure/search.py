# Search bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder
from measure.reference import compare, read_answers, read_pattern


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.search")
    parser.add_argument("pattern", help="pattern file that the driver played")
    options = parser.parse_args(arguments)

    steps = read_pattern(options.pattern)
    answers = read_answers(run_folder() / "answers.txt")

    # Count every request as intended
    outcome = compare(steps, answers, rejected_is_error=True)
    if not outcome.results:
        raise MeasureError(f"{options.pattern}: the pattern holds no search")

    for problem in outcome.problems:
        note(problem)
    note(f"{len(outcome.results)} searches, {outcome.errors} errors")
    figure("errors", outcome.errors)
    figure("searches", len(outcome.results))


if __name__ == "__main__":
    run("measure.search", main)
