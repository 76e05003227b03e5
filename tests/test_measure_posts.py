# Post-script tests

import shutil
import subprocess
import sys

import pytest

from measure.reference import parse_pattern, read_contents, read_pattern
from measure.wakeup import wake_edges
from posts import NS, ROOT, failed, figures, post, rewrite, write_table


# Energy

def energy_signals(sign=-1):
    # 1 mA delivered from 100 ns to 740 ns, with 50 mA spikes just outside that window.
    milli = sign * 1e-3
    return {"i(vmacro)": [
        (0, 0), (80 * NS, 0), (90 * NS, 50 * milli), (99 * NS, 50 * milli), (100 * NS, milli),
        (740 * NS, milli), (741 * NS, 50 * milli), (760 * NS, 50 * milli), (770 * NS, 0),
        (800 * NS, 0)]}


ENERGY_ARGUMENTS = ["--start", "100e-9", "--period", "20e-9", "--searches", "32"]


def test_energy(tmp_path):
    write_table(tmp_path / "energy.dat", energy_signals(), 800 * NS, 1 * NS)
    values = figures(post("energy", ENERGY_ARGUMENTS, tmp_path))
    assert values["search_pj"] == pytest.approx(1.2 * 1e-3 * 640e-9 / 32 * 1e12, rel=1e-6)

    values = figures(post("energy", ENERGY_ARGUMENTS, tmp_path, vdd="1.08"))
    assert values["search_pj"] == pytest.approx(21.6, rel=1e-6)


def test_energy_sign(tmp_path):
    write_table(tmp_path / "energy.dat", energy_signals(sign=1), 800 * NS, 1 * NS)
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path), "check the sign of i(vmacro)")


def test_energy_with_ngspice(tmp_path):
    # 1.2 V across 1.2 kohm delivers 1 mA, so 32 cycles of 20 ns hold 24 pJ each.
    deck = tmp_path / "supply.sp"
    deck.write_text("supply sign\nvmacro vdd 0 1.2\nrload vdd 0 1.2k\n.control\n"
                    "set wr_singlescale\nset wr_vecnames\ntran 10n 700n\n"
                    "wrdata energy.dat i(vmacro)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = figures(post("energy", ["--start", "0", "--period", "20e-9", "--searches", "32"],
                          tmp_path))
    assert values["search_pj"] == pytest.approx(24, rel=1e-6)


def test_energy_bad_inputs(tmp_path):
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path), "energy.dat: no such file")

    write_table(tmp_path / "energy.dat", energy_signals(), 600 * NS, 1 * NS)
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path), "outside the table")

    write_table(tmp_path / "energy.dat", {"i(vdd)": [(0, -1e-3)]}, 800 * NS, 1 * NS)
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path), "no column i(vmacro)")

    write_table(tmp_path / "energy.dat", energy_signals(), 800 * NS, 1 * NS)
    rewrite(tmp_path / "energy.dat", "e-07", "e-07e")
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path), "is not a finite number")

    write_table(tmp_path / "energy.dat", energy_signals(), 800 * NS, 1 * NS)
    failed(post("energy", ENERGY_ARGUMENTS, tmp_path, vdd="-1"), "must be positive")


# Search and wake-up

@pytest.fixture(scope="module")
def patterns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("patterns")
    done = subprocess.run([sys.executable, "-m", "measure.patterns", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


# Log the answers of a sequencer that behaves as documented
# ready_after gives, for each wake-up, the edges from the wake edge to ready.
def ideal_log(steps, contents=None, ready_after=(1, 1)):
    stored = list(contents) if contents else [None] * 16
    ready, hit, index, clash = 0, 0, 0, 0
    asleep, draining, countdown, wakes, pending = True, False, 0, 0, None
    lines = ["# edge ready hit index clash"]
    for step in steps:
        accepted = ready == 1
        if pending is not None:
            hit, index = pending
            pending = None
        if not step.reset_n:
            ready, hit, index, clash = 0, 0, 0, 0
            asleep, draining = True, False
        else:
            if (step.search or step.write) and not accepted:
                clash = 1
            elif step.search:
                match = next((entry for entry, word in enumerate(stored) if word == step.key), None)
                pending = (0, 0) if step.write or match is None else (1, match)
                clash |= step.write
            if step.write and accepted:
                stored[step.address] = step.data

            if asleep:
                if step.enable:
                    asleep, countdown = False, ready_after[wakes]
                    wakes += 1
                ready = 0
            elif draining:
                asleep, draining, ready = True, False, 0
            elif not step.enable:
                draining, ready = True, 0
            else:
                countdown = max(countdown - 1, 0)
                ready = 0 if countdown or (accepted and step.write) else 1
        lines.append(f"{step.edge} {ready} {hit} {index} {clash}")
    return lines


def save_log(folder, lines):
    (folder / "answers.txt").write_text("\n".join(lines) + "\n")


def test_search_clean(tmp_path, patterns):
    steps = read_pattern(patterns / "search.txt")
    save_log(tmp_path, ideal_log(steps))
    values = figures(post("search", [str(patterns / "search.txt")], tmp_path))
    assert values == {"errors": 0, "searches": 33}


def test_search_wrong_answers(tmp_path, patterns):
    steps = read_pattern(patterns / "search.txt")
    lines = ideal_log(steps)

    # Answer the duplicate with its own index, and the absent key with a hit
    assert lines[53] == "52 1 1 6 0" and lines[70] == "69 1 0 0 0"
    lines[53] = "52 1 1 15 0"
    lines[70] = "69 1 1 3 0"
    save_log(tmp_path, lines)
    done = post("search", [str(patterns / "search.txt")], tmp_path)
    assert figures(done) == {"errors": 2, "searches": 33}
    assert "expected hit 6, observed hit 15 (wrong index)" in done.stderr
    assert "expected miss, observed hit 3 (wrong hit)" in done.stderr


def test_search_rejected_and_missing(tmp_path, patterns):
    steps = read_pattern(patterns / "search.txt")

    # Wake one cycle late, so the first write is rejected and the search for entry 0 misses
    save_log(tmp_path, ideal_log(steps, ready_after=(2,)))
    done = post("search", [str(patterns / "search.txt")], tmp_path)
    assert figures(done) == {"errors": 2, "searches": 33}
    assert "edge 4: write rejected (ready low at edge 3)" in done.stderr
    assert "edge 36: key 0000 expected hit 0, observed miss (wrong hit)" in done.stderr

    # Stop the log after edge 50, which leaves the searches from edge 50 to 68 unanswered
    save_log(tmp_path, ideal_log(steps)[:-20])
    assert figures(post("search", [str(patterns / "search.txt")], tmp_path))["errors"] == 19


def test_search_bad_inputs(tmp_path, patterns):
    failed(post("search", [str(patterns / "search.txt")], tmp_path), "no such answer log file")
    save_log(tmp_path, ideal_log(read_pattern(patterns / "search.txt")))
    failed(post("search", [str(tmp_path / "absent.txt")], tmp_path), "no such pattern file")

    (tmp_path / "idle.txt").write_text("0 0 0 0000 0 0 0000\n1 1 0 0000 0 0 0000\n")
    failed(post("search", [str(tmp_path / "idle.txt")], tmp_path), "holds no search")

    lines = ideal_log(read_pattern(patterns / "search.txt"))
    lines[40] = lines[40] + " 1"
    save_log(tmp_path, lines)
    failed(post("search", [str(patterns / "search.txt")], tmp_path), "line 41: 6 fields")

    save_log(tmp_path, ["# edge ready hit"])
    failed(post("search", [str(patterns / "search.txt")], tmp_path), "first line must be")


def wakeup(folder, patterns):
    return post("wakeup", [str(patterns / "wakeup.txt"), "--contents",
                           str(patterns / "contents.txt")], folder)


def wake_log(patterns, ready_after=(1, 1)):
    steps = read_pattern(patterns / "wakeup.txt")
    return ideal_log(steps, read_contents(patterns / "contents.txt"), ready_after)


@pytest.mark.parametrize("ready_after, cycles", [((1, 1), 3), ((3, 1), 5), ((1, 3), 5), ((2, 4), 6)])
def test_wakeup(tmp_path, patterns, ready_after, cycles):
    save_log(tmp_path, wake_log(patterns, ready_after))
    assert figures(wakeup(tmp_path, patterns)) == {"cycles": cycles}


def test_wake_edges():
    # Reset, wake at 2, enable low at 4 and high again at 5, which still sleeps at 5 and wakes at 6
    lines = ["0 0", "0 1", "1 1", "1 1", "1 0", "1 1", "1 1", "1 1"]
    steps = parse_pattern("".join(f"{line} 0 0000 0 0 0000\n" for line in lines))
    assert wake_edges(steps) == [2, 6]

    # Enable high without a reset or a sleep first is no wake-up
    steps = parse_pattern("1 1 0 0000 0 0 0000\n" * 3)
    assert wake_edges(steps) == []


def test_wakeup_wrong_answers(tmp_path, patterns):
    # Miss the first search after the first wake, answered at edge 5
    lines = wake_log(patterns)
    assert lines[6] == "5 1 1 9 1"
    lines[6] = "5 1 0 9 1"
    save_log(tmp_path, lines)
    failed(wakeup(tmp_path, patterns), "edge 4: key 8230 expected hit 9, observed miss (wrong hit)")

    # Hit on the flipped key after the second wake, answered at edge 19
    lines = wake_log(patterns)
    assert lines[20] == "19 1 0 0 1"
    lines[20] = "19 1 1 9 1"
    save_log(tmp_path, lines)
    failed(wakeup(tmp_path, patterns), "edge 18: key 8220 expected miss, observed hit 9")

    # Answer the search that enable falls on wrongly
    lines = wake_log(patterns)
    assert lines[14] == "13 0 1 12 1"
    lines[14] = "13 0 1 11 1"
    save_log(tmp_path, lines)
    failed(wakeup(tmp_path, patterns), "edge 12: key 739e expected hit 12, observed hit 11")


def test_wakeup_never_ready(tmp_path, patterns):
    save_log(tmp_path, wake_log(patterns, ready_after=(1, 100)))
    failed(wakeup(tmp_path, patterns), "the wake-up at edge 16 never gets a search accepted")


def test_wakeup_ready_falls_early(tmp_path, patterns):
    # Drop ready one edge before enable falls, so the search at edge 12 is rejected
    lines = wake_log(patterns)
    assert lines[12] == "11 1 1 0 1"
    lines[12] = "11 0 1 0 1"
    save_log(tmp_path, lines)
    failed(wakeup(tmp_path, patterns), "edge 12: the search where enable falls was rejected")


def test_wakeup_bad_inputs(tmp_path, patterns):
    failed(wakeup(tmp_path, patterns), "no such answer log file")

    save_log(tmp_path, wake_log(patterns)[:-3])
    failed(wakeup(tmp_path, patterns), "no log line at edge 24")

    save_log(tmp_path, wake_log(patterns))
    contents = tmp_path / "contents.txt"
    shutil.copy(patterns / "contents.txt", contents)
    rewrite(contents, "\n", "\nzzzz\n")
    failed(post("wakeup", [str(patterns / "wakeup.txt"), "--contents", str(contents)], tmp_path),
           "word 'zzzz' is not a number")

    # A pattern with no sleep before enable holds no wake-up.
    pattern = tmp_path / "awake.txt"
    pattern.write_text("1 1 0 0000 0 0 0000\n1 1 1 0000 0 0 0000\n")
    failed(post("wakeup", [str(pattern), "--contents", str(patterns / "contents.txt")], tmp_path),
           "holds no wake-up")
