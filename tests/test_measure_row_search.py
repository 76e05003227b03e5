# Row search bench measurement tests

import pytest

from posts import NS, failed, figures, post, write_points

WORD = 0x5A3C
ARGUMENTS = ["--word", "5a3c", "--cells", "0", "3", "12", "15"]
FLIPS = [WORD] + [WORD ^ (1 << bit) for bit in range(16)]


# Eval is high from 50 ns to 60 ns of each 20 ns cycle, 17 times, as in the deck.
# A mismatched row drops match 2 ns into evaluation and recovers 2 ns after it.
def search_signals(keys=FLIPS, word=WORD, end=384, flat=False, flipped=None):
    evaluate = [(0, 0)]
    match = [(0, 1.2)]
    for number, key in enumerate(keys):
        rise = (50 + 20 * number) * NS
        fall = rise + 10 * NS
        evaluate += [(rise, 0), (rise + 0.1 * NS, 1.2), (fall, 1.2), (fall + 0.1 * NS, 0)]
        if key != word:
            match += [(rise + 2 * NS, 1.2), (rise + 2.2 * NS, 0),
                      (fall + 2 * NS, 0), (fall + 2.2 * NS, 1.2)]
    evaluate.append((end * NS, 0))
    match.append((end * NS, 1.2))
    signals = {"v(eval)": evaluate, "v(match)": match}

    # The latches start in the complement and take the word at 11 ns
    for bit in (0, 3, 12, 15):
        written = 1.2 * (word >> bit & 1)
        points = [(0, 1.2 - written), (11 * NS, 1.2 - written), (11.2 * NS, written)]
        if bit == flipped:
            points += [(200 * NS, written), (200.2 * NS, 1.2 - written)]
        points.append((end * NS, points[-1][1]))
        name = f"v(xrow.xcell{bit}_d)" if flat else f"v(xrow.xcell{bit}.d)"
        signals[name] = points
    return signals


def test_row_search_passes(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals())
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 0}
    assert done.stderr.count("wrong") == 0
    assert "search 16: key da3c expected miss, seen miss" in done.stderr
    assert "search 0: key 5a3c expected match, seen match" in done.stderr


def test_row_search_extracted_names(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals(flat=True))
    assert figures(post("row_search", ARGUMENTS, tmp_path)) == {"errors": 0}


def test_row_search_one_wrong_match(tmp_path):
    # Match stays high in search 5, whose key has bit 4 flipped
    keys = list(FLIPS)
    keys[5] = WORD
    write_points(tmp_path / "row_search.dat", search_signals(keys))
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 1}
    assert "search 5: key 5a2c expected miss, seen match" in done.stderr


def test_row_search_wrong_word(tmp_path):
    # A row that took 5a3d misses the word and matches its bit-0 flip, and cell 0
    # reads wrong after the write and at the end
    write_points(tmp_path / "row_search.dat", search_signals(word=0x5A3D))
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 4}
    assert "search 1: key 5a3d expected miss, seen match" in done.stderr
    assert "cell 0 holds 1 before the first search" in done.stderr


def test_row_search_latch_flipped(tmp_path):
    write_points(tmp_path / "row_search.dat", search_signals(flipped=12))
    done = post("row_search", ARGUMENTS, tmp_path)
    assert figures(done) == {"errors": 1}
    assert "cell 12 holds 0 at the end" in done.stderr


def test_row_search_missing_inputs(tmp_path):
    failed(post("row_search", ARGUMENTS, tmp_path), "no such file")

    signals = search_signals()
    del signals["v(match)"]
    write_points(tmp_path / "row_search.dat", signals)
    failed(post("row_search", ARGUMENTS, tmp_path), "no column v(match)")

    signals = search_signals()
    del signals["v(xrow.xcell3.d)"]
    write_points(tmp_path / "row_search.dat", signals)
    failed(post("row_search", ARGUMENTS, tmp_path), "no column v(xrow.xcell3.d)")


@pytest.mark.parametrize("searches", [16, 18])
def test_row_search_wrong_count(tmp_path, searches):
    keys = (FLIPS + [WORD])[:searches]
    write_points(tmp_path / "row_search.dat", search_signals(keys, end=400))
    failed(post("row_search", ARGUMENTS, tmp_path), f"{searches} evaluations, expected 17")


def test_row_search_truncated(tmp_path):
    # The run stopped during the last evaluation
    write_points(tmp_path / "row_search.dat", search_signals())
    lines = (tmp_path / "row_search.dat").read_text().splitlines()
    cut = [line for line in lines if line.startswith("time") or float(line.split()[0]) < 375 * NS]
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
    failed(post("row_search", ["--word", "5g3c"], tmp_path), "not a hexadecimal number")
    failed(post("row_search", ["--word", "15a3c"], tmp_path), "does not fit")
    failed(post("row_search", ["--word", "5a3c", "--cells", "16"], tmp_path), "outside the row")
    failed(post("row_search", ARGUMENTS, tmp_path, vdd=None), "no supply voltage")
