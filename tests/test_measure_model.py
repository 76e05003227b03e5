# Model bench tests

import math
from pathlib import Path

import pytest

from measure import MeasureError
from measure import model
from posts import CASES, NS, write_table

UA = 1e-6
FF = 1e-15


# Write a DC table as ngspice's wrdata does, swept value first
def write_sweep(path, rows, names=("branch", "keeper", "sense", "rail")):
    lines = [" ".join(["v-sweep", *names])]
    for row in rows:
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def sweep_rows(branch, keeper, trip=0.5, vdd=1.2, step=0.002):
    rows = []
    for i in range(round(vdd / step) + 1):
        level = i * step
        sense = vdd - level * vdd / (2 * trip)
        rows.append((level, branch(level), keeper(level), max(sense, 0.0), vdd))
    return rows


# Line figures

def test_line_constant_currents(tmp_path):
    print("branch 30 uA and keeper 3 uA at every level, trip at 0.5 V")
    write_sweep(tmp_path / "dc.dat", sweep_rows(lambda v: 30 * UA, lambda v: 3 * UA))
    found = model.line_figures(tmp_path / "dc.dat", 1.2)
    assert found["v_trip"] == pytest.approx(0.5, abs=1e-9)
    assert found["i_branch"] == pytest.approx(30 * UA, rel=1e-9)
    assert found["i_keeper"] == pytest.approx(3 * UA, rel=1e-9)


def test_line_falling_branch(tmp_path):
    print("branch falling linearly toward 1.0 V: the effective current is the harmonic one")
    write_sweep(tmp_path / "dc.dat",
                sweep_rows(lambda v: 40 * UA * (1 - v), lambda v: 0.0, trip=0.6))
    found = model.line_figures(tmp_path / "dc.dat", 1.2)
    expected = 0.6 / (-math.log(1 - 0.6) / (40 * UA))
    assert found["i_branch"] == pytest.approx(expected, rel=1e-4)
    assert found["i_branch"] < 40 * UA * (1 - 0.3)
    assert found["i_keeper"] == pytest.approx(0, abs=1e-12)


def test_line_keeper_at_trip(tmp_path):
    print("keeper rising with the line: 2 uA per volt")
    write_sweep(tmp_path / "dc.dat", sweep_rows(lambda v: 30 * UA, lambda v: 2 * UA * v))
    found = model.line_figures(tmp_path / "dc.dat", 1.2)
    assert found["i_keeper_trip"] == pytest.approx(1 * UA, rel=1e-6)
    assert 0 < found["i_keeper"] < 1 * UA


def test_line_faults(tmp_path):
    print("missing table, no trip, keeper stronger than the branch, garbled line")
    with pytest.raises(MeasureError, match="cannot be read"):
        model.line_figures(tmp_path / "dc.dat", 1.2)

    rows = [(level, 30 * UA, 0.0, 1.2, 1.2) for level, *_ in sweep_rows(lambda v: 0, lambda v: 0)]
    write_sweep(tmp_path / "dc.dat", rows)
    with pytest.raises(MeasureError, match="never falls"):
        model.line_figures(tmp_path / "dc.dat", 1.2)

    write_sweep(tmp_path / "dc.dat", sweep_rows(lambda v: 30 * UA, lambda v: 40 * UA))
    with pytest.raises(MeasureError, match="below the trip"):
        model.line_figures(tmp_path / "dc.dat", 1.2)

    write_sweep(tmp_path / "dc.dat", sweep_rows(lambda v: 30 * UA, lambda v: 3 * UA))
    text = (tmp_path / "dc.dat").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "dc.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.line_figures(tmp_path / "dc.dat", 1.2)

    write_sweep(tmp_path / "dc.dat", sweep_rows(lambda v: 30 * UA, lambda v: 3 * UA),
                names=("branch", "keeper", "rail", "other"))
    with pytest.raises(MeasureError, match="no column sense"):
        model.line_figures(tmp_path / "dc.dat", 1.2)


# Block transient

def block_signals(line_fall=2.4, sense_fall=4.0, hit_dip=-0.08):
    vdd = 1.2
    signals = {
        "v(q_eval)": [(0, 0), (2.0 * NS, 0), (2.1 * NS, vdd)],
        # Eval through 0.6 V at 2.1 ns, the gate at 2.16 ns, the line at line_fall + 0.05 ns
        "v(eval)": [(0, 0), (2.05 * NS, 0), (2.15 * NS, vdd), (12.0 * NS, vdd), (12.1 * NS, 0)],
        "v(xdrv.n1)": [(0, vdd), (2.11 * NS, vdd), (2.21 * NS, 0), (12.2 * NS, 0), (12.3 * NS, vdd)],
        "v(sl1)": [(0, vdd), (line_fall * NS, vdd), (line_fall * NS + 0.1 * NS, 0), (12.4 * NS, 0),
                   (12.6 * NS, vdd)],
        # 60 uA for 1 ns after eval: 60 fC, on top of 1 uA of idle current
        "sl_supply": [(0, 1 * UA), (2.2 * NS, 1 * UA), (2.2001 * NS, 61 * UA), (3.2 * NS, 61 * UA),
                      (3.2001 * NS, 1 * UA)],
        # Ramp of 0.2 ns to the supply with 120 uA: 20 fF
        "v(charge)": [(0, 0), (14.0 * NS, 0), (14.2 * NS, vdd)],
        "charge_current": [(0, 0), (14.0 * NS, 0), (14.0001 * NS, 120 * UA), (14.2 * NS, 120 * UA),
                           (14.2001 * NS, 0)],
        "v(sense_eval)": [(0, 0), (1.95 * NS, 0), (2.05 * NS, vdd)],
        # The missed row's line through the 0.5 V trip at 3.0 ns, its output through 0.6 V after
        "v(miss_ml)": [(0, 0), (2.5 * NS, 0), (3.0 * NS, 0.5), (3.5 * NS, 1.0), (4.0 * NS, vdd)],
        "v(miss_match)": [(0, vdd), (sense_fall * NS - 0.1 * NS, vdd), (sense_fall * NS + 0.1 * NS, 0)],
        "v(hit_ml)": [(0, 0), (2.45 * NS, 0), (2.5 * NS, hit_dip), (2.9 * NS, 0)],
        "v(hit_match)": [(0, vdd)],
        # 40 fC more into the missed row's cells, 10 fC more into its sense, 5 fC into each sense
        "miss_cells": [(0, 0), (2.5 * NS, 0), (2.5001 * NS, 50 * UA), (3.5 * NS, 50 * UA),
                       (3.5001 * NS, 0)],
        "miss_sense": [(0, 0), (3.0 * NS, 0), (3.0001 * NS, 15 * UA), (4.0 * NS, 15 * UA),
                       (4.0001 * NS, 0)],
        "hit_cells": [(0, 0), (2.5 * NS, 0), (2.5001 * NS, 10 * UA), (3.5 * NS, 10 * UA),
                      (3.5001 * NS, 0)],
        "hit_sense": [(0, 0), (3.0 * NS, 0), (3.0001 * NS, 5 * UA), (4.0 * NS, 5 * UA),
                      (4.0001 * NS, 0)],
    }
    return signals


def test_blocks(tmp_path):
    print("driver, charge ramp, sense and charges on piecewise-linear signals")
    write_table(tmp_path / "blocks.dat", block_signals(), 16 * NS, 0.001 * NS)
    found = model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)
    assert found["t_eval"] == pytest.approx(0.06 * NS, rel=1e-3)
    assert found["t_sl"] == pytest.approx((2.45 - 2.16) * NS, rel=1e-3)
    assert found["q_sl"] == pytest.approx(60 * FF, rel=1e-2)
    assert found["c_ml"] == pytest.approx(20 * FF, rel=1e-2)
    assert found["t_sense"] == pytest.approx(1.0 * NS, rel=1e-3)
    assert found["v_kick"] == pytest.approx(0.08, rel=1e-2)
    assert found["q_ml"] == pytest.approx(40 * FF, rel=1e-2)
    assert found["q_sense"] == pytest.approx(10 * FF, rel=1e-2)
    assert found["q_row"] == pytest.approx(5 * FF, rel=1e-2)


def test_blocks_order(tmp_path):
    print("a later line and a later output lengthen their own parts alone")
    write_table(tmp_path / "blocks.dat", block_signals(line_fall=2.9, sense_fall=4.5),
                16 * NS, 0.001 * NS)
    found = model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)
    assert found["t_sl"] == pytest.approx((2.95 - 2.16) * NS, rel=1e-3)
    assert found["t_sense"] == pytest.approx(1.5 * NS, rel=1e-3)
    assert found["t_eval"] == pytest.approx(0.06 * NS, rel=1e-3)


def test_blocks_faults(tmp_path):
    print("missing table, matched row tripping, output never falling, missing column")
    with pytest.raises(MeasureError, match="no such file"):
        model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)

    signals = block_signals()
    signals["v(hit_ml)"] = [(0, 0), (3.0 * NS, 0), (3.5 * NS, 0.7)]
    write_table(tmp_path / "blocks.dat", signals, 16 * NS, 0.01 * NS)
    with pytest.raises(MeasureError, match="matched row's line"):
        model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)

    write_table(tmp_path / "blocks.dat", block_signals(sense_fall=17), 16 * NS, 0.01 * NS)
    with pytest.raises(MeasureError, match="missed row's output"):
        model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)

    signals = block_signals()
    del signals["hit_sense"]
    write_table(tmp_path / "blocks.dat", signals, 16 * NS, 0.01 * NS)
    with pytest.raises(MeasureError, match="no column hit_sense"):
        model.block_figures(tmp_path / "blocks.dat", 1.2, 0.5)


# Sleep currents

def sleep_signals(sleep_level=1.32):
    currents = {"cells": 2.0e-9, "power": 12e-9, "vddv_headers": 48e-9, "vddl_headers": 20e-9,
                "write": 1e-9, "sldrv": 0.1e-9, "mlsa": 0.05e-9}
    signals = {name: [(0, value)] for name, value in currents.items()}
    signals["v(sleep)"] = [(0, sleep_level)]
    for name in ("v(clamp)", "v(xcell_one.d)", "v(xcell_zero.db)"):
        signals[name] = [(0, 1.32)]
    return signals


def test_sleep(tmp_path):
    print("per-block sleep currents from the block supplies")
    write_table(tmp_path / "sleep.dat", sleep_signals(), 4 * NS, 0.1 * NS)
    found = model.sleep_figures(tmp_path / "sleep.dat", 1.32)
    assert found["i_cell"] == pytest.approx(1.0e-9)
    assert found["i_vddv_header"] == pytest.approx(2.0e-9)
    assert found["i_vddl_header"] == pytest.approx(2.0e-9)
    assert found["i_clamps"] == pytest.approx(1e-9 + 16 * 0.05e-9 + 16 * 0.1e-9)
    assert found["i_power"] == pytest.approx(12e-9)


def test_sleep_faults(tmp_path):
    print("sleep gate low, a supply returning current")
    write_table(tmp_path / "sleep.dat", sleep_signals(sleep_level=0.5), 4 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="v\\(sleep\\) is below"):
        model.sleep_figures(tmp_path / "sleep.dat", 1.32)
    signals = sleep_signals()
    signals["power"] = [(0, -1e-9)]
    write_table(tmp_path / "sleep.dat", signals, 4 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="returns"):
        model.sleep_figures(tmp_path / "sleep.dat", 1.32)


# Wire capacitance of the row

def full_row():
    lines = [".subckt ninta_row ml eval match vss", "Cw0 ml vss 6f", "Cw1 eval vss 3f",
             "Cw2 match ml 1f", "Cw3 ml sl1_0 0.5f", "Cw4 sl0_0 ml 0.5f"]
    count = 5
    for side in (0, 1):
        for bit in range(16):
            lines.append(f"Cw{count} sl{side}_{bit} vss 1f")
            count += 1
    lines.append(".ends ninta_row")
    lines.append(".subckt ninta_cell ml vss\nCx ml vss 100f\n.ends ninta_cell")
    return "\n".join(lines) + "\n"


def test_row_wiring():
    print("match-line total and its coupling to the search lines")
    wires = model.row_wiring(full_row())
    assert wires["c_ml_wire"] == pytest.approx(8 * FF)
    assert wires["c_ml_sl"] == pytest.approx(1 * FF)
    assert wires["c_eval_wire"] == pytest.approx(3 * FF)
    assert wires["c_match_wire"] == pytest.approx(1 * FF)
    assert wires["c_sl_wire"] == pytest.approx((32 + 1) / 32 * FF)


def test_row_wiring_faults():
    print("search lines without wire, a schematic row, a bad value")
    with pytest.raises(MeasureError, match="no wire on sl0_2, sl0_3, sl0_4, sl0_5 and more"):
        model.row_wiring((CASES / "model_row.spice").read_text())
    with pytest.raises(MeasureError, match="not extracted"):
        model.row_wiring(".subckt ninta_row ml vss\nXm ml vss vss vss sg13_lv_nmos\n.ends\n")
    with pytest.raises(MeasureError, match="cannot be read"):
        model.row_wiring(full_row().replace("Cw0 ml vss 6f", "Cw0 ml vss six"))


# Parameters and delay arithmetic

def block_set(**changes):
    line = {"v_trip": 0.5, "i_branch": 20 * UA, "i_keeper": 2 * UA}
    blocks = {"t_eval": 0.1 * NS, "t_sl": 0.2 * NS, "c_ml": 18 * FF, "v_kick": 0.04,
              "t_sense": 0.3 * NS, "q_sl": 50 * FF, "q_row": 10 * FF, "q_ml": 40 * FF,
              "q_sense": 15 * FF}
    sleep = {"i_cell": 1e-9, "i_vddv_header": 2e-9, "i_clamps": 3e-9, "i_vddl_header": 2e-9,
             "i_power": 12e-9}
    for name, value in changes.items():
        for group in (line, blocks, sleep):
            if name in group:
                group[name] = value
    return line, blocks, sleep


def test_parameters_and_delay():
    print("one mismatched bit: 18 fF over 0.54 V at 18 uA is 0.54 ns")
    values = model.parameters(*block_set(), 1.2)
    assert values["C_ML_FF"] == pytest.approx(18)
    assert values["I_BRANCH_UA"] == pytest.approx(20)
    assert values["Q_SL_FC"] == pytest.approx(50)
    assert values["I_CELL_NA"] == pytest.approx(1)
    assert model.model_delay_ns(values, 1) == pytest.approx(0.1 + 0.2 + 0.54 + 0.3)
    assert model.model_delay_ns(values, 2) == pytest.approx(0.1 + 0.2 + 18 * 0.54 / 38 + 0.3)

    print("a keeper as strong as one branch: one mismatched bit never trips")
    with pytest.raises(MeasureError, match="outruns one branch"):
        model.parameters(*block_set(i_keeper=20 * UA), 1.2)
    values = model.parameters(*block_set(i_keeper=30 * UA, i_branch=40 * UA), 1.2)
    values["I_KEEPER_UA"] = 45
    assert model.model_delay_ns(values, 1) is None
    assert model.model_delay_ns(values, 2) is not None


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [
    (1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (2.0, 1.0, 100.0), (1.0, 2.0, 50.0)])
def test_error_pct(model_ns, transistor_ns, expected):
    print(f"model {model_ns} ns against transistors {transistor_ns} ns")
    assert model.error_pct(model_ns, transistor_ns) == pytest.approx(expected)


def test_error_pct_bad_transistor():
    with pytest.raises(MeasureError, match="not positive"):
        model.error_pct(1.0, 0.0)


# Sweep log

def test_sweep_log():
    print("counts, energy and sleep current from a sweep log")
    found = model.sweep_results((CASES / "model_sweep.log").read_text())
    assert found == {"searches": 272, "errors": 0, "search_ns": 0.722, "energy_pj": 2.919,
                     "sleep_na": 301.36}


def test_sweep_log_faults():
    print("missing total, two totals, uncounted failure, defaults, short sweep")
    text = (CASES / "model_sweep.log").read_text()
    total = text.splitlines()[-1]
    with pytest.raises(MeasureError, match="0 lines of its total"):
        model.sweep_results(text.replace(total, ""))
    with pytest.raises(MeasureError, match="2 lines of its total"):
        model.sweep_results(text + total + "\n")
    with pytest.raises(MeasureError, match="counted 0 errors but printed 1"):
        model.sweep_results("FAIL 10 ns: key 0001\n" + text)
    with pytest.raises(MeasureError, match="defaults"):
        model.sweep_results("ninta_model_tb: no parameter given, running on the defaults\n" + text)
    with pytest.raises(MeasureError, match="ran 100 searches"):
        model.sweep_results(text.replace("272 searches, 546", "100 searches, 546"))


# Model and sweep in Icarus

def sweep_values(**changes):
    values = model.parameters(*block_set(), 1.2)
    values.update(Q_ML_FC=0.0, Q_SENSE_FC=0.0)
    values.update(changes)
    return values


def test_sweep_runs(tmp_path, monkeypatch):
    print("the sweep on a known parameter set")
    found = model.run_sweep(tmp_path, sweep_values())
    assert found["errors"] == 0
    assert found["search_ns"] == pytest.approx(0.1 + 0.2 + 0.54 + 0.3, abs=0.002)
    assert found["energy_pj"] == pytest.approx(1e-3 * 1.2 * 16 * (50 + 10), rel=1e-6)
    assert found["sleep_na"] == pytest.approx(256 * 1 + 24 * 2 + 3 + 10 * 2 + 12, rel=1e-6)
    assert "+I_BRANCH_UA=20" in (tmp_path / "model_params.txt").read_text()


def test_sweep_catches_wrong_answers(tmp_path):
    print("a keeper stronger than one branch gives false hits on every one-bit flip")
    found = model.run_sweep(tmp_path, sweep_values(I_KEEPER_UA=25.0))
    assert found["errors"] >= 16 * 16

    print("a search slower than the evaluate window gives misses read as hits")
    found = model.run_sweep(tmp_path, sweep_values(T_SENSE_NS=12.0))
    assert found["errors"] > 0


# Deck writing

def test_inline(tmp_path, monkeypatch):
    print("project blocks from the netlist are dropped, others inlined, kit files kept")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    (tmp_path / "kit").mkdir()
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "bench").mkdir()
    monkeypatch.setattr(model, "ROOT", root)
    (root / "spice" / "block.spice").write_text("* block\n.subckt block a\n.ends block\n")
    (root / "spice" / "top.spice").write_text(
        "* top\n.include block.spice\n.subckt top a\nXb a block\n.ends top\n")
    (tmp_path / "kit" / "cells.spice").write_text("* kit\n")
    (root / "bench" / "deck.sp").write_text(
        f"Title of the deck\n.include ../spice/top.spice\n.include {tmp_path}/kit/cells.spice\n"
        "V1 a 0 1\n.end\n")
    deck = model.write_deck(root / "bench" / "deck.sp", tmp_path, Path("/h.spice"),
                            Path("/n.spice"), {"block"})
    text = deck.read_text().splitlines()
    assert text[:3] == ["Title of the deck", ".include /h.spice", ".include /n.spice"]
    assert ".subckt top a" in text
    assert ".subckt block a" not in text
    assert f".include {tmp_path}/kit/cells.spice" in text

    print("a missing include fails")
    (root / "bench" / "deck.sp").write_text("Title\n.include ../spice/gone.spice\n.end\n")
    with pytest.raises(MeasureError, match="does not exist"):
        model.write_deck(root / "bench" / "deck.sp", tmp_path, Path("/h"), Path("/n"), set())


def test_printed():
    log = "trip = 5.1e-01\nrail_at_trip        =  1.2915e+00\nnoise line\n"
    assert model.printed(log, ["trip", "rail_at_trip"]) == {"trip": 0.51, "rail_at_trip": 1.2915}
    with pytest.raises(MeasureError, match="printed no gain"):
        model.printed(log, ["trip", "gain"])
