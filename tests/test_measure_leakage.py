# Leakage post-script tests

import json

import pytest

from posts import CASES, KIT_LIBERTY, NS, failed, figures, post, write_table


def leakage_signals(macro_sign=-1, sequencer_sign=1):
    # Asleep: the macro draws 1 uA early, settling to 300 nA by 50 ns, and the sequencer 2 pA.
    # The clock runs from 205 ns while still asleep, and the macro then draws 400 nA.
    # Awake at 300 ns with clock edges at 315 ns and 335 ns: 5 mA while the rails charge,
    # then 2 uA for the macro and 1.5 uA for the sequencer from 380 ns.
    macro = [(0, 1e-6), (45 * NS, 1e-6), (50 * NS, 300e-9), (200 * NS, 300e-9),
             (201 * NS, 400e-9), (300 * NS, 400e-9), (301 * NS, 5e-3),
             (350 * NS, 5e-3), (380 * NS, 2e-6), (500 * NS, 2e-6)]
    sequencer = [(0, 2e-12), (300 * NS, 2e-12), (301 * NS, 4e-3), (350 * NS, 4e-3),
                 (380 * NS, 1.5e-6), (500 * NS, 1.5e-6)]
    clock = [(0, 0)]
    for edge in (205, 225, 245, 265, 285, 315, 335):
        clock += [(edge * NS, 0), (edge * NS + 0.1 * NS, 1.2), (edge * NS + 10 * NS, 1.2),
                  (edge * NS + 10.1 * NS, 0)]
    return {"i(vmacro)": [(when, macro_sign * value) for when, value in macro],
            "i(vseq)": [(when, sequencer_sign * value) for when, value in sequencer],
            "v(enable)": [(0, 0), (300 * NS, 0), (300.1 * NS, 1.2)],
            "v(clk)": clock}


def leakage(folder, cells=CASES / "seq_stat.json", liberty=CASES / "tiny.lib",
            sleep=("100e-9", "200e-9"), clocked=("201e-9", "300e-9"), idle=("400e-9", "500e-9"),
            vdd="1.2"):
    return post("leakage", ["--cells", str(cells), "--liberty", str(liberty), "--sleep", *sleep,
                            "--clocked", *clocked, "--idle", *idle], folder, vdd=vdd)


def table(folder, signals=None):
    write_table(folder / "leakage.dat", signals or leakage_signals(), 500 * NS, 1 * NS)


def test_leakage(tmp_path):
    # seq_stat.json holds one and2_1, four dfrbpq_1 and one inv_1 inside a submodule.
    table(tmp_path)
    values = figures(leakage(tmp_path))
    assert values["sleep_na"] == pytest.approx(300, rel=1e-6)
    assert values["seq_sleep_na"] == pytest.approx(0.002, rel=1e-6)
    assert values["sleep_clocked_na"] == pytest.approx(400, rel=1e-6)
    assert values["idle_na"] == pytest.approx(2000, rel=1e-6)
    assert values["seq_idle_na"] == pytest.approx(1500, rel=1e-6)
    assert values["seq_liberty_na"] == pytest.approx((3 + 4 * 5 + 1) / 0.5, rel=1e-6)


def test_leakage_windows(tmp_path):
    # The early sleep current and the wake burst lie outside the default windows.
    table(tmp_path)
    values = figures(leakage(tmp_path, sleep=("0", "100e-9"), idle=("350e-9", "500e-9")))
    assert values["sleep_na"] == pytest.approx((45 * 1000 + 5 * 650 + 50 * 300) / 100, rel=1e-6)
    assert values["idle_na"] == pytest.approx((30 * (5e6 + 2e3) / 2 + 120 * 2e3) / 150, rel=1e-6)

    # A clocked window that reaches back into the quiet sleep averages both.
    values = figures(leakage(tmp_path, clocked=("150e-9", "250e-9")))
    assert values["sleep_clocked_na"] == pytest.approx((50 * 300 + 1 * 350 + 49 * 400) / 100, rel=1e-6)

    failed(leakage(tmp_path, sleep=("150e-9", "350e-9")), "v(enable) is not low")
    failed(leakage(tmp_path, sleep=("150e-9", "250e-9")), "v(clk) is not stopped low")
    failed(leakage(tmp_path, clocked=("250e-9", "350e-9")), "v(enable) is not low")
    failed(leakage(tmp_path, clocked=("100e-9", "200e-9")), "v(clk) does not run")
    failed(leakage(tmp_path, idle=("290e-9", "400e-9")), "v(enable) is not high")
    failed(leakage(tmp_path, idle=("330e-9", "400e-9")), "v(clk) is not stopped low")
    failed(leakage(tmp_path, sleep=("200e-9", "100e-9")), "--sleep 2e-07 1e-07 is not a window")
    failed(leakage(tmp_path, clocked=("3e-7", "3e-7")), "--clocked 3e-07 3e-07 is not a window")
    failed(leakage(tmp_path, idle=("400e-9", "600e-9")), "lies outside the table")
    failed(leakage(tmp_path, vdd=None), "SIGNOFF_VDD")


def test_leakage_kit_liberty(tmp_path):
    # cell_leakage_power in pW from the kit's fast Liberty at 1.32 V: and2_1 284.751,
    # dfrbpq_1 1055.38, inv_1 118.481.
    table(tmp_path)
    values = figures(leakage(tmp_path, liberty=KIT_LIBERTY))
    expected = (284.751 + 4 * 1055.38 + 118.481) / 1.32 * 1e-3
    assert values["seq_liberty_na"] == pytest.approx(expected, rel=1e-6)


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

    signals = leakage_signals()
    del signals["i(vseq)"]
    table(tmp_path, signals)
    failed(leakage(tmp_path), "no column i(vseq)")

    write_table(tmp_path / "leakage.dat", {"i(vdd)": [(0, -1e-7)]}, 400 * NS, 1 * NS)
    failed(leakage(tmp_path), "no column i(vmacro)")

    table(tmp_path)
    with (tmp_path / "leakage.dat").open("a") as data:
        data.write("4.01e-07\n")
    failed(leakage(tmp_path), "has 1 fields")
