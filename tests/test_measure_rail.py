# Rail post-script tests

import pytest

from posts import NS, failed, figures, post, rewrite, write_table

VDD = 1.2
WORDS = [0x3401, 0xD289, 0xEC12, 0xCA47, 0x6022, 0x7C85, 0xD4B8, 0x3530,
         0x7197, 0x8230, 0x0159, 0x7C85, 0x739E, 0x427E, 0xC97F, 0x659F]
EDGES = [(15 + 20 * number) * NS for number in range(7)]


def steps(changes, start=0.0):
    points = [(0, start)]
    for when, value in changes:
        points += [(when, points[-1][1]), (when + 0.1 * NS, value)]
    return points


def bits(prefix, width, changes):
    return {f"v({prefix}{bit})": steps([(when, VDD * ((value >> bit) & 1)) for when, value in changes])
            for bit in range(width)}


def rail_signals(vddv_up=3.05, vddl_up=4.05, pg_up=6.05, dips=(1.08, 1.11)):
    # Enable passes 0.6 V at 1.05 ns. Each rail climbs linearly from 1.05 ns and passes
    # 1.14 V (95%) at the time given, and pg passes 0.6 V at pg_up.
    signals = {"v(enable)": steps([(1 * NS, VDD)]),
               "v(xmacro.vddv)": [(0, 0), (1.05 * NS, 0), (1.05 * NS + (vddv_up - 1.05) * NS / 0.95, VDD)],
               "v(vddl)": [(0, 0), (1.05 * NS, 0), (1.05 * NS + (vddl_up - 1.05) * NS / 0.95, VDD),
                           (12 * NS, VDD), (12.5 * NS, 0.9), (13 * NS, VDD),
                           (65 * NS, VDD), (65.5 * NS, dips[0]), (66 * NS, VDD),
                           (105 * NS, VDD), (105.5 * NS, dips[1]), (106 * NS, VDD)],
               "v(pg)": steps([(pg_up * NS - 0.05 * NS, VDD)]),
               "v(rst_n)": steps([(10 * NS, VDD)])}

    # Clock rising through 0.6 V at 15.05 ns and every 20 ns after
    clock = [(0, 0)]
    for edge in EDGES:
        clock += [(edge, 0), (edge + 0.1 * NS, VDD), (edge + 10 * NS, VDD), (edge + 10.1 * NS, 0)]
    signals["v(clk)"] = clock

    # Requests: write entry 2 with 5a3c at the second edge, search 5a3c at the fourth and
    # 1234 at the fifth
    signals["v(write)"] = steps([(17 * NS, VDD), (37 * NS, 0)])
    signals["v(search)"] = steps([(57 * NS, VDD), (97 * NS, 0)])
    signals.update(bits("key", 16, [(57 * NS, 0x5A3C), (77 * NS, 0x1234), (97 * NS, 0)]))
    signals.update(bits("waddr", 4, [(17 * NS, 2), (37 * NS, 0)]))
    signals.update(bits("wdata", 16, [(17 * NS, 0x5A3C), (37 * NS, 0)]))

    # Answers 0.5 ns after their edges: ready after the first edge, low for the pause,
    # hit 2 after the fifth edge and a miss after the sixth
    signals["v(ready)"] = steps([(15.5 * NS, VDD), (35.5 * NS, 0), (55.5 * NS, VDD)])
    signals["v(hit)"] = steps([(95.5 * NS, VDD), (115.5 * NS, 0)])
    signals.update(bits("index", 4, [(95.5 * NS, 2), (115.5 * NS, 0)]))
    signals["v(clash)"] = [(0, 0)]
    return signals


def rail(folder, signals, contents=None, vdd="1.2"):
    write_table(folder / "rail.dat", signals, 140 * NS, 0.05 * NS)
    if contents is None:
        contents = folder / "contents.txt"
        contents.write_text("# contents\n" + "\n".join(f"{word:04x}" for word in WORDS) + "\n")
    return post("rail", ["--contents", str(contents)], folder, vdd=vdd)


@pytest.mark.parametrize("dips", [(1.08, 1.11), (1.11, 1.08)])
def test_rail(tmp_path, dips):
    values = figures(rail(tmp_path, rail_signals(dips=dips)))
    assert values["vddv_ramp_ns"] == pytest.approx(2.0, abs=1e-3)
    assert values["vddl_ramp_ns"] == pytest.approx(3.0, abs=1e-3)
    assert values["pg_delay_ns"] == pytest.approx(5.0, abs=1e-3)
    assert values["pg_margin_ns"] == pytest.approx(2.0, abs=1e-3)

    # The dip to 0.9 V comes before the sequencer wakes and is left out, and the deeper of
    # the two later dips counts in either order.
    assert values["vddl_droop_pct"] == pytest.approx(10.0, abs=1e-3)
    assert values["seq_errors"] == 0
    assert values["seq_edges"] == 7


@pytest.mark.parametrize("vddv_up, vddl_up, margin", [(4.05, 3.05, 2.0), (3.05, 5.55, 0.5)])
def test_rail_later_rail(tmp_path, vddv_up, vddl_up, margin):
    values = figures(rail(tmp_path, rail_signals(vddv_up, vddl_up)))
    assert values["vddv_ramp_ns"] == pytest.approx(vddv_up - 1.05, abs=1e-3)
    assert values["vddl_ramp_ns"] == pytest.approx(vddl_up - 1.05, abs=1e-3)
    assert values["pg_margin_ns"] == pytest.approx(margin, abs=1e-3)


def test_rail_early_pg(tmp_path):
    values = figures(rail(tmp_path, rail_signals(pg_up=3.55)))
    assert values["pg_delay_ns"] == pytest.approx(2.5, abs=1e-3)
    assert values["pg_margin_ns"] == pytest.approx(-0.5, abs=1e-3)


def test_rail_wrong_answers(tmp_path):
    # A hit read as a miss is one wrong edge.
    signals = rail_signals()
    signals["v(hit)"] = [(0, 0)]
    assert figures(rail(tmp_path, signals))["seq_errors"] == 1

    # Index 3 in place of 2 is one wrong edge.
    signals = rail_signals()
    signals.update(bits("index", 4, [(95.5 * NS, 3), (115.5 * NS, 0)]))
    assert figures(rail(tmp_path, signals))["seq_errors"] == 1

    # Ready stuck high is wrong before the first edge and in the pause.
    signals = rail_signals()
    signals["v(ready)"] = [(0, VDD)]
    assert figures(rail(tmp_path, signals))["seq_errors"] == 2

    # A clash pin at mid-rail is wrong at every edge.
    signals = rail_signals()
    signals["v(clash)"] = [(0, 0.6)]
    assert figures(rail(tmp_path, signals))["seq_errors"] == 7

    # An answer one cycle late is wrong twice.
    signals = rail_signals()
    signals["v(hit)"] = steps([(115.5 * NS, VDD), (135.5 * NS, 0)])
    signals.update(bits("index", 4, [(115.5 * NS, 2), (135.5 * NS, 0)]))
    assert figures(rail(tmp_path, signals))["seq_errors"] == 2


def test_rail_contents(tmp_path):
    # With 5a3c already in entry 1 the search must answer 1, so the pins are wrong.
    words = list(WORDS)
    words[1] = 0x5A3C
    contents = tmp_path / "other.txt"
    contents.write_text("\n".join(f"{word:04x}" for word in words) + "\n")
    assert figures(rail(tmp_path, rail_signals(), contents))["seq_errors"] == 1


def test_rail_bad_inputs(tmp_path):
    failed(post("rail", ["--contents", str(tmp_path / "contents.txt")], tmp_path), "no such contents file")
    tmp_path.joinpath("contents.txt").write_text("\n".join(f"{word:04x}" for word in WORDS) + "\n")
    failed(post("rail", ["--contents", str(tmp_path / "contents.txt")], tmp_path), "rail.dat: no such file")

    signals = rail_signals()
    del signals["v(wdata7)"]
    failed(rail(tmp_path, signals), "no column v(wdata7)")

    failed(rail(tmp_path, rail_signals(), vdd=None), "SIGNOFF_VDD")

    contents = tmp_path / "short.txt"
    contents.write_text("\n".join(f"{word:04x}" for word in WORDS[:15]) + "\n")
    failed(rail(tmp_path, rail_signals(), contents), "15 words, expected 16")

    rail(tmp_path, rail_signals())
    rewrite(tmp_path / "rail.dat", "\n1.", "\n1.x")
    failed(post("rail", ["--contents", str(tmp_path / "contents.txt")], tmp_path), "is not a finite number")


def test_rail_bad_waveforms(tmp_path):
    signals = rail_signals()
    signals["v(pg)"] = [(0, 0)]
    failed(rail(tmp_path, signals), "v(pg) never rises")

    signals = rail_signals()
    signals["v(vddl)"] = [(0, VDD)]
    failed(rail(tmp_path, signals), "v(vddl) is already above 0.95")

    signals = rail_signals()
    signals["v(xmacro.vddv)"] = [(0, 0), (140 * NS, 1.1)]
    failed(rail(tmp_path, signals), "v(vddv) never rises through 1.14 V")

    # A key bit at mid-rail on an edge
    signals = rail_signals()
    signals["v(key3)"] = [(0, 0), (70 * NS, 0), (75 * NS, 0.6), (80 * NS, 0)]
    failed(rail(tmp_path, signals), "key between logic levels at the edge at 75.050 ns")

    # A stimulus without a search that hits proves nothing.
    signals = rail_signals()
    signals.update(bits("key", 16, [(57 * NS, 0x1235), (77 * NS, 0x1234), (97 * NS, 0)]))
    signals["v(hit)"] = [(0, 0)]
    signals.update(bits("index", 4, [(0, 0)]))
    failed(rail(tmp_path, signals), "no accepted hit")
