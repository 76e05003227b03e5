# Model bench tests

import math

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


# Pin loads

def pin_signals(stop=5.0):
    vdd = 1.2
    return {
        "v(sl1_0)": [(0, vdd), (1.0 * NS, vdd), (1.1 * NS, 0)],
        # 1.5 fC into the falling line and 7.2 fC into eval, on 0.1 pA of leakage
        "sl_current": [(0, 1e-13), (1.0 * NS, 1e-13), (1.0001 * NS, 15 * UA), (1.1 * NS, 15 * UA),
                       (1.1001 * NS, 1e-13)],
        "v(eval)": [(0, 0), (3.0 * NS, 0), (3.1 * NS, vdd)],
        "eval_current": [(0, 0), (3.0 * NS, 0), (3.0001 * NS, 72 * UA), (3.1 * NS, 72 * UA),
                         (3.1001 * NS, 0)],
    }


def test_pins(tmp_path):
    print("1.5 fC on the search line and 7.2 fC on eval at 1.2 V")
    write_table(tmp_path / "pins.dat", pin_signals(), 5 * NS, 0.001 * NS)
    found = model.pin_figures(tmp_path / "pins.dat", 1.2)
    assert found["c_sl_row"] == pytest.approx(1.25 * FF, rel=1e-2)
    assert found["c_eval_row"] == pytest.approx(6.0 * FF, rel=1e-2)


def test_pins_faults(tmp_path):
    print("missing table, run cut short after the eval ramp, missing column")
    with pytest.raises(MeasureError, match="no such file"):
        model.pin_figures(tmp_path / "pins.dat", 1.2)
    write_table(tmp_path / "pins.dat", pin_signals(), 3.5 * NS, 0.001 * NS)
    with pytest.raises(MeasureError, match="too soon"):
        model.pin_figures(tmp_path / "pins.dat", 1.2)
    signals = pin_signals()
    del signals["eval_current"]
    write_table(tmp_path / "pins.dat", signals, 5 * NS, 0.01 * NS)
    with pytest.raises(MeasureError, match="no column eval_current"):
        model.pin_figures(tmp_path / "pins.dat", 1.2)


# Evaluation slice

def missed_row(gate, line, dip, trip_at, sensed, restored):
    vdd = 1.2
    return {
        "gate": [(0, vdd), (gate - 0.05 * NS, vdd), (gate + 0.05 * NS, 0), (6.1 * NS, 0),
                 (6.2 * NS, vdd)],
        "line": [(0, vdd), (line - 0.05 * NS, vdd), (line + 0.05 * NS, 0), (6.2 * NS, 0),
                 (6.3 * NS, vdd)],
        # Through 0.5 V at trip_at and 0.6 V a fifth of the rise later
        "ml": [(0, 0), (line - 0.05 * NS, 0), (line, -dip), (trip_at, 0.5),
               (trip_at + 0.2 * (trip_at - line), 0.6), (trip_at + NS, vdd), (7.0 * NS, vdd),
               (7.5 * NS, 0)],
        "match": [(0, vdd), (sensed - 0.05 * NS, vdd), (sensed + 0.05 * NS, 0),
                  (restored - 0.05 * NS, 0), (restored + 0.05 * NS, vdd)],
    }


def slice_signals(a=None, b=None, hit_ml=0.0, hit_match=1.2):
    vdd = 1.2
    a = a or missed_row(1.15 * NS, 1.35 * NS, 0.05, 1.75 * NS, 1.95 * NS, 7.35 * NS)
    b = b or missed_row(1.15 * NS, 1.35 * NS, 0.03, 1.65 * NS, 1.8 * NS, 7.25 * NS)

    def pulse(idle, level):
        return [(0, idle), (2.0 * NS, idle), (2.0001 * NS, idle + level), (3.0 * NS, idle + level),
                (3.0001 * NS, idle)]
    return {
        # Eval through 0.6 V at 1.05 ns and 6.05 ns
        "v(eval)": [(0, 0), (1.0 * NS, 0), (1.1 * NS, vdd), (6.0 * NS, vdd), (6.1 * NS, 0)],
        "v(rail)": [(0, vdd), (1.2 * NS, vdd), (1.2001 * NS, 1.17), (2.6 * NS, 1.17),
                    (2.6001 * NS, vdd)],
        "v(xdrv10.n1)": a["gate"], "v(xdrv5.n0)": b["gate"],
        "v(sl1_10)": a["line"], "v(sl0_5)": b["line"],
        "v(xrowa.ml)": a["ml"], "v(xrowb.ml)": b["ml"],
        "v(xrowc.ml)": [(0, 0), (1.4 * NS, 0), (1.5 * NS, hit_ml), (2.0 * NS, 0)],
        "v(match_a)": a["match"], "v(match_b)": b["match"],
        "v(match_c)": [(0, vdd), (1.5 * NS, vdd), (1.6 * NS, hit_match), (2.0 * NS, vdd)],
        # Drivers 50 fC each, the matched row 30 fC, each missed row 60 fC more
        "slice_supply": pulse(2 * UA, 280 * UA),
        "drv10_supply": pulse(1 * UA, 50 * UA),
        "drv5_supply": pulse(1 * UA, 50 * UA),
        "hit_supply": pulse(0.5 * UA, 30 * UA),
    }


def test_slice_rail(tmp_path):
    print("rail held at 1.17 V from the first line's fall to the last line at half the supply")
    write_table(tmp_path / "slice.dat", slice_signals(), 10 * NS, 0.001 * NS)
    assert model.slice_rail(tmp_path / "slice.dat", 1.2) == pytest.approx(1.17, abs=1e-4)


def test_slice(tmp_path):
    print("row a is slower: 0.10 + 0.20 + 0.40 + 0.20 ns, restore 1.3 ns")
    write_table(tmp_path / "slice.dat", slice_signals(), 10 * NS, 0.001 * NS)
    found = model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)
    assert found["t_eval"] == pytest.approx(0.10 * NS, rel=1e-3)
    assert found["t_sl"] == pytest.approx(0.20 * NS, rel=1e-3)
    assert found["t_rise"] == pytest.approx(0.40 * NS, rel=1e-3)
    assert found["t_sense"] == pytest.approx(0.20 * NS, rel=1e-3)
    assert found["v_kick"] == pytest.approx(0.05, rel=1e-3)
    assert found["t_restore"] == pytest.approx(1.3 * NS, rel=1e-3)
    assert found["q_sl"] == pytest.approx(50 * FF, rel=1e-2)
    assert found["q_row"] == pytest.approx(30 * FF, rel=1e-2)
    assert found["q_ml"] == pytest.approx(60 * FF, rel=1e-2)


def test_slice_order(tmp_path):
    print("row b made the slower: its figures are taken, and the later restore is kept")
    b = missed_row(1.25 * NS, 1.5 * NS, 0.03, 2.0 * NS, 2.3 * NS, 7.25 * NS)
    write_table(tmp_path / "slice.dat", slice_signals(b=b), 10 * NS, 0.001 * NS)
    found = model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)
    assert found["t_eval"] == pytest.approx(0.20 * NS, rel=1e-3)
    assert found["t_sl"] == pytest.approx(0.25 * NS, rel=1e-3)
    assert found["t_rise"] == pytest.approx(0.50 * NS, rel=1e-3)
    assert found["t_sense"] == pytest.approx(0.30 * NS, rel=1e-3)
    assert found["v_kick"] == pytest.approx(0.03, rel=1e-3)
    assert found["t_restore"] == pytest.approx(1.3 * NS, rel=1e-3)


def test_slice_faults(tmp_path):
    print("missing table, matched row tripping or falling, output after eval, run cut short")
    with pytest.raises(MeasureError, match="no such file"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)

    write_table(tmp_path / "slice.dat", slice_signals(hit_ml=0.7), 10 * NS, 0.001 * NS)
    with pytest.raises(MeasureError, match="matched row's line"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)

    write_table(tmp_path / "slice.dat", slice_signals(hit_match=0.3), 10 * NS, 0.001 * NS)
    with pytest.raises(MeasureError, match="matched row's output"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)

    late = missed_row(1.15 * NS, 1.35 * NS, 0.05, 1.75 * NS, 6.5 * NS, 8.0 * NS)
    write_table(tmp_path / "slice.dat", slice_signals(a=late), 10 * NS, 0.001 * NS)
    with pytest.raises(MeasureError, match="after eval closes"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)

    write_table(tmp_path / "slice.dat", slice_signals(), 8.5 * NS, 0.001 * NS)
    with pytest.raises(MeasureError, match="too soon"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)

    signals = slice_signals()
    del signals["hit_supply"]
    write_table(tmp_path / "slice.dat", signals, 10 * NS, 0.01 * NS)
    with pytest.raises(MeasureError, match="no column hit_supply"):
        model.slice_figures(tmp_path / "slice.dat", 1.2, 0.5)


# Sleep currents

def sleep_signals(sleep_level=1.32):
    currents = {"cells": 2.0e-9, "power": 12e-9, "vddv_headers": 48e-9, "vddl_headers": 30e-9,
                "write": 1e-9, "sldrv": 0.1e-9, "mlsa": 0.05e-9}
    signals = {name: [(0, value)] for name, value in currents.items()}
    signals["v(sleep)"] = [(0, sleep_level)]
    for name in model.SLEEP_HIGH[1:]:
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
    print("the Y latch of the cell storing 0 flipped")
    signals = sleep_signals()
    signals["v(xcell_zero.y)"] = [(0, 0.01)]
    write_table(tmp_path / "sleep.dat", signals, 4 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="v\\(xcell_zero.y\\) is below"):
        model.sleep_figures(tmp_path / "sleep.dat", 1.32)
    del signals["v(xcell_zero.y)"]
    write_table(tmp_path / "sleep.dat", signals, 4 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="no column v\\(xcell_zero.y\\)"):
        model.sleep_figures(tmp_path / "sleep.dat", 1.32)
    signals = sleep_signals()
    signals["power"] = [(0, -1e-9)]
    write_table(tmp_path / "sleep.dat", signals, 4 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="returns"):
        model.sleep_figures(tmp_path / "sleep.dat", 1.32)


# Extracted row

def test_extracted():
    print("a row with wire capacitors passes, a schematic row and a bad value fail")
    row = ".subckt ninta_row ml eval vss\nCw0 ml vss 6f\nXm ml eval vss vss sg13_lv_nmos\n.ends\n"
    assert model.check_extracted(row + ".subckt ninta_cell a b\nCx a b 1f\n.ends\n") == 1
    with pytest.raises(MeasureError, match="not extracted"):
        model.check_extracted(".subckt ninta_row ml vss\nXm ml vss vss vss sg13_lv_nmos\n.ends\n"
                              ".subckt ninta_cell a b\nCx a b 1f\n.ends\n")
    with pytest.raises(MeasureError, match="cannot be read"):
        model.check_extracted(row.replace("6f", "six"))


# Parameters and delay arithmetic

def block_set(**changes):
    line = {"v_trip": 0.5, "i_branch": 20 * UA, "i_keeper": 2 * UA}
    blocks = {"t_eval": 0.1 * NS, "t_sl": 0.2 * NS, "t_rise": 0.54 * NS, "v_kick": 0.04,
              "t_sense": 0.3 * NS, "t_restore": 1.2 * NS, "q_sl": 50 * FF, "q_row": 10 * FF,
              "q_ml": 55 * FF}
    sleep = {"i_cell": 1e-9, "i_vddv_header": 2e-9, "i_clamps": 3e-9, "i_vddl_header": 2e-9,
             "i_power": 12e-9}
    for name, value in changes.items():
        for group in (line, blocks, sleep):
            if name in group:
                group[name] = value
    return line, blocks, sleep


def test_parameters_and_delay():
    print("one mismatched bit: 18 uA takes 0.54 ns over 0.54 V, so 18 fF")
    values = model.parameters(*block_set(), 1.2)
    assert values["C_ML_FF"] == pytest.approx(18)
    assert values["T_RESTORE_NS"] == pytest.approx(1.2)
    assert values["Q_ML_FC"] == pytest.approx(55)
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
    values.update(Q_ML_FC=0.0)
    values.update(changes)
    return values


def test_sweep_runs(tmp_path, monkeypatch):
    print("the sweep on a known parameter set")
    found = model.run_sweep(tmp_path, sweep_values())
    assert found["errors"] == 0
    assert found["search_ns"] == pytest.approx(0.1 + 0.2 + 0.54 + 0.3, abs=0.002)
    assert found["energy_pj"] == pytest.approx(1e-3 * 1.2 * 16 * (50 + 10), rel=1e-6)
    assert found["sleep_na"] == pytest.approx(256 * 1 + 24 * 2 + 3 + 15 * 2 + 12, rel=1e-6)
    assert "+I_BRANCH_UA=20" in (tmp_path / "model_params.txt").read_text()
    assert f"{len(sweep_values())} parameters given" in (tmp_path / "ninta_model_tb.log").read_text()


def test_sweep_counts_parameters(tmp_path):
    print("a parameter that the model does not know is not taken, and the sweep fails")
    values = sweep_values()
    values["Q_SENSE_FC"] = 16.0
    with pytest.raises(MeasureError, match="took 18 parameters of the 19 given"):
        model.run_sweep(tmp_path, values)


def test_sweep_catches_wrong_answers(tmp_path):
    print("a keeper stronger than one branch gives false hits on every one-bit flip")
    found = model.run_sweep(tmp_path, sweep_values(I_KEEPER_UA=25.0))
    assert found["errors"] >= 16 * 16

    print("a search slower than the evaluate window gives misses read as hits")
    found = model.run_sweep(tmp_path, sweep_values(T_SENSE_NS=12.0))
    assert found["errors"] > 0
