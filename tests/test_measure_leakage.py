# Leakage post-script tests

import json

import pytest

from posts import CASES, KIT_LIBERTY, NS, failed, figures, post, write_table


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
