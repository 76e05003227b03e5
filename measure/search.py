# Search bench check

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder
from measure.reference import clash_problem, compare, read_answers, read_pattern


def measure(steps, answers):
    outcome = compare(steps, answers, rejected_is_error=True)
    if not outcome.results:
        raise MeasureError("the pattern holds no search")

    # Count every refusal, wrong answer and a clash flag that no request explains
    problems = outcome.problems
    clash = clash_problem(answers)
    if clash:
        problems.append(clash)
    for problem in problems:
        note(problem)
    note(f"{len(outcome.results)} searches, {len(problems)} errors")
    return len(problems), len(outcome.results)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.search")
    parser.add_argument("pattern", help="pattern file that the host played")
    options = parser.parse_args(arguments)

    steps = read_pattern(options.pattern)
    answers = read_answers(run_folder() / "answers.txt")
    errors, searches = measure(steps, answers)
    figure("errors", errors)
    figure("searches", searches)


if __name__ == "__main__":
    run("measure.search", main)
