# Leakage post-script tests

import json

import pytest

from posts import CASES, KIT_LIBERTY, NS, failed, figures, post, write_points

CONTENTS = CASES / "leakage_contents.txt"
FALL = 86.05 * NS
SETTLED_V = (87 + 10 * (1.2 - 0.012) / (1.2 - 0.002)) * NS


def leakage_signals(macro_sign=-1, sequencer_sign=1, slow_rail="v(xmacro.vddv)", rail_floor=(2e-3, 5e-3)):
    # Awake and idle at 2 uA for the macro and 1.5 uA for the sequencer, then a search
    # answered hit 1 index 5 at 66 ns and taken at the edge at 85 ns. Enable falls at
    # 86.05 ns, a 1 mA burst follows, then 1 uA until 106 ns, falling to 300 nA by 116 ns.
    # The clock runs again from 291 ns and the macro then draws 400 nA.
    macro = [(0, 5e-3), (14 * NS, 5e-3), (15 * NS, 2e-6), (87 * NS, 2e-6), (87.5 * NS, 1e-3),
             (88.5 * NS, 1e-3), (89 * NS, 1e-6), (106 * NS, 1e-6), (116 * NS, 300e-9),
             (286 * NS, 300e-9), (287 * NS, 400e-9), (326 * NS, 400e-9)]
    sequencer = [(0, 4e-3), (14 * NS, 4e-3), (15 * NS, 1.5e-6), (86 * NS, 1.5e-6),
                 (90 * NS, 2e-12), (326 * NS, 2e-12)]
    clock = [(0, 0)]
    for edge in (3, 45, 65, 85, 291, 311):
        clock += [(edge * NS, 0), (edge * NS + 0.1 * NS, 1.2), (edge * NS + 10 * NS, 1.2),
                  (edge * NS + 10.1 * NS, 0)]
    clock.append((326 * NS, 0))
    answer = [(0, 0), (66 * NS, 0), (66.2 * NS, 1.2), (86.2 * NS, 1.2), (86.4 * NS, 0), (326 * NS, 0)]
    fast_rail = "v(vddl)" if slow_rail == "v(xmacro.vddv)" else "v(xmacro.vddv)"
    signals = {"i(vmacro)": [(when, macro_sign * value) for when, value in macro],
               "i(vseq)": [(when, sequencer_sign * value) for when, value in sequencer],
               "v(enable)": [(0, 1.2), (86 * NS, 1.2), (86.1 * NS, 0), (326 * NS, 0)],
               "v(clk)": clock,
               slow_rail: [(0, 1.2), (87 * NS, 1.2), (97 * NS, rail_floor[0]), (326 * NS, rail_floor[0])],
               fast_rail: [(0, 1.2), (87 * NS, 1.2), (92 * NS, rail_floor[1]), (326 * NS, rail_floor[1])],
               "v(hit)": answer, "v(index0)": answer, "v(index2)": answer,
               "v(index1)": [(0, 0), (326 * NS, 0)], "v(index3)": [(0, 0), (326 * NS, 0)]}
    return signals


def leakage(folder, cells=CASES / "seq_stat.json", liberty=CASES / "tiny.lib", contents=CONTENTS,
            key="7c85", idle=("20e-9", "40e-9"), entry=("30e-9", "199e-9"), sleep=("186e-9", "286e-9"),
            clocked=("286e-9", "326e-9"), vdd="1.2"):
    return post("leakage", ["--cells", str(cells), "--liberty", str(liberty), "--contents", str(contents),
                            "--key", key, "--idle", *idle, "--entry", *entry, "--sleep", *sleep,
                            "--clocked", *clocked], folder, vdd=vdd)


def table(folder, signals=None):
    write_points(folder / "leakage.dat", signals or leakage_signals())


def test_leakage(tmp_path):
    # seq_stat.json holds one and2_1, four dfrbpq_1 and one inv_1 inside a submodule.
    table(tmp_path)
    values = figures(leakage(tmp_path))
    assert values["sleep_na"] == pytest.approx(300, rel=1e-5)
    assert values["sleep_drift_na"] == pytest.approx(0, abs=1e-3)
    assert values["entry_na"] == pytest.approx(300, rel=1e-5)
    assert values["seq_sleep_na"] == pytest.approx(0.002, rel=1e-5)
    assert values["sleep_clocked_na"] == pytest.approx((350 + 39 * 400) / 40, rel=1e-5)
    assert values["idle_na"] == pytest.approx(2000, rel=1e-5)
    assert values["seq_idle_na"] == pytest.approx(1500, rel=1e-5)
    liberty = (3 + 4 * 5 + 1) / 0.5
    assert values["seq_liberty_na"] == pytest.approx(liberty, rel=1e-5)
    assert values["sleep_liberty_na"] == pytest.approx(300 + liberty, rel=1e-5)

    # The charge from enable falling to the sleep window, segment by segment in fC
    charge = (2e-6 * 0.95 + (2e-6 + 1e-3) / 2 * 0.5 + 1e-3 + (1e-3 + 1e-6) / 2 * 0.5
              + 1e-6 * 17 + (1e-6 + 300e-9) / 2 * 10 + 300e-9 * 70) * 1e-9 * 1e12
    assert values["entry_pc"] == pytest.approx(charge, rel=1e-5)
    assert values["entry_pc"] == pytest.approx(1.54715, rel=1e-4)

    # VDDV is the later rail to reach 12 mV, and VDDL the higher one once settled
    assert values["settle_ns"] == pytest.approx((SETTLED_V - FALL) / NS, rel=1e-5)
    assert values["rails_mv"] == pytest.approx(5, rel=1e-5)


def test_leakage_rails_swapped(tmp_path):
    # The later and the higher rail are found in either order.
    table(tmp_path, leakage_signals(slow_rail="v(vddl)", rail_floor=(5e-3, 2e-3)))
    values = figures(leakage(tmp_path))
    assert values["settle_ns"] == pytest.approx((87 + 10 * (1.2 - 0.012) / (1.2 - 0.005) - 86.05), rel=1e-5)
    assert values["rails_mv"] == pytest.approx(5, rel=1e-5)

    table(tmp_path, leakage_signals(rail_floor=(7e-3, 2e-3)))
    values = figures(leakage(tmp_path))
    assert values["rails_mv"] == pytest.approx(7, rel=1e-5)


def test_leakage_unsettled(tmp_path):
    # A rail above 1% of the supply in either sleep window fails.
    table(tmp_path, leakage_signals(rail_floor=(2e-3, 20e-3)))
    failed(leakage(tmp_path), "v(vddl) reaches 20 mV from 186 ns to 286 ns, above the settled level of 12 mV")

    table(tmp_path, leakage_signals(slow_rail="v(vddl)", rail_floor=(20e-3, 2e-3)))
    failed(leakage(tmp_path), "v(vddl) reaches 20 mV")

    signals = leakage_signals()
    signals["v(xmacro.vddv)"][-1:] = [(300 * NS, 2e-3), (301 * NS, 0.1), (302 * NS, 2e-3), (326 * NS, 2e-3)]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "so the clocked sleep window is not settled")

    # A sleep window before the rails are down fails too.
    table(tmp_path)
    failed(leakage(tmp_path, sleep=("96e-9", "286e-9")), "v(xmacro.vddv) reaches")


def test_leakage_drift(tmp_path):
    # A sleep current still falling from 320 nA to 280 nA drifts by 20 nA between the halves,
    # and a rising one by -20 nA.
    for first, last, drift in ((320e-9, 280e-9, 20), (280e-9, 320e-9, -20)):
        signals = leakage_signals()
        signals["i(vmacro)"][8:10] = [(186 * NS, -first), (286 * NS, -last)]
        table(tmp_path, signals)
        values = figures(leakage(tmp_path, entry=("100e-9", "199e-9")))
        assert values["sleep_na"] == pytest.approx(300, rel=1e-5)
        assert values["sleep_drift_na"] == pytest.approx(drift, rel=1e-5)
        assert values["sleep_drift_pct"] == pytest.approx(drift / 3, rel=1e-5)


def test_leakage_windows(tmp_path):
    # The entry window counts from enable falling, so it can take in the burst.
    table(tmp_path)
    values = figures(leakage(tmp_path, entry=("0", "10e-9")))
    charge = (2e-6 * 0.95 + (2e-6 + 1e-3) / 2 * 0.5 + 1e-3 + (1e-3 + 1e-6) / 2 * 0.5 + 1e-6 * 7.05) * 1e-9
    assert values["entry_na"] == pytest.approx(charge / 10e-9 * 1e9, rel=1e-5)

    # A later sleep window moves the charge with it.
    values = figures(leakage(tmp_path, sleep=("236e-9", "286e-9")))
    assert values["entry_pc"] == pytest.approx(1.54715 + 300e-9 * 50e-9 * 1e12, rel=1e-4)

    failed(leakage(tmp_path, idle=("20e-9", "90e-9")), "v(enable) is not high")
    failed(leakage(tmp_path, idle=("40e-9", "50e-9")), "v(clk) is not stopped low")
    failed(leakage(tmp_path, sleep=("80e-9", "286e-9")), "v(enable) is not low")
    failed(leakage(tmp_path, sleep=("186e-9", "300e-9")), "v(clk) is not stopped low")
    failed(leakage(tmp_path, clocked=("186e-9", "286e-9")), "v(clk) does not run")
    failed(leakage(tmp_path, entry=("200e-9", "300e-9")), "lies outside the table")
    failed(leakage(tmp_path, sleep=("286e-9", "186e-9")), "--sleep 2.86e-07 1.86e-07 is not a window")
    failed(leakage(tmp_path, entry=("10e-9", "5e-9")), "--entry 1e-08 5e-09 is not a window")
    failed(leakage(tmp_path, vdd=None), "SIGNOFF_VDD")


def test_leakage_answer(tmp_path):
    # The host must take the answer that the contents give for the key.
    table(tmp_path)
    contents = tmp_path / "contents.txt"
    words = CONTENTS.read_text().replace("\n7c85\n", "\n1111\n", 1)
    contents.write_text(words)
    failed(leakage(tmp_path, contents=contents), "the host takes hit 1 index 5 at 85.05 ns, expected hit 1 index 11")
    failed(leakage(tmp_path, key="0000"), "expected hit 1 index 3")
    failed(leakage(tmp_path, key="ffff"), "expected hit 0 index 0")
    failed(leakage(tmp_path, key="12345"), "is not a 16-bit word")
    failed(leakage(tmp_path, key="7g85"), "is not a hexadecimal word")

    signals = leakage_signals()
    signals["v(hit)"] = [(0, 0), (66 * NS, 0), (66.2 * NS, 0.6), (326 * NS, 0.6)]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "v(hit) is 0.6 V at 84.85 ns, between the logic levels")

    contents.write_text("7c85\n")
    failed(leakage(tmp_path, contents=contents), "1 words, expected 16")
    failed(leakage(tmp_path, contents=tmp_path / "absent.txt"), "no such contents file")


def test_leakage_enable(tmp_path):
    # Sleep must be entered once, from an awake start.
    signals = leakage_signals()
    signals["v(enable)"] = [(0, 0), (326 * NS, 0)]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "v(enable) does not start high")

    signals["v(enable)"] = [(0, 1.2), (86 * NS, 1.2), (86.1 * NS, 0), (300 * NS, 0), (300.1 * NS, 1.2)]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "v(enable) rises again after it falls at 86.05 ns")

    signals["v(enable)"] = [(0, 1.2), (326 * NS, 1.2)]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "v(enable) never falls")


def test_leakage_kit_liberty(tmp_path):
    # cell_leakage_power in pW from the kit's fast Liberty at 1.32 V: and2_1 284.751,
    # dfrbpq_1 1055.38, inv_1 118.481.
    table(tmp_path)
    values = figures(leakage(tmp_path, liberty=KIT_LIBERTY))
    expected = (284.751 + 4 * 1055.38 + 118.481) / 1.32 * 1e-3
    assert values["seq_liberty_na"] == pytest.approx(expected, rel=1e-5)
    assert values["sleep_liberty_na"] == pytest.approx(300 + expected, rel=1e-5)


def write_cells(path, counts, top="\\ninta_seq"):
    path.write_text(json.dumps({"modules": {top: {"num_cells_by_type": counts}}}))
    return path


def test_leakage_cells(tmp_path):
    table(tmp_path)
    cells = write_cells(tmp_path / "cells.json", {"sg13g2_inv_1": 7, "sg13g2_dfrbpq_1": 2})
    assert figures(leakage(tmp_path, cells))["seq_liberty_na"] == pytest.approx(7 * 2 + 2 * 10)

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
    table(tmp_path)
    liberty = tmp_path / "units.lib"
    text = (CASES / "tiny.lib").read_text()

    liberty.write_text(text.replace('"1nW"', '"10pW"'))
    assert figures(leakage(tmp_path, liberty=liberty))["seq_liberty_na"] == pytest.approx(0.48)

    liberty.write_text(text.replace('  leakage_power_unit : "1nW";\n', ""))
    failed(leakage(tmp_path, liberty=liberty), "leakage_power_unit None is missing")

    liberty.write_text(text.replace("nom_voltage", "nominal"))
    failed(leakage(tmp_path, liberty=liberty), "not a complete Liberty library")

    liberty.write_text(text[:-3])
    failed(leakage(tmp_path, liberty=liberty), "not a complete Liberty library")

    failed(leakage(tmp_path, liberty=tmp_path / "absent.lib"), "no such Liberty file")


def test_leakage_bad_tables(tmp_path):
    failed(leakage(tmp_path), "leakage.dat: no such file")

    table(tmp_path, leakage_signals(macro_sign=1))
    failed(leakage(tmp_path), "check the sign of i(vmacro)")

    table(tmp_path, leakage_signals(sequencer_sign=-1))
    failed(leakage(tmp_path), "check the sign of i(vseq)")

    for column in ("i(vseq)", "v(vddl)", "v(index3)"):
        signals = leakage_signals()
        del signals[column]
        table(tmp_path, signals)
        failed(leakage(tmp_path), f"no column {column}")

    table(tmp_path)
    with (tmp_path / "leakage.dat").open("a") as data:
        data.write("4.01e-07\n")
    failed(leakage(tmp_path), "has 1 fields")
