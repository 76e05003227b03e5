# Reference compare

from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

ENTRIES = 16
WORD = 0xFFFF
ANSWER_HEADER = ["edge", "ready", "hit", "index", "clash"]


class PatternError(MeasureError):
    """The pattern asks for an answer that the reference cannot give."""


@dataclass(frozen=True)
class Step:
    edge: int
    reset_n: int
    enable: int
    search: int
    key: int
    write: int
    address: int
    data: int
    line: int


@dataclass(frozen=True)
class Answer:
    edge: int
    ready: object
    hit: object
    index: object
    clash: object


@dataclass
class Result:
    edge: int
    key: int
    accepted: bool
    expected: tuple
    observed: object
    problem: object = None

    def describe(self):
        observed = "none" if self.observed is None else show(self.observed)
        return (f"edge {self.edge}: key {self.key:04x} expected {show(self.expected)}, "
                f"observed {observed} ({self.problem})")


@dataclass
class Compare:
    results: list
    problems: list

    @property
    def errors(self):
        return len(self.problems)


def show(answer):
    hit, index = answer
    if hit is None:
        return "hit x"
    if not hit:
        return "miss"
    return f"hit {'x' if index is None else index}"


def _read(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such {what} file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def _field(text, top, where, name, base=16):
    try:
        value = int(text, base)
    except ValueError:
        raise MeasureError(f"{where}: {name} {text!r} is not a number") from None
    if not 0 <= value <= top:
        raise MeasureError(f"{where}: {name} {text!r} is out of range")
    return value


# Parse a pattern
def parse_pattern(text, source="pattern"):
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}: line {number}"
        if len(fields) != 7:
            raise MeasureError(f"{where}: {len(fields)} fields, expected 7 "
                               f"(RST_N ENABLE SEARCH KEY WRITE ADDR DATA)")
        reset_n, enable, search = (_field(fields[i], 1, where, name, 10)
                                   for i, name in enumerate(["RST_N", "ENABLE", "SEARCH"]))
        key = _field(fields[3], WORD, where, "KEY")
        write = _field(fields[4], 1, where, "WRITE", 10)
        address = _field(fields[5], ENTRIES - 1, where, "ADDR")
        data = _field(fields[6], WORD, where, "DATA")
        steps.append(Step(len(steps), reset_n, enable, search, key, write, address, data, number))
    if not steps:
        raise MeasureError(f"{source}: no pattern lines")
    return steps


def read_pattern(path):
    return parse_pattern(_read(path, "pattern"), str(path))


# Parse an answer log
def parse_answers(text, source="answers"):
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    header = lines[0][1].strip() if lines else ""
    if not header.startswith("#") or header[1:].split() != ANSWER_HEADER:
        raise MeasureError(f"{source}: the first line must be '# {' '.join(ANSWER_HEADER)}'")

    answers = {}
    for number, line in lines[1:]:
        if line.lstrip().startswith("#"):
            continue
        where = f"{source}: line {number}"
        fields = line.split()
        if len(fields) != 5:
            raise MeasureError(f"{where}: {len(fields)} fields, expected 5 "
                               f"({' '.join(ANSWER_HEADER)})")
        edge = _field(fields[0], 10 ** 9, where, "edge", 10)
        if edge in answers:
            raise MeasureError(f"{where}: edge {edge} logged twice")

        # Unknown logic values are kept, so they compare as wrong answers.
        ready, hit, index, clash = (
            None if value.lower() in ("x", "z") else _field(value, top, where, name, 10)
            for value, top, name in zip(fields[1:], (1, 1, ENTRIES - 1, 1),
                                        ANSWER_HEADER[1:]))
        answers[edge] = Answer(edge, ready, hit, index, clash)
    return answers


def read_answers(path):
    return parse_answers(_read(path, "answer log"), str(path))


# Read initial contents
def read_contents(path):
    words = []
    for number, line in enumerate(_read(path, "contents").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if text:
            words.append(_field(text, WORD, f"{path}: line {number}", "word"))
    if len(words) != ENTRIES:
        raise MeasureError(f"{path}: {len(words)} words, expected {ENTRIES}")
    return words


# Look up a key, lowest entry first
def lookup(contents, key, edge=None):
    for entry, word in enumerate(contents):
        if word is None:
            at = "" if edge is None else f" at edge {edge}"
            raise PatternError(
                f"search for {key:04x}{at} depends on entry {entry}, which was never written")
        if word == key:
            return 1, entry
    return 0, None


def _ready_before(answers, edge):
    if edge == 0:
        return 0, None
    answer = answers.get(edge - 1)
    if answer is None:
        return None, f"no log line at edge {edge - 1}"
    if answer.ready is None:
        return None, f"ready unknown at edge {edge - 1}"
    return answer.ready, None


# Replay the pattern against the log
def compare(steps, answers, contents=None, rejected_is_error=True):
    stored = list(contents) if contents is not None else [None] * ENTRIES
    results = []
    problems = []

    for step in steps:
        if not (step.search or step.write):
            continue
        edge = step.edge
        if not step.reset_n:
            raise PatternError(f"line {step.line}: request at edge {edge} during reset")
        ready, unreadable = _ready_before(answers, edge)
        accepted = ready == 1

        # Reject or skip a request made while ready was low
        if not accepted:
            reason = unreadable or f"ready low at edge {edge - 1}"
            if unreadable or rejected_is_error:
                kinds = " and ".join(kind for kind, flag in
                                     (("search", step.search), ("write", step.write)) if flag)
                problems.append(f"edge {edge}: {kinds} rejected ({reason})")
            if not rejected_is_error:
                if step.search:
                    results.append(Result(edge, step.key, False, None, None))
                continue

        # Check the search answer
        if step.search:
            expected = (0, None) if step.write else lookup(stored, step.key, edge)
            result = Result(edge, step.key, accepted, expected, None)
            if accepted:
                answer = answers.get(edge + 1)
                if answer is None:
                    result.problem = f"no log line at edge {edge + 1}"
                else:
                    result.observed = (answer.hit, answer.index)
                    if answer.hit != expected[0]:
                        result.problem = "wrong hit"
                    elif expected[0] and answer.index != expected[1]:
                        result.problem = "wrong index"
                if result.problem:
                    problems.append(result.describe())
            results.append(result)

        # Store the write
        if step.write:
            stored[step.address] = step.data

    return Compare(results, problems)
