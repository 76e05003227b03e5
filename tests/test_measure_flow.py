# Flow report measurement tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from posts import CASES, ROOT, failed, figures, post, rewrite

REPORTS = {
    "route_drc.rpt": "flow_route_drc.rpt",
    "cells.json": "flow_cells.json",
    "timing_slow.rpt": "flow_timing_slow.rpt",
    "timing_fast.rpt": "flow_timing_fast.rpt",
}


# Lay out the flow's report folder from the cases
def reports(folder):
    target = folder / "signoff"
    target.mkdir()
    for name, case in REPORTS.items():
        shutil.copy(CASES / case, target / name)
    return target


def flow(folder):
    return post("flow", [], folder, vdd=None)


def test_flow(tmp_path):
    reports(tmp_path)
    values = figures(flow(tmp_path))
    assert values["route_violations"] == 3
    # Setup is worst at the slow corner, hold at the fast one
    assert values["setup_slack_ns"] == pytest.approx(5.1778, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.0868, abs=1e-6)
    # One decap_4 and two decap_8 among fill, buffers and flip-flops
    assert values["decap_cells"] == 3


def test_flow_worst_paths(tmp_path):
    reports(tmp_path)
    done = flow(tmp_path)
    assert "slow: setup slack 5.1778 ns from sl_key[9]$_DFFE_PN0P_/Q to sl_key[9]" in done.stderr
    assert "fast: setup slack 5.6232 ns from match[5] to hit$_DFFE_PN0P_/D, hold slack 0.0868 ns " \
           "from sl_key[8]$_DFFE_PN0P_/Q to sl_key[8]" in done.stderr
    assert "worst setup at the slow corner, worst hold at the fast corner" in done.stderr


def test_flow_folder_argument(tmp_path):
    reports(tmp_path)
    done = post("flow", [str(tmp_path)], tmp_path / "absent", vdd=None)
    assert figures(done)["route_violations"] == 3


def test_flow_worst_corner_swapped(tmp_path):
    folder = reports(tmp_path)
    rewrite(folder / "timing_slow.rpt", "hold_slack_ns 0.0973", "hold_slack_ns -0.0125")
    rewrite(folder / "timing_fast.rpt", "setup_slack_ns 5.6232", "setup_slack_ns 4.25")
    done = flow(tmp_path)
    values = figures(done)
    assert values["setup_slack_ns"] == pytest.approx(4.25, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(-0.0125, abs=1e-6)
    assert "worst setup at the fast corner, worst hold at the slow corner" in done.stderr


def test_flow_clean(tmp_path):
    folder = reports(tmp_path)
    (folder / "route_drc.rpt").write_text("")
    rewrite(folder / "cells.json", '"sg13g2_decap_4": 1,\n', "")
    rewrite(folder / "cells.json", '"sg13g2_decap_8": 2,\n', "")
    values = figures(flow(tmp_path))
    assert values["route_violations"] == 0
    assert values["decap_cells"] == 0


@pytest.mark.parametrize("name", list(REPORTS))
def test_flow_missing_report(tmp_path, name):
    folder = reports(tmp_path)
    (folder / name).unlink()
    failed(flow(tmp_path), f"{name}: no such")


def test_flow_no_folder(tmp_path):
    failed(flow(tmp_path), "no report folder")
    failed(post("flow", [str(tmp_path / "absent")], tmp_path, vdd=None), "no report folder")
    failed(post("flow", [], tmp_path / "absent", vdd=None), "is not a folder")


def test_flow_unparsed_route_check(tmp_path):
    folder = reports(tmp_path)
    with (folder / "route_drc.rpt").open("a") as report:
        report.write("violations: 3\n")
    failed(flow(tmp_path), "unparsed line 'violations: 3'")

    (folder / "route_drc.rpt").write_text("\tsrcs: net:_055_\n")
    failed(flow(tmp_path), "comes before any violation")


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns 0.0868", "hold_slack 0.0868", "unparsed line 'hold_slack 0.0868'"),
    ("hold_slack_ns 0.0868", "hold_slack_ns", "unparsed line 'hold_slack_ns'"),
    ("hold_slack_ns 0.0868\n", "", "no hold_slack_ns"),
    ("hold_slack_ns 0.0868", "hold_slack_ns none", "no path was timed"),
    ("hold_slack_ns 0.0868", "hold_slack_ns 8.68e-11s", "is not a number"),
    ("hold_slack_ns 0.0868", "hold_slack_ns nan", "out of range"),
    ("hold_slack_ns 0.0868", "hold_slack_ns 1e30", "out of range"),
    ("setup_slack_ns 5.6232", "setup_slack_ns 5.6232\nsetup_slack_ns 5.0", "given twice"),
    ("fast_1p32V", "slow_1p08V", "not the fast Liberty"),
    ("setup_from match[5]\n", "", "no setup_from"),
    ("hold_to sl_key[8]", "hold_to none", "names no pin or port"),
    ("hold_to sl_key[8]", "hold_to sl_key[8] sl_key[9]", "names no pin or port"),
])
def test_flow_bad_timing(tmp_path, old, new, message):
    folder = reports(tmp_path)
    rewrite(folder / "timing_fast.rpt", old, new)
    failed(flow(tmp_path), message)


def test_flow_bad_cells(tmp_path):
    folder = reports(tmp_path)
    rewrite(folder / "cells.json", '"sg13g2_decap_8": 2', '"sg13g2_decap_8": "two"')
    failed(flow(tmp_path), "no cell counts")

    (folder / "cells.json").write_text('{"modules": {"\\\\other": {"num_cells_by_type": {}}}}')
    failed(flow(tmp_path), "no module ninta_seq")

    (folder / "cells.json").write_text('{"modules": ')
    failed(flow(tmp_path), "not a yosys stat -json report")


# Routed netlist to SPICE with wire loads
COUNTS = {"sg13g2_buf_4": 1, "sg13g2_inv_1": 1, "sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 1,
          "sg13g2_nor2_1": 1, "sg13g2_buf_1": 1, "sg13g2_fill_2": 1}


# A routed SPEF of three nets, written here in the form that OpenROAD writes
ROUTED_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "ninta_seq"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _000_
*2 clknet_0_clk
*3 _100_
*4 output1
*5 clkbuf_0_clk

*PORTS
clk I
index[0] O
index[1] O
match[0] I
match[1] I
ready O

*D_NET *1 0.0012
*CONN
*I *3:Y O *D sg13g2_nor2_1
*I *4:A I *D sg13g2_buf_1
*CAP
1 *3:Y 0.0005
2 *4:A 0.0005
3 *4:A *2:3 0.0002
*RES
1 *3:Y *4:A 30.5
*END

*D_NET *2 0.0090
*CONN
*I *5:X O *D sg13g2_buf_4
*CAP
1 *5:X 0.0045
2 *2:3 0.0043
3 *2:3 *4:A 0.0002
*RES
1 *5:X *2:3 12.0
*END

*D_NET index[1] 0.0025
*CONN
*P index[1] O
*I *4:X O *D sg13g2_buf_1
*CAP
1 index[1] 0.0010
2 *4:X 0.0015
*RES
1 *4:X index[1] 20.0
*END
"""


def netlist_inputs(folder, counts=COUNTS):
    for case in ("flow_routed.cdl", "flow_synth.v", "flow_cells.spice", "flow_cells.cdl"):
        shutil.copy(CASES / case, folder / case)
    (folder / "flow_routed.spef").write_text(ROUTED_SPEF)
    (folder / "cells.json").write_text(json.dumps({"modules": {"\\ninta_seq": {"num_cells_by_type": counts}}}))
    return folder


def netlist(folder):
    command = [sys.executable, "flow/netlist.py", str(folder / "flow_routed.cdl"),
               "--spef", str(folder / "flow_routed.spef"), "--order", str(folder / "flow_synth.v"),
               "--cells", str(folder / "cells.json"), "--library", str(folder / "flow_cells.spice"),
               "--masters", str(folder / "flow_cells.cdl"), "--output", str(folder / "ninta_seq.spice")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"netlist exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def netlist_failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr


def capacitors(folder):
    lines = (folder / "ninta_seq.spice").read_text().splitlines()
    return {fields[1]: float(fields[3]) for fields in (line.split() for line in lines) if fields[0].startswith("Cwire")
            and fields[2] == "VSS"}


def test_netlist(tmp_path):
    assert netlist(netlist_inputs(tmp_path)).returncode == 0
    lines = (tmp_path / "ninta_seq.spice").read_text().splitlines()
    # Ports in the synthesised order, buses bit 0 first, supplies last
    assert lines[1] == ".SUBCKT ninta_seq clk match[0] match[1] index[0] index[1] ready VDD VSS"
    # Instances as write_cdl wrote them, continuations joined, fill included
    assert "Xindex\\[0\\]$_DFFE_PN0P_ index[0] clknet_0_clk match[0] ready VDD VSS sg13g2_dfrbpq_1" in lines
    assert "XFILLER_0_0 VDD VSS sg13g2_fill_2" in lines
    assert len([line for line in lines if line.startswith("X")]) == 7
    assert lines[-1] == ".ENDS ninta_seq"
    # Each net's total from the SPEF in farads, coupling included, names taken from the name map
    assert capacitors(tmp_path) == pytest.approx({"_000_": 1.2e-15, "clknet_0_clk": 9.0e-15, "index[1]": 2.5e-15},
                                                 rel=1e-6)


def test_netlist_femtofarads(tmp_path):
    netlist_inputs(tmp_path)
    rewrite(tmp_path / "flow_routed.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert netlist(tmp_path).returncode == 0
    assert capacitors(tmp_path)["clknet_0_clk"] == pytest.approx(9.0e-18, rel=1e-6)


def test_netlist_cell_counts(tmp_path):
    netlist_failed(netlist(netlist_inputs(tmp_path, dict(COUNTS, sg13g2_fill_2=2))),
                   "differ from the flow's count in ['sg13g2_fill_2']")
    counts = dict(COUNTS)
    del counts["sg13g2_tiehi"]
    netlist_failed(netlist(netlist_inputs(tmp_path, counts)), "in ['sg13g2_tiehi']")


@pytest.mark.parametrize("case, old, new, message", [
    ("flow_routed.cdl", "Xoutput1 index[1] _000_ VDD", "Xoutput1 index[1] VDD", "no instance of a kit cell"),
    ("flow_routed.cdl", "sg13g2_nor2_1\n", "sg13g2_nor2_9\n", "no instance of a kit cell"),
    ("flow_routed.cdl", "ready\n+ VDD VSS", "ready clash\n+ VDD VSS", "differ from the synthesised module"),
    ("flow_routed.cdl", ".ENDS ninta_seq", "", "has no .ENDS"),
    ("flow_routed.cdl", ".SUBCKT ninta_seq", ".SUBCKT other", "0 subcircuits ninta_seq"),
    ("flow_routed.spef", "*1 _000_", "*1 _007_", "extracted nets ['_007_'] are not in the netlist"),
    ("flow_routed.spef", "*C_UNIT 1 PF", "*C_UNIT 1 NF", "no *C_UNIT"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *2 9.0e-3pF", "unparsed line"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *2", "unparsed line"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *9 0.0090", "bad net or capacitance"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *1 0.0090", "bad net or capacitance"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *2 -0.0090", "bad net or capacitance"),
    ("flow_routed.spef", "*D_NET *2 0.0090", "*D_NET *2 nan", "bad net or capacitance"),
    ("flow_synth.v", "module ninta_seq", "module other", "no module ninta_seq"),
    ("flow_synth.v", "output ready;", "", "port ready has no direction"),
    ("flow_cells.cdl", ".SUBCKT sg13g2_nor2_1 Y A B", ".SUBCKT sg13g2_nor2_1 Y B A", "not in the order of"),
])
def test_netlist_bad(tmp_path, case, old, new, message):
    netlist_inputs(tmp_path)
    rewrite(tmp_path / case, old, new)
    netlist_failed(netlist(tmp_path), message)


@pytest.mark.parametrize("case", ["flow_routed.cdl", "flow_routed.spef", "flow_synth.v", "cells.json",
                                  "flow_cells.spice"])
def test_netlist_missing_input(tmp_path, case):
    netlist_inputs(tmp_path)
    (tmp_path / case).unlink()
    netlist_failed(netlist(tmp_path), "cannot be read")
