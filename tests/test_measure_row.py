# Row bench measurement tests

import pytest

from posts import NS, failed, figures, post, write_table


# Eval rises through 0.6 V at 1.1 ns and falls through it at 8.1 ns.
def row_signals(latest=(6, 1), match_fall=3.0, release=9.5, restore=10.0):
    signals = {
        "v(eval)": [(0, 0), (1.0 * NS, 0), (1.2 * NS, 1.2), (8.0 * NS, 1.2), (8.2 * NS, 0)],
        "v(match)": [(0, 1.2), (match_fall * NS, 1.2), (match_fall * NS + 0.2 * NS, 0),
                     (restore * NS, 0), (restore * NS + 0.2 * NS, 1.2)],
        "v(xrow.xmlsa.dis)": [(0, 1.2), (1.2 * NS, 1.2), (1.4 * NS, 0), (release * NS, 0),
                              (release * NS + 0.24 * NS, 1.2)],
    }
    for bit in range(16):
        for side in (1, 0):
            # The falling line of each pair is back through 0.96 V at 8.9 ns, the latest
            # one at 9.3 ns; the resting line never moves.
            falls = (side == 1) == (bit % 2 == 0)
            points = [(0, 1.2)]
            if falls:
                back = 9.1 if (bit, side) == latest else 8.7
                points += [(1.3 * NS, 1.2), (1.5 * NS, 0), (8.3 * NS, 0), (back * NS, 0),
                           (back * NS + 0.25 * NS, 1.2)]
            signals[f"v(sl{side}_{bit})"] = points
    return signals


@pytest.mark.parametrize("latest", [(2, 1), (13, 0)])
def test_row(tmp_path, latest):
    write_table(tmp_path / "row.dat", row_signals(latest), 12 * NS, 0.01 * NS)
    values = figures(post("row", [], tmp_path))
    assert values["search_ns"] == pytest.approx(3.1 - 1.1, abs=1e-4)
    # Discharge through 0.24 V at 9.548 ns, last line through 0.96 V at 9.3 ns
    assert values["release_ns"] == pytest.approx(9.548 - 9.3, abs=1e-4)
    # Match rises through 0.12 V at 10.02 ns
    assert values["hold_ns"] == pytest.approx(10.02 - 8.1, abs=1e-4)


def test_row_hold(tmp_path):
    # Match starts to rise 0.5 ns after eval begins to fall, and passes 0.12 V at 8.52 ns
    write_table(tmp_path / "row.dat", row_signals(restore=8.5), 12 * NS, 0.01 * NS)
    values = figures(post("row", [], tmp_path))
    assert values["hold_ns"] == pytest.approx(8.52 - 8.1, abs=1e-4)


def test_row_match_never_released(tmp_path):
    write_table(tmp_path / "row.dat", row_signals(restore=12.5), 12 * NS, 0.01 * NS)
    failed(post("row", [], tmp_path), "never leaves")


def test_row_overlap_is_negative(tmp_path):
    write_table(tmp_path / "row.dat", row_signals(release=8.9), 12 * NS, 0.01 * NS)
    values = figures(post("row", [], tmp_path))
    assert values["release_ns"] == pytest.approx(8.948 - 9.3, abs=1e-4)


def test_row_match_never_falls(tmp_path):
    write_table(tmp_path / "row.dat", row_signals(match_fall=11), 12 * NS, 0.01 * NS)
    failed(post("row", [], tmp_path), "never falls")


def test_row_bad_inputs(tmp_path):
    failed(post("row", [], tmp_path), "no such file")

    signals = row_signals()
    del signals["v(sl0_5)"]
    write_table(tmp_path / "row.dat", signals, 12 * NS, 0.01 * NS)
    failed(post("row", [], tmp_path), "no column v(sl0_5)")

    write_table(tmp_path / "row.dat", row_signals(), 12 * NS, 0.01 * NS)
    text = (tmp_path / "row.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "row.dat").write_text("\n".join(text) + "\n")
    failed(post("row", [], tmp_path), "not a finite number")
