# Reference compare

import math
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

ENTRIES = 16
WORD = 0xFFFF
PATTERN_FIELDS = ["RST_N", "SEARCH", "KEY", "WRITE", "ADDR", "DATA"]
ANSWER_HEADER = ["edge", "time_ns", "ready", "hit", "index", "clash"]

# The host captures the answer pins just before each rising edge. A request at edge n
# is accepted if the ready captured at edge n is high, its answer is registered at
# edge n + 1 and captured at edge n + 2.
ANSWER_DELAY = 2


class PatternError(MeasureError):
    """The pattern asks for an answer that the reference cannot give."""


@dataclass(frozen=True)
class Step:
    edge: int
    reset_n: int
    search: int
    key: int
    write: int
    address: int
    data: int
    line: int


@dataclass(frozen=True)
class Answer:
    edge: int
    time: float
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

    @property
    def taken(self):
        return self.edge + ANSWER_DELAY

    def describe(self):
        observed = "none" if self.observed is None else show(self.observed)
        return (f"edge {self.edge}: key {self.key:04x} expected {show(self.expected)}, "
                f"observed {observed} at edge {self.taken} ({self.problem})")


@dataclass
class Compare:
    results: list
    refusals: list

    # Every refusal and every wrong or missing answer
    @property
    def problems(self):
        answers = [result.describe() for result in self.results if result.problem]
        return self.refusals + answers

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
        if len(fields) != len(PATTERN_FIELDS):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(PATTERN_FIELDS)} "
                               f"({' '.join(PATTERN_FIELDS)})")
        reset_n = _field(fields[0], 1, where, "RST_N", 10)
        search = _field(fields[1], 1, where, "SEARCH", 10)
        key = _field(fields[2], WORD, where, "KEY")
        write = _field(fields[3], 1, where, "WRITE", 10)
        address = _field(fields[4], ENTRIES - 1, where, "ADDR")
        data = _field(fields[5], WORD, where, "DATA")
        steps.append(Step(len(steps), reset_n, search, key, write, address, data, number))
    if not steps:
        raise MeasureError(f"{source}: no pattern lines")
    return steps


def read_pattern(path):
    return parse_pattern(_read(path, "pattern"), str(path))


def _time(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: time_ns {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{where}: time_ns {text!r} is out of range")
    return value * 1e-9


# Parse an answer log
def parse_answers(text, source="answers"):
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    header = lines[0][1].strip() if lines else ""
    if not header.startswith("#") or header[1:].split() != ANSWER_HEADER:
        raise MeasureError(f"{source}: the first line must be '# {' '.join(ANSWER_HEADER)}'")

    answers = {}
    last = None
    for number, line in lines[1:]:
        if line.lstrip().startswith("#"):
            continue
        where = f"{source}: line {number}"
        fields = line.split()
        if len(fields) != len(ANSWER_HEADER):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(ANSWER_HEADER)} "
                               f"({' '.join(ANSWER_HEADER)})")
        edge = _field(fields[0], 10 ** 9, where, "edge", 10)
        if edge in answers:
            raise MeasureError(f"{where}: edge {edge} logged twice")
        time = _time(fields[1], where)
        if last is not None and (edge < last.edge or time <= last.time):
            raise MeasureError(f"{where}: edge {edge} at {fields[1]} ns comes out of order")

        # Unknown logic values are kept, so they compare as wrong answers.
        ready, hit, index, clash = (
            None if value.lower() in ("x", "z") else _field(value, top, where, name, 10)
            for value, top, name in zip(fields[2:], (1, 1, ENTRIES - 1, 1),
                                        ANSWER_HEADER[2:]))
        last = answers[edge] = Answer(edge, time, ready, hit, index, clash)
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


# Ternary storage: X = data XOR mask and Y = NOT data, so data = mask = 1 retires a bit
def encode(data, mask):
    return (data ^ mask) & WORD, ~data & WORD


# A key bit of 1 mismatches X = 0 and a key bit of 0 mismatches Y = 0
def ternary_match(data, mask, key):
    x, y = encode(data, mask)
    return (key & ~x | ~key & ~y) & WORD == 0


def ternary_lookup(entries, key):
    for entry, (data, mask) in enumerate(entries):
        if ternary_match(data, mask, key):
            return 1, entry
    return 0, None


def _ready_at(answers, edge):
    answer = answers.get(edge)
    if answer is None:
        return None, f"no log line at edge {edge}"
    if answer.ready is None:
        return None, f"ready unknown at edge {edge}"
    return answer.ready, None


# Replay the pattern against the log
def compare(steps, answers, contents=None, rejected_is_error=True):
    stored = list(contents) if contents is not None else [None] * ENTRIES
    results = []
    refusals = []

    for step in steps:
        if not (step.search or step.write):
            continue
        edge = step.edge
        if not step.reset_n:
            raise PatternError(f"line {step.line}: request at edge {edge} during reset")
        ready, unreadable = _ready_at(answers, edge)
        accepted = ready == 1

        # Reject or skip a request made while ready was low
        # A strict compare counts the refusal and then judges the answer as if the
        # request had gone in, unless ready could not be read at all.
        if not accepted:
            reason = unreadable or f"ready low at edge {edge}"
            if unreadable or rejected_is_error:
                kinds = " and ".join(kind for kind, flag in
                                     (("search", step.search), ("write", step.write)) if flag)
                refusals.append(f"edge {edge}: {kinds} rejected ({reason})")
            if unreadable or not rejected_is_error:
                if step.search:
                    results.append(Result(edge, step.key, False, None, None))
                if step.write and rejected_is_error:
                    stored[step.address] = step.data
                continue

        # Check the search answer
        if step.search:
            expected = (0, None) if step.write else lookup(stored, step.key, edge)
            result = Result(edge, step.key, accepted, expected, None)
            if accepted:
                answer = answers.get(result.taken)
                if answer is None:
                    result.problem = f"no log line at edge {result.taken}"
                else:
                    result.observed = (answer.hit, answer.index)
                    if answer.hit != expected[0]:
                        result.problem = "wrong hit"
                    elif expected[0] and answer.index != expected[1]:
                        result.problem = "wrong index"
            results.append(result)

        # Store the write
        if step.write:
            stored[step.address] = step.data

    return Compare(results, refusals)


# Find the first edge that captured clash set or unknown
def clash_problem(answers):
    for edge in sorted(answers):
        clash = answers[edge].clash
        if clash != 0:
            state = "unknown" if clash is None else "set"
            return f"edge {edge}: clash {state} although no request was refused"
    return None
