# Post-script tests

import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure import patterns as generator
from measure.reference import read_contents, read_pattern
from measure.wakeup import check as wake_check
from measure.wakeup import nodeset_text
from measure.wakeup import operating_point as from_log
from measure.wakeup import pg_delay as wake_delay
from measure.wakeup import prepare as wake_prepare
from measure.wakeup import tick_text
from posts import NS, ROOT, failed, figures, post, rewrite, write_points

HEADER = "# edge time_ns ready hit index clash"


@pytest.fixture(scope="module")
def patterns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("patterns")
    done = subprocess.run([sys.executable, "-m", "measure.patterns", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


# Log what a host register takes from a sequencer that behaves as documented
# Each wake is (F, drop): pg is captured at edge F and falls just after edge drop
# (None for never). The line for an edge holds the state registered at the edge before.
def ideal_log(steps, contents=None, wakes=((2, None),), times=None):
    stored = list(contents) if contents else [None] * 16
    ready = hit = index = clash = 0
    pending = None
    lines = [HEADER]
    for step in steps:
        edge = step.edge
        time = times[edge] if times else 10 + 20 * edge
        lines.append(f"{edge} {time:.4f} {ready} {hit} {index} {clash}")

        awake = step.reset_n and any(
            capture <= edge and (drop is None or edge < drop) for capture, drop in wakes)
        if not awake or any(edge == capture for capture, _ in wakes):
            ready, hit, index, clash, pending = int(bool(awake)), 0, 0, 0, None
            continue
        accepted = ready == 1
        if pending is not None:
            hit, index = pending
            pending = None
        wrote = False
        if step.search or step.write:
            if not accepted:
                clash = 1
            else:
                if step.write:
                    stored[step.address] = step.data
                    wrote = True
                if step.search and step.write:
                    clash, pending = 1, (0, 0)
                elif step.search:
                    match = next((entry for entry, word in enumerate(stored)
                                  if word == step.key), None)
                    pending = (0, 0) if match is None else (1, match)
        ready = 0 if wrote else 1
    return lines


def save_log(folder, lines):
    (folder / "answers.txt").write_text("\n".join(lines) + "\n")


def change(lines, edge, old, new):
    fields = lines[edge + 1].split()
    assert fields[0] == str(edge) and " ".join(fields[2:]) == old, lines[edge + 1]
    lines[edge + 1] = " ".join(fields[:2] + [new])


def scaled(points, vdd, end):
    return [(time * NS, level * vdd) for time, level in points] + [(end, points[-1][1] * vdd)]


# Energy

ENERGY_ARGUMENTS = ["--period", "20e-9"]


def energy_arguments(patterns):
    return [str(patterns / "energy.txt"), "--contents", str(patterns / "contents.txt"),
            *ENERGY_ARGUMENTS]


def energy_log(patterns, **options):
    steps = read_pattern(patterns / "energy.txt")
    return ideal_log(steps, read_contents(patterns / "contents.txt"), **options)


def energy_signals(sign=1, standin_sign=1):
    # 1 mA from the supply from 80 ns to 720 ns, a quarter of it to the stand-in cells,
    # with 50 mA spikes just outside that window.
    milli = -sign * 1e-3
    quarter = standin_sign * 0.25e-3
    return {
        "i(vmacro)": [(0, 0), (60 * NS, 0), (70 * NS, 50 * milli), (79 * NS, 50 * milli),
                      (80 * NS, milli), (720 * NS, milli), (721 * NS, 50 * milli),
                      (735 * NS, 50 * milli), (740 * NS, 0)],
        "i(vseq)": [(0, 0), (60 * NS, 0), (70 * NS, 40 * quarter), (79 * NS, 40 * quarter),
                    (80 * NS, quarter), (720 * NS, quarter), (721 * NS, 40 * quarter),
                    (735 * NS, 40 * quarter), (740 * NS, 0)],
    }


def test_energy(tmp_path, patterns):
    save_log(tmp_path, energy_log(patterns))
    write_points(tmp_path / "energy.dat", energy_signals())
    values = figures(post("energy", energy_arguments(patterns), tmp_path))
    assert values["search_pj"] == pytest.approx(1.2 * 0.75e-3 * 640e-9 / 32 * 1e12, rel=1e-6)
    assert values["standin_pj"] == pytest.approx(1.2 * 0.25e-3 * 640e-9 / 32 * 1e12, rel=1e-6)

    values = figures(post("energy", energy_arguments(patterns), tmp_path, vdd="1.08"))
    assert values["search_pj"] == pytest.approx(16.2, rel=1e-6)
    assert values["standin_pj"] == pytest.approx(5.4, rel=1e-6)


def test_energy_window_follows_the_log(tmp_path, patterns):
    steps = read_pattern(patterns / "energy.txt")

    # A host clock two periods late asks for a window past the end of the table
    save_log(tmp_path, energy_log(patterns, times=[50 + 20 * edge for edge in range(len(steps))]))
    write_points(tmp_path / "energy.dat", energy_signals())
    failed(post("energy", energy_arguments(patterns), tmp_path), "lies outside the table")

    # One period late moves the window onto the spikes after 720 ns
    save_log(tmp_path, energy_log(patterns, times=[30 + 20 * edge for edge in range(len(steps))]))
    signals = {name: points + [(800 * NS, 0)] for name, points in energy_signals().items()}
    write_points(tmp_path / "energy.dat", signals)
    values = figures(post("energy", energy_arguments(patterns), tmp_path))
    assert values["search_pj"] > 30


@pytest.mark.parametrize("signs, message", [
    ((-1, 1), "check the sign of i(vmacro)"),
    ((1, -1), "check the sign of i(vseq)"),
])
def test_energy_sign(tmp_path, patterns, signs, message):
    save_log(tmp_path, energy_log(patterns))
    write_points(tmp_path / "energy.dat", energy_signals(*signs))
    failed(post("energy", energy_arguments(patterns), tmp_path), message)


def test_energy_with_ngspice(tmp_path, patterns):
    # 1.2 V across 1.2 kohm on the macro and 4.8 kohm behind the sequencer meter deliver
    # 1 mA and 0.25 mA, so 32 cycles of 20 ns hold 24 pJ and 6 pJ a search.
    deck = tmp_path / "supply.sp"
    deck.write_text("supply sign\nvmacro vdd 0 1.2\nrload vdd 0 1.2k\nvseq vdd vddl_seq 0\n"
                    "rseq vddl_seq 0 4.8k\n.control\nset wr_singlescale\nset wr_vecnames\n"
                    "tran 10n 800n\nwrdata energy.dat i(vmacro) i(vseq)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    save_log(tmp_path, energy_log(patterns))
    values = figures(post("energy", energy_arguments(patterns), tmp_path))
    assert values["search_pj"] == pytest.approx(24, rel=1e-6)
    assert values["standin_pj"] == pytest.approx(6, rel=1e-6)


def test_energy_needs_every_search(tmp_path, patterns):
    write_points(tmp_path / "energy.dat", energy_signals())

    # Ready one edge late refuses the first search
    save_log(tmp_path, energy_log(patterns, wakes=((3, None),)))
    failed(post("energy", energy_arguments(patterns), tmp_path),
           "edge 3: search rejected (ready low at edge 3)")

    # A wrong answer
    lines = energy_log(patterns)
    fields = lines[20 + 1].split()
    fields[3] = "1"
    lines[20 + 1] = " ".join(fields)
    save_log(tmp_path, lines)
    failed(post("energy", energy_arguments(patterns), tmp_path), "(wrong hit)")


def test_energy_bad_inputs(tmp_path, patterns):
    failed(post("energy", energy_arguments(patterns), tmp_path), "no such answer log file")

    save_log(tmp_path, energy_log(patterns))
    failed(post("energy", energy_arguments(patterns), tmp_path), "energy.dat: no such file")

    write_points(tmp_path / "energy.dat", {"i(vmacro)": [(0, -1e-3), (800 * NS, -1e-3)]})
    failed(post("energy", energy_arguments(patterns), tmp_path), "no column i(vseq)")

    write_points(tmp_path / "energy.dat", energy_signals())
    rewrite(tmp_path / "energy.dat", "e-07", "e-07e")
    failed(post("energy", energy_arguments(patterns), tmp_path), "is not a finite number")

    write_points(tmp_path / "energy.dat", energy_signals())
    failed(post("energy", energy_arguments(patterns), tmp_path, vdd="-1"), "must be positive")

    arguments = energy_arguments(patterns)
    arguments[-1] = "0"
    failed(post("energy", arguments, tmp_path), "--period must be positive")

    # Searches with a gap between them
    word = read_contents(patterns / "contents.txt")[4]
    lines = ["0 0 0000 0 0 0000"] * 2 + ["1 0 0000 0 0 0000"]
    lines += [f"1 1 {word:04x} 0 0 0000", "1 0 0000 0 0 0000", f"1 1 {word:04x} 0 0 0000"]
    lines += ["1 0 0000 0 0 0000"] * 2
    pattern = tmp_path / "gap.txt"
    pattern.write_text("\n".join(lines) + "\n")
    save_log(tmp_path, ideal_log(read_pattern(pattern), read_contents(patterns / "contents.txt")))
    arguments = [str(pattern), *energy_arguments(patterns)[1:]]
    failed(post("energy", arguments, tmp_path), "consecutive edges")


# Search

def search_log(patterns, **options):
    return ideal_log(read_pattern(patterns / "search.txt"), **options)


def search(folder, patterns):
    return post("search", [str(patterns / "search.txt")], folder)


def test_search_clean(tmp_path, patterns):
    save_log(tmp_path, search_log(patterns))
    assert figures(search(tmp_path, patterns)) == {"errors": 0, "searches": 33}


def test_search_wrong_answers(tmp_path, patterns):
    # Answer the duplicate with its own index, and the absent key with a hit
    lines = search_log(patterns)
    change(lines, 52, "1 1 6 0", "1 1 15 0")
    change(lines, 69, "1 0 0 0", "1 1 3 0")
    save_log(tmp_path, lines)
    done = search(tmp_path, patterns)
    assert figures(done) == {"errors": 2, "searches": 33}
    assert "edge 50: key " in done.stderr
    assert "expected hit 6, observed hit 15 at edge 52 (wrong index)" in done.stderr
    assert "expected miss, observed hit 3 at edge 69 (wrong hit)" in done.stderr


def test_search_rejected_and_missing(tmp_path, patterns):
    # Wake one edge late, so the first write is rejected and the search for entry 0 misses
    save_log(tmp_path, search_log(patterns, wakes=((3, None),)))
    done = search(tmp_path, patterns)
    assert figures(done) == {"errors": 2, "searches": 33}
    assert "edge 3: write rejected (ready low at edge 3)" in done.stderr
    assert "edge 35: key 0000 expected hit 0, observed miss at edge 37 (wrong hit)" in done.stderr

    # Stop the log after edge 49: 18 requests from edge 50 cannot be read, and the
    # searches at edges 48 and 49 are not answered
    save_log(tmp_path, search_log(patterns)[:-20])
    assert figures(search(tmp_path, patterns))["errors"] == 20


def test_search_clash(tmp_path, patterns):
    lines = search_log(patterns)
    for edge in range(40, 70):
        fields = lines[edge + 1].split()
        fields[-1] = "1"
        lines[edge + 1] = " ".join(fields)
    save_log(tmp_path, lines)
    done = search(tmp_path, patterns)
    assert figures(done) == {"errors": 1, "searches": 33}
    assert "edge 40: clash set" in done.stderr


def test_search_bad_inputs(tmp_path, patterns):
    failed(search(tmp_path, patterns), "no such answer log file")
    save_log(tmp_path, search_log(patterns))
    failed(post("search", [str(tmp_path / "absent.txt")], tmp_path), "no such pattern file")

    (tmp_path / "idle.txt").write_text("0 0 0000 0 0 0000\n1 0 0000 0 0 0000\n")
    failed(post("search", [str(tmp_path / "idle.txt")], tmp_path), "holds no search")

    lines = search_log(patterns)
    lines[40] = lines[40] + " 1"
    save_log(tmp_path, lines)
    failed(search(tmp_path, patterns), "line 41: 7 fields")

    save_log(tmp_path, ["# edge ready hit index clash", "0 0 0 0 0"])
    failed(search(tmp_path, patterns), "first line must be")


# Wake-up

WAKE_LEAD = 5.75


def wakeup(folder, patterns, vdd=1.2):
    return wake_check(folder, patterns / "wakeup.txt", patterns / "contents.txt", vdd, 20e-9)


# pg captured at edge F, enable falling just after edge drop, for each wake
NORMAL = ((1, 4), (6, 10), (13, None))

# pg of each wake in ns: 0.25 ns after edge 0, 3 ns after enable, 3.1 ns after enable
NORMAL_PG = (10.25, 148.0, 293.0)


def wake_log(patterns, wakes=NORMAL, schedule=None):
    steps = read_pattern(patterns / "wakeup.txt")
    schedule = schedule or generator.wakeup_schedule(WAKE_LEAD)
    return ideal_log(steps, read_contents(patterns / "contents.txt"), wakes, schedule.edges)


def wake_table(folder, vdd=1.2, schedule=None, pg=NORMAL_PG):
    schedule = schedule or generator.wakeup_schedule(WAKE_LEAD)
    end = 371 * NS
    enable = scaled(schedule.enable_points(), vdd, end)
    falls = [time for time, level in schedule.enable if not level] + [400.0]
    power_good = [(0, 0)]
    for rise, fall in zip(pg, falls):
        if rise is not None:
            power_good += [((rise - 0.05) * NS, 0), ((rise + 0.05) * NS, vdd),
                           ((fall - 0.05) * NS, vdd), ((fall + 0.05) * NS, 0)]
    write_points(folder / "wakeup.dat", {
        "v(clk)": scaled(schedule.clock_points(), vdd, end), "v(enable)": enable,
        "v(pg)": power_good + [(end, 0)]})


def test_wakeup(tmp_path, patterns):
    print("enable 5.75 ns before edge 0, 5 ns before edge 6 and 0.1 ns before edge 12")
    save_log(tmp_path, wake_log(patterns))
    wake_table(tmp_path)
    wakes = wakeup(tmp_path, patterns)
    assert [wake["cycles"] for wake in wakes] == pytest.approx(
        [(70 - 4.25) / 20, (190 - 145) / 20, (350 - 289.9) / 20], abs=1e-4)
    assert wakes[0]["late"] == pytest.approx(0.25 * NS, abs=1e-12)


def test_wakeup_slowest_in_either_order(tmp_path, patterns):
    print("the first wake led by 2 ns and pg late in the second: the second is the slowest")
    schedule = generator.wakeup_schedule(2.0)
    save_log(tmp_path, wake_log(patterns, ((1, 4), (7, 10), (13, None)), schedule))
    wake_table(tmp_path, schedule=schedule, pg=(10.25, 151.0, 293.0))
    wakes = wakeup(tmp_path, patterns)
    assert [wake["cycles"] for wake in wakes] == pytest.approx(
        [(70 - 8) / 20, (210 - 145) / 20, (350 - 289.9) / 20], abs=1e-4)


def test_wakeup_supply_scales_levels(tmp_path, patterns):
    save_log(tmp_path, wake_log(patterns))
    wake_table(tmp_path, vdd=1.08)
    wakes = wakeup(tmp_path, patterns, vdd=1.08)
    assert wakes[0]["cycles"] == pytest.approx(3.2875, abs=1e-4)

    # Read at 2.5 V, a 1.2 V enable never rises
    wake_table(tmp_path)
    with pytest.raises(MeasureError, match="never rises"):
        wakeup(tmp_path, patterns, vdd=2.5)


def test_wakeup_pg_landing(tmp_path, patterns):
    save_log(tmp_path, wake_log(patterns))

    print("pg 0.9 ns after edge 0, too late to be the slowest case")
    wake_table(tmp_path, pg=(10.9, 148.0, 293.0))
    with pytest.raises(MeasureError, match="0.900 ns after edge 0, 19.100 ns before edge 1, "
                                           "not within 0.6 ns after an edge"):
        wakeup(tmp_path, patterns)

    print("pg just before edge 0, so that edge takes it")
    wake_table(tmp_path, pg=(9.9, 148.0, 293.0))
    with pytest.raises(MeasureError, match="0.100 ns before edge 0, not within"):
        wakeup(tmp_path, patterns)

    print("pg never rises in the third wake")
    wake_table(tmp_path, pg=(10.25, 148.0, None))
    with pytest.raises(MeasureError, match="wake at 289.900 ns: pg never rises"):
        wakeup(tmp_path, patterns)


def test_wakeup_wrong_answers(tmp_path, patterns):
    wake_table(tmp_path)

    # Answer the search for the copied entry with its own index, taken at edge 4
    lines = wake_log(patterns)
    change(lines, 4, "1 1 5 0", "1 1 11 0")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match=r"expected hit 5, observed hit 11 at edge 4 \(wrong index\)"):
        wakeup(tmp_path, patterns)

    # Miss the first search after the first wake
    lines = wake_log(patterns)
    change(lines, 4, "1 1 5 0", "1 0 0 0")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match=r"expected hit 5, observed miss at edge 4 \(wrong hit\)"):
        wakeup(tmp_path, patterns)

    # Hit on the key one bit away after the third wake
    lines = wake_log(patterns)
    change(lines, 16, "1 0 0 0", "1 1 5 0")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match=r"expected miss, observed hit 5 at edge 16 \(wrong hit\)"):
        wakeup(tmp_path, patterns)


def test_wakeup_answer_not_taken(tmp_path, patterns):
    wake_table(tmp_path)

    # pg captured one edge late leaves no search accepted while enable is high
    for wakes, at in ((((2, 4), (6, 10), (13, None)), "4.250"),
                      (((1, 4), (8, 10), (13, None)), "145.000"),
                      (((1, 4), (6, 10), (14, None)), "289.900")):
        save_log(tmp_path, wake_log(patterns, wakes))
        with pytest.raises(MeasureError, match=f"wake at {at} ns: no search accepted"):
            wakeup(tmp_path, patterns)

    # Enable falling after edge 3 loses the first wake's only answer
    schedule = generator.wakeup_schedule(WAKE_LEAD)
    schedule.enable[1] = (schedule.edges[3] + 0.5, 0)
    wake_table(tmp_path, schedule=schedule)
    save_log(tmp_path, wake_log(patterns, ((1, 3), (6, 10), (13, None))))
    with pytest.raises(MeasureError, match="wake at 4.250 ns: the answer to its first accepted "
                                           "search"):
        wakeup(tmp_path, patterns)


def test_wakeup_outputs_in_sleep(tmp_path, patterns):
    wake_table(tmp_path)
    lines = wake_log(patterns)
    change(lines, 5, "0 0 0 0", "1 0 0 0")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match="edge 5: ready 1 hit 0 index 0 clash 0 with enable low"):
        wakeup(tmp_path, patterns)

    lines = wake_log(patterns)
    change(lines, 11, "0 0 0 0", "0 1 3 0")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match="edge 11: ready 0 hit 1 index 3"):
        wakeup(tmp_path, patterns)

    lines = wake_log(patterns)
    change(lines, 9, "1 1 13 0", "1 1 13 1")
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match="edge 9: clash set"):
        wakeup(tmp_path, patterns)


def test_wakeup_edges_match_the_clock(tmp_path, patterns):
    wake_table(tmp_path)
    lines = wake_log(patterns)
    fields = lines[5 + 1].split()
    fields[1] = "111.0000"
    lines[5 + 1] = " ".join(fields)
    save_log(tmp_path, lines)
    with pytest.raises(MeasureError, match="edge 5 is logged at 111.000 ns, but the clock rises "
                                           "at 110.000 ns"):
        wakeup(tmp_path, patterns)

    # A host clock without the stops puts edge 6 at 130 ns
    save_log(tmp_path, wake_log(patterns))
    schedule = generator.wakeup_schedule(WAKE_LEAD)
    wake_table(tmp_path, schedule=generator.Schedule(
        [10.0 + 20.0 * edge for edge in range(17)], schedule.enable))
    with pytest.raises(MeasureError, match="edge 6 is logged at 150.000 ns"):
        wakeup(tmp_path, patterns)


def test_wakeup_bad_inputs(tmp_path, patterns):
    with pytest.raises(MeasureError, match="no such answer log file"):
        wakeup(tmp_path, patterns)

    save_log(tmp_path, wake_log(patterns))
    with pytest.raises(MeasureError, match="wakeup.dat: no such file"):
        wakeup(tmp_path, patterns)

    write_points(tmp_path / "wakeup.dat", {"v(clk)": [(0, 0), (371 * NS, 0)],
                                           "v(enable)": [(0, 0), (371 * NS, 0)]})
    with pytest.raises(MeasureError, match="no column v\\(pg\\)"):
        wakeup(tmp_path, patterns)

    wake_table(tmp_path)
    rewrite(tmp_path / "wakeup.dat", "e-07", "e-07e")
    with pytest.raises(MeasureError, match="is not a finite number"):
        wakeup(tmp_path, patterns)

    # A log that stops before the answer of the third wake is taken
    wake_table(tmp_path)
    save_log(tmp_path, wake_log(patterns)[:16])
    with pytest.raises(MeasureError, match="no log line at edge 16"):
        wakeup(tmp_path, patterns)

    save_log(tmp_path, wake_log(patterns))
    contents = tmp_path / "contents.txt"
    contents.write_text((patterns / "contents.txt").read_text().replace("\n", "\nzzzz\n", 3))
    with pytest.raises(MeasureError, match="word 'zzzz' is not a number"):
        wake_check(tmp_path, patterns / "wakeup.txt", contents, 1.2, 20e-9)


# Enable to pg from discharged rails

def test_pg_delay(tmp_path):
    print("enable source at 2 ns, pg through half the supply at 8.1 ns")
    write_points(tmp_path / "probe.dat", {
        "v(enable)": [(0, 0), (2.0 * NS, 0), (2.1 * NS, 1.2)],
        "v(pg)": [(0, 0), (8.0 * NS, 0), (8.2 * NS, 1.2)]})
    assert wake_delay(tmp_path / "probe.dat", 1.2, 2e-9) == pytest.approx(6.1 * NS, abs=1e-13)

    write_points(tmp_path / "probe.dat", {
        "v(enable)": [(0, 0), (2.0 * NS, 0), (2.1 * NS, 1.2)], "v(pg)": [(0, 0), (12 * NS, 0)]})
    with pytest.raises(MeasureError, match="pg never rises"):
        wake_delay(tmp_path / "probe.dat", 1.2, 2e-9)


SCHEMATIC_ROW = """.subckt ninta_row wl eval match vdd vddv vss
Xcell0 wl blx0 blxb0 bly0 blyb0 sl1_0 sl0_0 ml vdd vddv vss ninta_cell
.ends ninta_row
"""


def test_wakeup_deck(tmp_path):
    print("the written deck carries the host sources and the stop time asked for")
    schedule = generator.wakeup_schedule(WAKE_LEAD)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(SCHEMATIC_ROW.replace("Xcell0", "XM0").replace("ninta_cell", "sg13_lv_nmos"))
    deck = wake_prepare(tmp_path / "run", schedule, 12.5, Path("/header.spice"), netlist, set())
    text = deck.read_text()
    assert text.splitlines()[1:3] == [".include /header.spice", f".include {netlist}"]
    assert text.count(".xcell0_x)=") == 16 and ".xcell0.x)" not in text

    print("the contents take the schematic row's latch names")
    netlist.write_text(SCHEMATIC_ROW)
    text = wake_prepare(tmp_path / "run", schedule, 12.5, Path("/header.spice"), netlist,
                        set()).read_text()
    assert text.count(".xcell0.x)=") == 16 and "_x)" not in text and "_yb)" not in text
    assert "Vclk q_clk 0 pwl(" in text and "Venable q_enable 0 pwl(" in text
    assert "\n.tran 0.1n 12.5n 0 2n\n" in text
    assert (tmp_path / "run" / "wakeup.txt").resolve() == ROOT / "build" / "patterns" / "wakeup.txt"
    assert (tmp_path / "run" / "ninta_drive.vvp").is_file()
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert "Btick tick 0 v = " in text and "Ctick tick 0 1p" in text


def test_wakeup_tick():
    print("the step-limiting cosine runs for 8.4 ns after each rise of enable")
    schedule = generator.wakeup_schedule(WAKE_LEAD)
    rises = [time for time, level in sorted(schedule.enable) if level]
    text = tick_text(schedule)
    assert len(rises) == 3
    for rise in rises:
        assert f"(time > {rise:g}n && time < {rise + 8.4:g}n)" in text
        assert f"cos(6.2831853*(time - {rise:g}n)/1.2n)" in text
    assert text.count("Btick") == 1 and text.count("\n+ + ") == 2


OPERATING_POINT = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.08
xmacro.vddv                                  0
vclk#branch                                  0
xmacro.xrow3.xcell7_d                     1.08

No. of Data Rows : 16
"""


def test_operating_point():
    print("node voltages of the printed operating point, branch currents left out")
    nodes = from_log(OPERATING_POINT)
    assert nodes == [("vdd", 1.08), ("xmacro.vddv", 0.0), ("xmacro.xrow3.xcell7_d", 1.08)]
    assert nodeset_text(nodes) == (".nodeset v(vdd)=1.08 v(xmacro.vddv)=0 "
                                   "v(xmacro.xrow3.xcell7_d)=1.08")

    with pytest.raises(MeasureError, match="0 initial transient solutions"):
        from_log("No. of Data Rows : 16\n")
    with pytest.raises(MeasureError, match="is not a number"):
        from_log(OPERATING_POINT.replace("1.08\n", "x1.08\n", 1))
    with pytest.raises(MeasureError, match="lists no node"):
        from_log(OPERATING_POINT.split("vdd ")[0])
