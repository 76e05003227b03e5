# Post-script tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.reference import parse_pattern, read_contents, read_pattern
from measure.wakeup import wake_edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"


# Run one post script as signoff does
def post(module, arguments, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"measure.{module} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failed(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


# Sample piecewise-linear signals on a common grid
def write_table(path, signals, stop, step):
    names = ["time"] + list(signals)
    count = round(stop / step)
    rows = [" ".join(names)]
    for i in range(count + 1):
        when = i * step
        values = [when] + [linear(points, when) for points in signals.values()]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def linear(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


NS = 1e-9


def rewrite(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


# Delay

def delay_signals(latest=9, dips=(1.15, 1.11), matched_low=None):
    # Eval falls at 0.55 ns and rises through 0.6 V at 2.1 ns.
    signals = {"v(eval)": [(0, 1.2), (0.5 * NS, 1.2), (0.6 * NS, 0), (2.0 * NS, 0), (2.2 * NS, 1.2)]}
    for row in range(16):
        if row == 3:
            points = [(0, 1.2)]
            if matched_low is not None:
                points += [(5.0 * NS, 1.2), (5.2 * NS, matched_low), (5.4 * NS, 1.2)]
        else:
            # Every mismatched row falls through 0.6 V by 3.35 ns, the latest one at 4.7 ns,
            # and rises again at 6.1 ns. Row 0 also dips before the evaluate edge.
            start = 4.6 * NS if row == latest else (2.5 + 0.05 * row) * NS
            points = [(0, 1.2), (start, 1.2), (start + 0.2 * NS, 0), (6.0 * NS, 0), (6.2 * NS, 1.2)]
            if row == 0:
                points = [(0, 1.2), (1.0 * NS, 1.2), (1.2 * NS, 0), (1.4 * NS, 1.2)] + points[1:]
        signals[f"v(xmacro.m{row})"] = points

    # VDDV dips to 0.9 V before the evaluate edge, then twice after it.
    signals["v(xmacro.vddv)"] = [
        (0, 1.2), (1.0 * NS, 0.9), (1.5 * NS, 1.2), (3.0 * NS, dips[0]), (3.5 * NS, 1.2),
        (4.0 * NS, dips[1]), (4.5 * NS, 1.2), (8.0 * NS, 1.2)]
    return signals


@pytest.mark.parametrize("latest", [1, 14])
@pytest.mark.parametrize("dips", [(1.15, 1.11), (1.11, 1.15)])
def test_delay(tmp_path, latest, dips):
    write_table(tmp_path / "delay.dat", delay_signals(latest, dips), 8 * NS, 0.1 * NS)
    values = figures(post("delay", ["--matched", "3"], tmp_path))
    assert values["search_ns"] == pytest.approx(4.7 - 2.1, abs=1e-4)
    assert values["droop_mv"] == pytest.approx(90, abs=1e-3)


def test_delay_after(tmp_path):
    # Take the second evaluate edge, at 7.1 ns, where every row falls 0.5 ns later.
    signals = delay_signals()
    signals["v(eval)"] += [(6.5 * NS, 1.2), (6.6 * NS, 0), (7.0 * NS, 0), (7.2 * NS, 1.2)]
    for row in range(16):
        if row != 3:
            signals[f"v(xmacro.m{row})"] += [(7.5 * NS, 1.2), (7.7 * NS, 0)]
    write_table(tmp_path / "delay.dat", signals, 9 * NS, 0.1 * NS)
    values = figures(post("delay", ["--matched", "3", "--after", "5e-9"], tmp_path))
    assert values["search_ns"] == pytest.approx(7.6 - 7.1, abs=1e-4)
    assert values["droop_mv"] == pytest.approx(0, abs=1e-3)


def test_delay_supply_argument(tmp_path):
    # At 2.4 V the half level is 1.2 V, which the matched row only touches.
    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path, vdd="2.4"), "falls to 1.2 V, below 1.2 V")
    failed(post("delay", ["--matched", "3"], tmp_path, vdd=None), "SIGNOFF_VDD")
    values = figures(post("delay", ["--matched", "3", "--vdd", "1.2"], tmp_path, vdd=None))
    assert values["search_ns"] == pytest.approx(2.6, abs=1e-4)


def test_delay_matched_row_falls(tmp_path):
    write_table(tmp_path / "delay.dat", delay_signals(matched_low=0.5), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path), "matched row v(m3) falls to 0.5")

    # A matched row that dips but stays above 0.6 V passes.
    write_table(tmp_path / "delay.dat", delay_signals(matched_low=0.7), 8 * NS, 0.1 * NS)
    assert figures(post("delay", ["--matched", "3"], tmp_path))["search_ns"] == pytest.approx(2.6, abs=1e-4)


def test_delay_wrong_matched_row(tmp_path):
    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "4"], tmp_path), "matched row v(m4) falls")
    failed(post("delay", ["--matched", "16"], tmp_path), "is not a row")


def wake_signals(ramp_end=9.0, sleep_fall=1.0):
    # Sleep falls through 0.6 V at sleep_fall + 0.05 ns and VDDV climbs from 0 to 1.2 V
    # linearly, so it passes 1.14 V at 95% of the ramp.
    signals = delay_signals()
    signals["v(sleep)"] = [(0, 1.2), (sleep_fall * NS, 1.2), (sleep_fall * NS + 0.1 * NS, 0)]
    signals["v(xmacro.vddv)"] = [(0, 0), (sleep_fall * NS + 0.05 * NS, 0), (ramp_end * NS, 1.2)] + \
        [point for point in signals["v(xmacro.vddv)"] if point[0] > ramp_end * NS]
    return signals


@pytest.mark.parametrize("ramp_end, expected", [(1.25, 0.19), (2.05, 0.95)])
def test_delay_wake(tmp_path, ramp_end, expected):
    write_table(tmp_path / "delay.dat", wake_signals(ramp_end), 8 * NS, 0.01 * NS)
    values = figures(post("delay", ["--matched", "3", "--wake"], tmp_path))
    assert values["wake_ns"] == pytest.approx(expected, abs=1e-3)


def test_delay_wake_bad_inputs(tmp_path):
    # No sleep column, and a rail that is already up when sleep falls
    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3", "--wake"], tmp_path), "no column v(sleep)")
    signals = wake_signals(1.25)
    signals["v(xmacro.vddv)"] = [(0, 1.2), (8 * NS, 1.2)]
    write_table(tmp_path / "delay.dat", signals, 8 * NS, 0.01 * NS)
    failed(post("delay", ["--matched", "3", "--wake"], tmp_path), "already above")


def test_delay_bad_inputs(tmp_path):
    failed(post("delay", ["--matched", "3"], tmp_path), "delay.dat: no such file")

    signals = delay_signals()
    del signals["v(xmacro.m7)"]
    write_table(tmp_path / "delay.dat", signals, 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path), "no column v(m7)")

    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    lines = (tmp_path / "delay.dat").read_text().splitlines()
    lines[30] = lines[30][:40]
    (tmp_path / "delay.dat").write_text("\n".join(lines) + "\n")
    failed(post("delay", ["--matched", "3"], tmp_path), "line 31 has")

    failed(post("delay", ["--matched", "3"], tmp_path / "absent"), "is not a folder")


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


# Leakage

def leakage_signals(sign=-1):
    # 1 uA early, settling to 150 nA by 45 ns, the last half from 50 ns to 100 ns.
    return {"i(vmacro)": [(0, sign * 1e-6), (40 * NS, sign * 1e-6), (45 * NS, sign * 150e-9),
                          (100 * NS, sign * 150e-9)]}


def leakage(folder, cells=CASES / "seq_stat.json", liberty=CASES / "tiny.lib"):
    return post("leakage", ["--cells", str(cells), "--liberty", str(liberty)], folder)


def test_leakage(tmp_path):
    # seq_stat.json holds one and2_1, four dfrbpq_1 and one inv_1 inside a submodule.
    write_table(tmp_path / "leakage.dat", leakage_signals(), 100 * NS, 1 * NS)
    values = figures(leakage(tmp_path))
    assert values["macro_na"] == pytest.approx(150, rel=1e-6)
    assert values["sequencer_na"] == pytest.approx((3 + 4 * 5 + 1) / 0.5, rel=1e-6)
    assert values["sleep_na"] == pytest.approx(150 + 48, rel=1e-6)


def test_leakage_kit_liberty(tmp_path):
    # cell_leakage_power in pW from the kit's fast Liberty at 1.32 V: and2_1 284.751,
    # dfrbpq_1 1055.38, inv_1 118.481.
    write_table(tmp_path / "leakage.dat", leakage_signals(), 100 * NS, 1 * NS)
    values = figures(leakage(tmp_path, liberty=KIT_LIBERTY))
    expected = (284.751 + 4 * 1055.38 + 118.481) / 1.32 * 1e-3
    assert values["sequencer_na"] == pytest.approx(expected, rel=1e-6)


def write_cells(path, counts, top="\\ninta_seq"):
    path.write_text(json.dumps({"modules": {top: {"num_cells_by_type": counts}}}))
    return path


def test_leakage_cells(tmp_path):
    write_table(tmp_path / "leakage.dat", leakage_signals(), 100 * NS, 1 * NS)
    cells = write_cells(tmp_path / "cells.json", {"sg13g2_inv_1": 7, "sg13g2_dfrbpq_1": 2})
    assert figures(leakage(tmp_path, cells))["sequencer_na"] == pytest.approx(7 * 2 + 2 * 10)

    write_cells(cells, {"sg13g2_inv_1": 7, "sg13g2_buf_1": 1})
    failed(leakage(tmp_path, cells), "cell sg13g2_buf_1 of module ninta_seq is not in the Liberty")

    write_cells(cells, {"sg13g2_inv_1": 7, "sg13g2_fill_1": 3})
    failed(leakage(tmp_path, cells), "sg13g2_fill_1 of module ninta_seq has no cell_leakage_power")

    write_cells(cells, {"$_DFF_P_": 1})
    failed(leakage(tmp_path, cells), "cell $_DFF_P_ of module ninta_seq is not in the Liberty")

    write_cells(cells, {"sg13g2_inv_1": 1}, top="\\other")
    failed(leakage(tmp_path, cells), "no module ninta_seq")

    write_cells(cells, {})
    failed(leakage(tmp_path, cells), "module ninta_seq has no cell counts")

    cells.write_text('{"modules": {"\\\\ninta_seq": ')
    failed(leakage(tmp_path, cells), "not a yosys stat -json report")

    failed(leakage(tmp_path, tmp_path / "absent.json"), "no such cell report")


def test_leakage_liberty_units(tmp_path):
    write_table(tmp_path / "leakage.dat", leakage_signals(), 100 * NS, 1 * NS)
    liberty = tmp_path / "units.lib"
    text = (CASES / "tiny.lib").read_text()

    liberty.write_text(text.replace('"1nW"', '"10pW"'))
    assert figures(leakage(tmp_path, liberty=liberty))["sequencer_na"] == pytest.approx(0.48)

    liberty.write_text(text.replace('  leakage_power_unit : "1nW";\n', ""))
    failed(leakage(tmp_path, liberty=liberty), "leakage_power_unit None is missing")

    liberty.write_text(text.replace("nom_voltage", "nominal"))
    failed(leakage(tmp_path, liberty=liberty), "not a complete Liberty library")

    liberty.write_text(text[:-3])
    failed(leakage(tmp_path, liberty=liberty), "not a complete Liberty library")

    failed(leakage(tmp_path, liberty=tmp_path / "absent.lib"), "no such Liberty file")


def test_leakage_bad_tables(tmp_path):
    failed(leakage(tmp_path), "leakage.dat: no such file")

    write_table(tmp_path / "leakage.dat", leakage_signals(sign=1), 100 * NS, 1 * NS)
    failed(leakage(tmp_path), "check the sign of i(vmacro)")

    write_table(tmp_path / "leakage.dat", {"i(vdd)": [(0, -1e-7)]}, 100 * NS, 1 * NS)
    failed(leakage(tmp_path), "no column i(vmacro)")

    write_table(tmp_path / "leakage.dat", leakage_signals(), 100 * NS, 1 * NS)
    with (tmp_path / "leakage.dat").open("a") as table:
        table.write("1.01e-07\n")
    failed(leakage(tmp_path), "has 1 fields")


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
