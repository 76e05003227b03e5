# Row search bench measurement tests

import pytest

from measure.reference import encode
from measure.row_pattern import SEQUENCE, Search, Write, expectations, stop_ns
from posts import NS, failed, figures, post, write_points

ARGUMENTS = ["--cells", "0", "3", "12", "15"]
SEARCHES = len(expectations())


# Eval is high in phase 2 of each search cycle and the wordline in phase 2 of each write
# cycle, as in the deck. A mismatched row drops match 2 ns into evaluation and restores
# it 2 ns after. Each written word reaches the latches 11 ns into its write cycle.
def search_signals(sequence=SEQUENCE, wrong=(), end=None, flat=False, stuck=None):
    end = stop_ns(sequence) if end is None else end
    evaluate = [(0, 0)]
    match = [(0, 1.2)]
    latches = {(bit, latch): [(0, 0.0)] for bit in (0, 3, 12, 15) for latch in "xy"}
    number = 0
    for cycle, step in enumerate(sequence):
        start = cycle * 20 * NS
        if isinstance(step, Write):
            x, y = encode(step.data, step.mask)
            for (bit, latch), points in latches.items():
                level = 1.2 * ((x if latch == "x" else y) >> bit & 1)
                if bit == stuck and cycle > 0:
                    level = points[-1][1]
                points += [(start + 11 * NS, points[-1][1]), (start + 11.2 * NS, level)]
            continue
        rise = start + 10 * NS
        fall = rise + 10 * NS
        evaluate += [(rise, 0), (rise + 0.1 * NS, 1.2), (fall, 1.2), (fall + 0.1 * NS, 0)]
        observed = expectations(sequence)[number].match != (number in wrong)
        if not observed:
            match += [(rise + 2 * NS, 1.2), (rise + 2.2 * NS, 0),
                      (fall + 2 * NS, 0), (fall + 2.2 * NS, 1.2)]
        number += 1
    evaluate.append((end * NS, 0))
    match.append((end * NS, 1.2))
    signals = {"v(eval)": evaluate, "v(match)": match}
    for (bit, latch), points in latches.items():
        points.append((end * NS, points[-1][1]))
        name = f"v(xrow.xcell{bit}_{latch})" if flat else f"v(xrow.xcell{bit}.{latch})"
        signals[name] = points
    return signals


def test_row_pattern_expectations():
    found = expectations()
    assert len(found) == 29
    assert [search.match for search in found[:3]] == [1, 0, 0]
    ternary = [(search.key, search.match) for search in found[17:]]
    assert ternary == [(0x5A3C, 1), (0xA5C3, 1), (0xA5C3, 1), (0xB5C3, 0), (0x5A3F, 1),
                       (0x5A2F, 0), (0x5A30, 1), (0x1234, 1), (0x1235, 1), (0x1236, 0),
                       (0x0000, 0), (0x0001, 0)]
    assert sum(search.first_after_write for search in found) == 6
    with pytest.raises(Exception, match="before any write"):
        expectations([Search(0x1234), Write(0x1234)])


def test_row_search_passes(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals())
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 0}
    assert done.stderr.count("wrong") == 0
    assert "search 16: key da3c on 5a3c/0000 expected miss, seen miss" in done.stderr
    assert "search 0: key 5a3c on 5a3c/0000 expected match, seen match" in done.stderr
    assert "search 26: key 1236 on 1234/0001 expected miss, seen miss" in done.stderr
    assert "29 searches of 6 words, 0 errors" in done.stderr


def test_row_search_extracted_names(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals(flat=True))
    assert figures(post("row_search", ARGUMENTS, tmp_path)) == {"errors": 0}


@pytest.mark.parametrize("number, key, expected, seen", [
    (5, "5a2c", "miss", "match"),
    (25, "1235", "match", "miss"),
    (28, "0001", "miss", "match"),
])
def test_row_search_one_wrong_match(tmp_path, number, key, expected, seen):
    write_points(tmp_path / "row_search.dat", search_signals(wrong={number}))
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 1}
    assert f"search {number}: key {key}" in done.stderr
    assert f"expected {expected}, seen {seen}" in done.stderr


def test_row_search_latch_stuck(tmp_path):
    # Cell 12 keeps its first word: its x and y read wrong wherever a later word differs
    write_points(tmp_path / "row_search.dat", search_signals(stuck=12))
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done)["errors"] > 0
    assert "cell 12 x holds" in done.stderr or "cell 12 y holds" in done.stderr
    assert "at the end" in done.stderr


def test_row_search_missing_inputs(tmp_path):
    failed(post("row_search", ARGUMENTS, tmp_path), "no such file")

    signals = search_signals()
    del signals["v(match)"]
    write_points(tmp_path / "row_search.dat", signals)
    failed(post("row_search", ARGUMENTS, tmp_path), "no column v(match)")

    signals = search_signals()
    del signals["v(xrow.xcell3.y)"]
    write_points(tmp_path / "row_search.dat", signals)
    failed(post("row_search", ARGUMENTS, tmp_path), "no column v(xrow.xcell3.y)")


@pytest.mark.parametrize("cut", [1, -1])
def test_row_search_wrong_count(tmp_path, cut):
    sequence = SEQUENCE[:-1] if cut == 1 else SEQUENCE + [Search(0x0002)]
    write_points(tmp_path / "row_search.dat", search_signals(sequence, end=stop_ns() + 40))
    count = SEARCHES - cut
    failed(post("row_search", ARGUMENTS, tmp_path), f"{count} evaluations, expected {SEARCHES}")


def test_row_search_truncated(tmp_path):
    # The run stopped during the last evaluation
    write_points(tmp_path / "row_search.dat", search_signals())
    lines = (tmp_path / "row_search.dat").read_text().splitlines()
    last = (len(SEQUENCE) - 1) * 20 + 15
    cut = [line for line in lines if line.startswith("time") or float(line.split()[0]) < last * NS]
    (tmp_path / "row_search.dat").write_text("\n".join(cut) + "\n")
    failed(post("row_search", ARGUMENTS, tmp_path), "never falls again")

    # A line cut short in the middle of the file
    lines[30] = " ".join(lines[30].split()[:3])
    (tmp_path / "row_search.dat").write_text("\n".join(lines) + "\n")
    failed(post("row_search", ARGUMENTS, tmp_path), "fields")


def test_row_search_garbled(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals())
    lines = (tmp_path / "row_search.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "row_search.dat").write_text("\n".join(lines) + "\n")
    failed(post("row_search", ARGUMENTS, tmp_path), "not a finite number")

    (tmp_path / "row_search.dat").write_text("garbage\n")
    failed(post("row_search", ARGUMENTS, tmp_path), "must name the columns")


def test_row_search_bad_arguments(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals())
    failed(post("row_search", ["--cells", "16"], tmp_path), "outside the row")
    failed(post("row_search", ARGUMENTS, tmp_path, vdd=None), "no supply voltage")
