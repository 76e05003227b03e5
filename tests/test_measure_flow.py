# Flow report measurement tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from posts import CASES, ROOT, failed, figures, post, rewrite

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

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


# Routed netlist to SPICE
def spice(folder, netlist=CASES / "flow_routed.v", cells=None):
    command = [sys.executable, "flow/spice_netlist.py", str(netlist), "--order", str(CASES / "flow_synth.v"),
               "--library", str(KIT / "spice" / "sg13g2_stdcell.spice"),
               "--liberty", str(KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"),
               "--top", "ninta_seq", "--output", str(folder / "ninta_seq.spice")]
    if cells is not None:
        command += ["--cells", str(cells)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"spice_netlist exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def spice_failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr


def test_spice_netlist(tmp_path):
    assert spice(tmp_path).returncode == 0
    lines = (tmp_path / "ninta_seq.spice").read_text().splitlines()
    assert lines[0].startswith("* ninta_seq routed netlist, generated by flow/spice_netlist.py")
    # Ports in the synthesised order, buses bit 0 first
    assert lines[1] == ".subckt ninta_seq clk match0 match1 index0 index1 ready vdd vss"
    # Pins in the kit's order (Q CLK D RESET_B), the tie net merged into ready by the assign
    assert "Xindex_0___DFFE_PN0P_ index0 clknet_0_clk match0 ready vdd vss sg13g2_dfrbpq_1" in lines
    assert "Xawake__DFF_PN0__1 ready vdd vss sg13g2_tiehi" in lines
    # The dummy clock load keeps an open output, and fill cells stay as empty instances
    assert "Xclkload0 open_clkload0_Y clknet_0_clk vdd vss sg13g2_inv_1" in lines
    assert "XFILLER_0_0 vdd vss sg13g2_fill_2" in lines
    assert lines[-1] == ".ends ninta_seq"
    assert len([line for line in lines if line.startswith("X")]) == 7


def test_spice_netlist_cell_counts(tmp_path):
    counts = {"sg13g2_buf_4": 1, "sg13g2_inv_1": 1, "sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 1,
              "sg13g2_nor2_1": 1, "sg13g2_buf_1": 1, "sg13g2_fill_2": 1}
    cells = tmp_path / "cells.json"
    cells.write_text(json.dumps({"modules": {"\\ninta_seq": {"num_cells_by_type": counts}}}))
    assert spice(tmp_path, cells=cells).returncode == 0

    counts["sg13g2_fill_2"] = 2
    cells.write_text(json.dumps({"modules": {"\\ninta_seq": {"num_cells_by_type": counts}}}))
    spice_failed(spice(tmp_path, cells=cells), "differ from the netlist in ['sg13g2_fill_2']")


@pytest.mark.parametrize("old, new, message", [
    (".A(clk)", "", "pin A is not connected, and is not an output"),
    ("sg13g2_nor2_1 _100_", "sg13g2_nor2_9 _100_", "which the SPICE library lacks"),
    (".D(match[0])", ".D(1'b0)", "constant 1'b0"),
    ("assign ready = net;", "assign ready = match[1];", "does not join one port to a net"),
    ("output ready;", "output ready", "expected ';'"),
    ("endmodule", "", "ends inside a module"),
    ("module ninta_seq", "module other", "no module ninta_seq"),
])
def test_spice_netlist_bad(tmp_path, old, new, message):
    netlist = tmp_path / "routed.v"
    shutil.copy(CASES / "flow_routed.v", netlist)
    rewrite(netlist, old, new)
    spice_failed(spice(tmp_path, netlist), message)


def test_spice_netlist_names_collide(tmp_path):
    netlist = tmp_path / "routed.v"
    shutil.copy(CASES / "flow_routed.v", netlist)
    rewrite(netlist, ".Y(_000_)", ".Y(match1)")
    rewrite(netlist, ".A(_000_)", ".A(match1)")
    spice_failed(spice(tmp_path, netlist), "net match1 and match[1] both become node match1")

    shutil.copy(CASES / "flow_routed.v", netlist)
    rewrite(netlist, "output1 (", "\\output.1  (")
    rewrite(netlist, "_100_ (", "\\output$1  (")
    spice_failed(spice(tmp_path, netlist), "two instances become Xoutput_1")


def test_spice_netlist_other_ports(tmp_path):
    netlist = tmp_path / "routed.v"
    shutil.copy(CASES / "flow_routed.v", netlist)
    rewrite(netlist, "output [1:0] index;", "output [1:0] answer;")
    rewrite(netlist, "    index);", "    answer);")
    spice_failed(spice(tmp_path, netlist), "have different ports")
