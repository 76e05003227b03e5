# Reference compare tests

import pytest

from measure import MeasureError
from measure.reference import (PatternError, clash_problem, compare, encode, lookup,
                               parse_answers, parse_pattern, read_contents, ternary_lookup,
                               ternary_match)

# Entries 2 and 9 hold the same word.
CONTENTS = [0x0000, 0xFFFF, 0x1A2B, 0x3C4D, 0x5E6F, 0x7081, 0x92A3, 0xB4C5,
            0xD6E7, 0x1A2B, 0xF809, 0x0A1B, 0x2C3D, 0x4E5F, 0x6071, 0x8293]

HEADER = "# edge time_ns ready hit index clash"


def pattern(*lines):
    return parse_pattern("\n".join(lines) + "\n")


# Log rows of (ready, hit, index), captured before each edge from edge 0 at 10 ns
def log(*rows):
    lines = [HEADER]
    for edge, row in enumerate(rows):
        clash = row[3] if len(row) > 3 else 0
        lines.append(f"{edge} {10 + 20 * edge:.4f} {row[0]} {row[1]} {row[2]} {clash}")
    return parse_answers("\n".join(lines) + "\n")


def run(steps, answers, contents=CONTENTS, strict=True):
    outcome = compare(steps, answers, contents, rejected_is_error=strict)
    for problem in outcome.problems:
        print("problem:", problem)
    return outcome


def test_lookup():
    assert lookup(CONTENTS, 0x1A2B) == (1, 2)
    assert lookup(CONTENTS, 0x8293) == (1, 15)
    assert lookup(CONTENTS, 0x1A2A) == (0, None)
    assert lookup(CONTENTS, 0x1234) == (0, None)


def test_lookup_unwritten():
    partial = [None] * 16
    partial[3] = 0xBEEF
    partial[0] = 0x0000
    assert lookup(partial, 0x0000) == (1, 0)
    with pytest.raises(PatternError, match="entry 1"):
        lookup(partial, 0xBEEF)


SEARCHES = pattern(
    "1 0 0000 0 0 0000",
    "1 1 1a2b 0 0 0000  # duplicate, lower entry wins",
    "1 1 1234 0 0 0000  # stored nowhere",
    "1 1 1a2a 0 0 0000  # entry 2 with bit 0 flipped",
    "1 1 8293 0 0 0000  # last entry",
    "1 0 0000 0 0 0000",
    "1 0 0000 0 0 0000",
)

# Each answer is captured two edges after its search.
RIGHT = [(1, 0, 0), (1, 0, 0), (1, 0, 0), (1, 1, 2), (1, 0, 0), (1, 0, 0), (1, 1, 15)]


def rows_with(changes):
    rows = list(RIGHT)
    for edge, row in changes.items():
        rows[edge] = row
    return rows


def test_all_correct():
    outcome = run(SEARCHES, log(*RIGHT))
    assert outcome.errors == 0
    assert [result.expected for result in outcome.results] == [(1, 2), (0, None), (0, None), (1, 15)]
    assert [result.taken for result in outcome.results] == [3, 4, 5, 6]


def test_index_not_compared_on_miss():
    outcome = run(SEARCHES, log(*rows_with({4: (1, 0, 7), 5: (1, 0, 9)})))
    assert outcome.errors == 0


@pytest.mark.parametrize("changes, edge, reason", [
    ({3: (1, 1, 9)}, "edge 1", "wrong index"),
    ({3: (1, 0, 0)}, "edge 1", "wrong hit"),
    ({4: (1, 1, 2)}, "edge 2", "wrong hit"),
    ({5: (1, 1, 2)}, "edge 3", "wrong hit"),
    ({3: (1, "x", 2)}, "edge 1", "wrong hit"),
    ({3: (1, 1, "x")}, "edge 1", "wrong index"),
])
def test_one_wrong_answer(changes, edge, reason):
    outcome = run(SEARCHES, log(*rows_with(changes)))
    assert outcome.errors == 1
    assert outcome.problems[0].startswith(edge + ":")
    assert reason in outcome.problems[0]


def test_missing_answer_line():
    outcome = run(SEARCHES, log(*RIGHT[:6]))
    assert outcome.problems == ["edge 4: key 8293 expected hit 15, observed none at edge 6 "
                                "(no log line at edge 6)"]


# A log read one edge early or late gives wrong answers
@pytest.mark.parametrize("shift", [-1, 1])
def test_answer_edge_shifted(shift):
    rows = [(1, 0, 0)] * 8
    for edge, answer in ((3, (1, 1, 2)), (6, (1, 1, 15))):
        rows[edge + shift] = answer
    assert run(SEARCHES, log(*rows)).errors == 3


def test_description_names_the_answer():
    outcome = run(SEARCHES, log(*rows_with({3: (1, 1, 9)})))
    assert outcome.problems == ["edge 1: key 1a2b expected hit 2, observed hit 9 at edge 3 "
                                "(wrong index)"]


# Writes, then a search and a write at one edge
WRITES = pattern(
    "1 0 0000 0 0 0000",
    "1 0 0000 1 4 beef  # write",
    "1 0 0000 0 0 0000",
    "1 1 beef 1 5 beef  # search and write together",
    "1 0 0000 0 0 0000",
    "1 1 beef 0 0 0000  # finds entry 4 first",
    "1 1 5e6f 0 0 0000  # old word of entry 4 is gone",
    "1 0 0000 0 0 0000",
    "1 0 0000 0 0 0000",
)


def test_write_and_clash():
    rows = [(1, 0, 0), (1, 0, 0), (0, 0, 0), (1, 0, 0), (0, 0, 0), (1, 0, 0), (1, 0, 0),
            (1, 1, 4), (1, 0, 0)]
    outcome = run(WRITES, log(*rows))
    assert [result.expected for result in outcome.results] == [(0, None), (1, 4), (0, None)]
    assert outcome.errors == 0

    # Answer the clash as a hit
    rows[5] = (1, 1, 4)
    assert run(WRITES, log(*rows)).errors == 1


def test_request_while_ready_low():
    steps = pattern(
        "1 0 0000 0 0 0000",
        "1 1 5e6f 0 0 0000  # rejected",
        "1 0 0000 1 4 beef  # rejected",
        "1 1 beef 0 0 0000",
        "1 0 0000 0 0 0000",
        "1 0 0000 0 0 0000",
    )
    rows = [(0, 0, 0), (0, 0, 0), (0, 0, 0), (1, 0, 0), (1, 0, 0), (1, 0, 0)]

    # Count rejected requests, and judge later searches as if every write went in
    strict = run(steps, log(*rows), strict=True)
    assert strict.errors == 3
    assert strict.problems[0] == "edge 1: search rejected (ready low at edge 1)"
    assert strict.problems[1] == "edge 2: write rejected (ready low at edge 2)"
    assert "wrong hit" in strict.problems[2]

    # Ignore them, and keep the contents
    relaxed = run(steps, log(*rows), strict=False)
    assert relaxed.errors == 0
    assert [result.accepted for result in relaxed.results] == [False, True]
    assert relaxed.results[1].expected == (0, None)


def test_ready_taken_at_the_request_edge():
    # Ready high only at edge 1 accepts the search there and nowhere else
    steps = pattern("1 1 0000 0 0 0000", "1 1 0000 0 0 0000", "1 0 0000 0 0 0000",
                    "1 0 0000 0 0 0000")
    rows = [(0, 0, 0), (1, 0, 0), (0, 0, 0), (0, 1, 0)]
    relaxed = run(steps, log(*rows), strict=False)
    assert [result.accepted for result in relaxed.results] == [False, True]
    assert relaxed.errors == 0
    assert run(steps, log(*rows), strict=True).problems == [
        "edge 0: search rejected (ready low at edge 0)"]


def test_ready_unknown_or_missing():
    steps = pattern("1 0 0000 0 0 0000", "1 1 0000 0 0 0000", "1 0 0000 0 0 0000",
                    "1 0 0000 0 0 0000")
    outcome = run(steps, log((1, 0, 0), ("x", 0, 0), (1, 0, 0), (1, 1, 0)), strict=False)
    assert outcome.problems == ["edge 1: search rejected (ready unknown at edge 1)"]
    answers = parse_answers(f"{HEADER}\n0 10 1 0 0 0\n2 50 1 0 0 0\n3 70 1 1 0 0\n")
    for strict in (False, True):
        outcome = run(steps, answers, strict=strict)
        assert outcome.problems == ["edge 1: search rejected (no log line at edge 1)"]


def test_unwritten_entry_is_a_pattern_error():
    steps = pattern("1 0 0000 0 0 0000", "1 1 0000 0 0 0000", "1 0 0000 0 0 0000")
    with pytest.raises(PatternError, match="never written"):
        compare(steps, log((1, 0, 0), (1, 0, 0), (1, 1, 0)))


def test_request_during_reset():
    steps = pattern("0 1 0000 0 0 0000")
    with pytest.raises(PatternError, match="during reset"):
        compare(steps, log((0, 0, 0)), CONTENTS)


def test_clash_problem():
    assert clash_problem(log((1, 0, 0), (1, 0, 0))) is None
    assert clash_problem(log((1, 0, 0), (1, 0, 0, 1), (1, 0, 0, 1))) == \
        "edge 1: clash set although no request was refused"
    assert "edge 0: clash unknown" in clash_problem(log((1, 0, 0, "x")))


@pytest.mark.parametrize("text, message", [
    ("1 1 beef 0 0\n", "line 1: 5 fields"),
    ("1 1 1 beef 0 0 0000\n", "line 1: 7 fields"),
    ("1 1 beeg 0 0 0000\n", "KEY 'beeg' is not a number"),
    ("1 2 beef 0 0 0000\n", "SEARCH '2' is out of range"),
    ("1 1 10000 0 0 0000\n", "KEY '10000' is out of range"),
    ("1 0 0000 1 10 0000\n", "ADDR '10' is out of range"),
    ("# nothing\n\n", "no pattern lines"),
])
def test_garbled_pattern(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_pattern(text)


def test_pattern_comments_and_blank_lines():
    steps = parse_pattern("# title\n\n1 1 BEEF 0 0 0000 # key\n  \n0 0 0 1 f ffff\n")
    assert [(step.edge, step.line) for step in steps] == [(0, 3), (1, 5)]
    assert steps[0].key == 0xBEEF and steps[1].address == 15 and steps[1].data == 0xFFFF


def test_answer_times():
    answers = parse_answers(f"{HEADER}\n0 10.0580 1 0 0 0\n1 30.0640 0 1 3 1\n")
    assert answers[0].time == pytest.approx(10.058e-9)
    assert answers[1].time == pytest.approx(30.064e-9)
    assert (answers[1].ready, answers[1].hit, answers[1].index, answers[1].clash) == (0, 1, 3, 1)


@pytest.mark.parametrize("text, message", [
    ("0 10 1 0 0 0\n", "first line must be"),
    ("# edge ready hit index clash\n0 1 0 0 0\n", "first line must be"),
    (f"{HEADER}\n0 10 1 0 0\n", "line 2: 5 fields"),
    (f"{HEADER}\n0 10 1 0 16 0\n", "index '16' is out of range"),
    (f"{HEADER}\n0 10 1 0 a 0\n", "index 'a' is not a number"),
    (f"{HEADER}\n0 ten 1 0 0 0\n", "time_ns 'ten' is not a number"),
    (f"{HEADER}\n0 nan 1 0 0 0\n", "time_ns 'nan' is out of range"),
    (f"{HEADER}\n0 10 1 0 0 0\n0 30 1 0 0 0\n", "edge 0 logged twice"),
    (f"{HEADER}\n0 10 1 0 0 0\n1 10 1 0 0 0\n", "comes out of order"),
    (f"{HEADER}\n1 30 1 0 0 0\n0 10 1 0 0 0\n", "comes out of order"),
])
def test_garbled_answers(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_answers(text)


def test_contents_file(tmp_path):
    path = tmp_path / "contents.txt"
    path.write_text("# words\n" + "\n".join(f"{word:04x}" for word in CONTENTS) + "\n")
    assert read_contents(path) == CONTENTS
    path.write_text("\n".join(f"{word:04x}" for word in CONTENTS[:15]) + "\n")
    with pytest.raises(MeasureError, match="15 words, expected 16"):
        read_contents(path)
    with pytest.raises(MeasureError, match="no such contents file"):
        read_contents(tmp_path / "absent.txt")


def test_ternary_encoding():
    # Unmasked bits store the data, masked bits store don't care, both set retire the bit
    assert encode(0x5A3C, 0) == (0x5A3C, 0xA5C3)
    assert encode(0x0000, 0xFFFF) == (0xFFFF, 0xFFFF)
    assert encode(0x0001, 0x0001) == (0x0000, 0xFFFE)


def test_ternary_lookup():
    entries = [(0x1200, 0x00FF), (0x1000, 0x0FFF), (0x0001, 0x0001)]
    assert ternary_lookup(entries, 0x1234) == (1, 0)
    assert ternary_lookup(entries, 0x1334) == (1, 1)
    assert ternary_lookup(entries, 0x0234) == (0, None)
    assert ternary_lookup(entries, 0x0000) == (0, None)
    assert ternary_lookup(entries, 0x0001) == (0, None)
    assert ternary_lookup(list(reversed(entries)), 0x1234) == (1, 1)
    assert ternary_match(0x5A3C, 0, 0x5A3C) and not ternary_match(0x5A3C, 0, 0x5A3D)
